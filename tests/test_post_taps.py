import numpy as np
import pytest

import post_taps
from gamma import law
from spicedata import DataError


def write_taps(path, taps):
    names = ["v(vlow)"] + [f"v(t{code})" for code in range(1, 63)] + ["v(vhigh)"]
    path.joinpath("taps.txt").write_text(" v-sweep " + " ".join(names) + "\n 0 " +
                                         " ".join(f"{value:.9e}" for value in taps) + "\n")


def test_known_error(tmp_path, capsys):
    taps = law(np.arange(64), 0.3, 2.7)
    taps[20] += 3e-3
    taps[40] -= 1e-3
    write_taps(tmp_path, taps)
    post_taps.measure(str(tmp_path))
    assert capsys.readouterr().out.strip() == "err_max_mv = 3"


def test_law_follows_the_pins():
    taps = law(np.arange(64), 0.25, 2.75)
    assert np.allclose(post_taps.tap_error_mv(taps), 0, atol=1e-9)
    shifted = law(np.arange(64), 0.3, 2.7)
    assert np.max(np.abs(post_taps.tap_error_mv(shifted))) < 1e-9


def test_negative_error_counts(tmp_path, capsys):
    taps = law(np.arange(64), 0.3, 2.7)
    taps[5] -= 2.5e-3
    write_taps(tmp_path, taps)
    post_taps.measure(str(tmp_path))
    assert capsys.readouterr().out.strip() == "err_max_mv = 2.5"


def test_missing_tap_fails(tmp_path):
    tmp_path.joinpath("taps.txt").write_text(" v-sweep v(vlow) v(vhigh)\n 0 0.3 2.7\n")
    with pytest.raises(DataError):
        post_taps.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_taps.measure(str(tmp_path))
