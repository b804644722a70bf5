import numpy as np
import pytest

import post_scan
from channel_waves import VDDL, bits_for, write
from gamma import law
from spicedata import DataError

STEP = 100e-9
HOLD = 128e-6
START = 5e-6
TAPS = {0: 0.3, 63: 2.7, 1: 0.3015}


def waves(sequence=(0, 63, 1), tau=20e-6, offsets=None, strobes=None, end=None, out_offsets=None, hold=HOLD):
    """Scan from START, one code per hold with a 1 us strobe; TEST follows each tap with time constant tau
    and OUT sits on the law plus out_offsets, which may be functions of time."""
    offsets = offsets or {}
    out_offsets = out_offsets or {}
    strobes = range(len(sequence)) if strobes is None else strobes
    end = START + (len(sequence) - 1) * hold + 115e-6 if end is None else end
    time = np.arange(int(end / STEP) + 1) * STEP
    index = np.clip(((time - START) // hold).astype(int), 0, len(sequence) - 1)
    code = np.asarray(sequence)[index]
    enabled = time >= START
    target = np.array([TAPS[value] + offsets.get(value, 0.0) for value in code])
    test = np.zeros_like(time)
    for step in range(1, len(time)):
        if enabled[step]:
            test[step] = target[step] + (test[step - 1] - target[step]) * np.exp(-STEP / tau)
    out = law(code, 0.3, 2.7)
    for value, offset in out_offsets.items():
        shift = offset(time) if callable(offset) else np.full_like(time, offset)
        out = np.where(code == value, out + shift, out)
    strobe = np.zeros_like(time)
    for number in strobes:
        begin = START + number * hold
        strobe[(time >= begin) & (time < begin + 1e-6)] = VDDL
    columns = {"time": time, "v(test)": test, "v(out)": out, "v(ref1)": np.full_like(time, TAPS[1]),
               "v(ref_low)": np.full_like(time, TAPS[0]), "v(ref_high)": np.full_like(time, TAPS[63]),
               "v(vlow)": np.full_like(time, 0.3), "v(vhigh)": np.full_like(time, 2.7),
               "v(vddl)": np.full_like(time, VDDL), "v(test_en)": np.where(enabled, VDDL, 0.0),
               "v(strobe)": strobe}
    for bit, wave in enumerate(bits_for(code)):
        columns[f"v(d{bit})"] = wave
    return columns


def run(tmp_path, capsys, columns):
    write(tmp_path, "scan.txt", columns)
    post_scan.measure(str(tmp_path))
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


def test_known_time_constant(tmp_path, capsys):
    # the 2.4 V step into code 63 leaves 2.4 exp(-5) after 100 us with tau 20 us
    figures = run(tmp_path, capsys, waves(tau=20e-6))
    assert figures["strobes"] == 3
    assert figures["err_max_mv"] == pytest.approx(2.4e3 * np.exp(-5), rel=0.02)


def test_read_follows_the_rising_strobe_edge(tmp_path, capsys):
    # a read timed from the falling edge, 1 us later, would come out exp(-0.1) low
    figures = run(tmp_path, capsys, waves(tau=10e-6))
    assert figures["err_max_mv"] == pytest.approx(2.4e3 * np.exp(-10), rel=0.02)


def test_worst_read_in_either_order(tmp_path, capsys):
    first = run(tmp_path, capsys, waves(tau=1e-6, offsets={0: 0.5e-3, 63: -0.2e-3, 1: 0.1e-3}))
    second = run(tmp_path, capsys, waves(tau=1e-6, offsets={0: 0.1e-3, 63: 0.2e-3, 1: -0.5e-3}))
    assert first["err_max_mv"] == pytest.approx(0.5, rel=0.01)
    assert second["err_max_mv"] == pytest.approx(0.5, rel=0.01)


def test_open_switch_reads_the_previous_level(tmp_path, capsys):
    figures = run(tmp_path, capsys, waves(tau=1e-6, offsets={1: 2.0}))
    assert figures["err_max_mv"] == pytest.approx(2.0e3, rel=0.01)


def test_reference_not_the_loaded_tap(tmp_path, capsys):
    # a channel tap that sags with TEST is not read; the error stays against the reference string
    columns = waves(tau=20e-6)
    columns["v(xdut.t63)"] = columns["v(test)"]
    assert run(tmp_path, capsys, columns)["err_max_mv"] == pytest.approx(2.4e3 * np.exp(-5), rel=0.02)


def test_known_output_error(tmp_path, capsys):
    figures = run(tmp_path, capsys, waves(tau=1e-6, out_offsets={63: 20e-3}))
    assert figures["out_err_max_mv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["err_max_mv"] < 0.01


def test_output_below_the_law_reads_positive(tmp_path, capsys):
    figures = run(tmp_path, capsys, waves(tau=1e-6, out_offsets={1: -7e-3}))
    assert figures["out_err_max_mv"] == pytest.approx(7.0, rel=1e-3)


@pytest.mark.parametrize("first, second", [(4e-3, -9e-3), (-9e-3, 4e-3)])
def test_worst_output_in_either_order(tmp_path, capsys, first, second):
    figures = run(tmp_path, capsys, waves(tau=1e-6, out_offsets={0: first, 1: second}))
    assert figures["out_err_max_mv"] == pytest.approx(9.0, rel=1e-3)


def test_output_read_over_the_whole_aperture(tmp_path, capsys):
    # OUT drifts away from the law by 1 mV/us after code 63's strobe: 0 at 100 us, 10 mV at 110 us, 18 mV at 118 us
    strobe = START + HOLD
    drift = lambda time: np.clip(time - strobe - 100e-6, 0, None) * 1e3
    figures = run(tmp_path, capsys, waves(tau=1e-6, out_offsets={63: drift}))
    assert figures["out_err_max_mv"] == pytest.approx(10.0, rel=0.01)


def test_tap_read_over_the_whole_aperture(tmp_path, capsys):
    # TEST settled at the read's start but stepping 3 mV off 105 us after code 1's strobe
    columns = waves(tau=1e-6)
    late = columns["time"] >= START + 2 * HOLD + 105e-6
    columns["v(test)"] = np.where(late, columns["v(test)"] + 3e-3, columns["v(test)"])
    assert run(tmp_path, capsys, columns)["err_max_mv"] == pytest.approx(3.0, rel=1e-3)


def test_next_strobe_inside_the_read_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, waves(hold=105e-6))


def test_missing_output_vector_fails(tmp_path, capsys):
    columns = waves()
    del columns["v(out)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns)


def test_missing_strobe_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, waves(strobes=[0, 1]))


def test_wrong_scan_order_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, waves(sequence=(0, 1, 63)))


def test_run_ending_before_the_last_read_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, waves(end=START + 2 * HOLD + 105e-6))


def test_missing_tap_vector_fails(tmp_path, capsys):
    columns = waves()
    del columns["v(ref1)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns)


def test_garbled_table_fails(tmp_path):
    write(tmp_path, "scan.txt", waves())
    path = tmp_path / "scan.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        post_scan.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        post_scan.measure(str(tmp_path))
