import numpy as np
import pytest

import post_noise
from channel_waves import write
from spicedata import DataError


# a switch array in the schematic's form, tap 46 on line1 through its own gate cell
SCHEMATIC = """\
.subckt nikgam_switch_tg a b on onb vdda vss
XN a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
XP a onb b vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5
.ends nikgam_switch_tg
.subckt nikgam_switch t45 t46 sel vdda vss
xtap46 t46 line1 row5 row5b vdda vss nikgam_switch_tg
xtap45 t45 line2 row5 row5b vdda vss nikgam_switch_tg
xcolumn1 line1 sel col1 col1b
+ vdda vss nikgam_switch_tg
.ends nikgam_switch
"""

# the same in the extracted form, flat, fingers apart, devices numbered anew
EXTRACTED = """\
.subckt nikgam_switch t45 t46 sel vdda vss
X15 t46 row5 line1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
X278 line1 row5 t46 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
X246 line1 row5b t46 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5
X7 t45 row5 line2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
X9 sel col1 line1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5
C1 line1 vss 1f
.ends nikgam_switch
"""


def test_schematic_path_found_through_the_gate_cells():
    names = post_noise.path_switches(SCHEMATIC)
    assert names == ["m.xdut.xswitch.xtap46.xn.msky130_fd_pr__nfet_g5v0d10v5",
                     "m.xdut.xswitch.xtap46.xp.msky130_fd_pr__pfet_g5v0d10v5",
                     "m.xdut.xswitch.xcolumn1.xn.msky130_fd_pr__nfet_g5v0d10v5",
                     "m.xdut.xswitch.xcolumn1.xp.msky130_fd_pr__pfet_g5v0d10v5"]


def test_extracted_path_found_by_its_nets():
    names = post_noise.path_switches(EXTRACTED)
    assert names == ["m.xdut.xswitch.x15.msky130_fd_pr__nfet_g5v0d10v5",
                     "m.xdut.xswitch.x278.msky130_fd_pr__nfet_g5v0d10v5",
                     "m.xdut.xswitch.x246.msky130_fd_pr__pfet_g5v0d10v5",
                     "m.xdut.xswitch.x9.msky130_fd_pr__nfet_g5v0d10v5"]


def test_inner_nets_of_a_gate_cell_stay_its_own():
    devices = post_noise.transistors(SCHEMATIC)
    assert ("m.xdut.xswitch.xtap45.xn.msky130_fd_pr__nfet_g5v0d10v5", "t45", "line2") in devices


def test_missing_path_fails():
    with pytest.raises(DataError):
        post_noise.path_switches(EXTRACTED.replace("X9 sel col1 line1", "X9 sel col1 line2"))
    with pytest.raises(DataError):
        post_noise.path_switches(EXTRACTED.replace("nikgam_switch", "other_switch"))


def test_shares_read_and_garbled_fail(tmp_path):
    path = tmp_path / "noise_all.txt"
    path.write_text("onoise_total = 6.0e-05\nonoise_total.m.xdut.x15.msky = 2.5e-06\n\n")
    assert post_noise.read_shares(str(path)) == {"onoise_total": 6e-5, "onoise_total.m.xdut.x15.msky": 2.5e-6}
    path.write_text("onoise_total = 6.0e-05\nonoise_total.m.xdut.x15.msky 2.5e-06\n")
    with pytest.raises(DataError):
        post_noise.read_shares(str(path))
    with pytest.raises(DataError):
        post_noise.read_shares(str(tmp_path / "absent.txt"))


def test_switch_density_integrates_back_to_the_shares():
    frequency = np.logspace(0, 6, 601)
    response = 0.5 / (1 + 1j * frequency / 1e5)
    density = post_noise.switch_density([3e-6, 4e-6], frequency, response)
    assert np.trapezoid(density ** 2, frequency) == pytest.approx(25e-12, rel=1e-9)
    assert density[0] > 10 * density[-1]


def test_single_pole_bandwidth():
    frequency = np.logspace(0, 6, 601)
    response = 0.5 / (1 + 1j * frequency / 1e5)
    expected = 1e5 * (np.arctan(10) - np.arctan(1e-5))
    assert post_noise.noise_bandwidth(frequency, response) == pytest.approx(expected, rel=1e-3)


def test_switch_noise_replaced():
    kelvin = 300.0
    thermal = 4 * post_noise.BOLTZMANN * kelvin * 3000 * 1e6
    value = post_noise.output_noise(10e-6, [6e-6, 0, 0, 0], 3000, 1e6, kelvin)
    assert value == pytest.approx(np.sqrt(64e-12 + thermal))


def test_switches_above_total_fail():
    with pytest.raises(DataError):
        post_noise.output_noise(1e-6, [2e-6, 0, 0, 0], 1000, 1e6, 300)


def test_density_replaces_switches_and_follows_the_path():
    kelvin = 300.0
    thermal = 4 * post_noise.BOLTZMANN * kelvin * 3000
    response = np.array([0.5, 0.25])
    density = post_noise.output_density(np.array([10e-9, 10e-9]), [np.array([6e-9, 8e-9])], 3000,
                                        response, kelvin)
    assert density[0] == pytest.approx(np.sqrt(64e-18 + thermal))
    assert density[1] == pytest.approx(np.sqrt(36e-18 + thermal / 4))


def test_density_switches_above_total_fail():
    with pytest.raises(DataError):
        post_noise.output_density(np.array([1e-9]), [np.array([2e-9])], 1000, np.array([1.0]), 300)


def files(path, total=60e-6, resistance=6000.0):
    write(path, "noise_switch.txt", {"vdd_source": np.array([3.3]), "resistance": np.array([resistance])})
    frequency = np.logspace(0, 6, 121)
    response = 0.5 / (1 + 1j * frequency / 1e5)
    path.joinpath("noise_ac.txt").write_text(" frequency v(out) v(out)\n" + "".join(
        f" {f:.9e} {r.real:.9e} {r.imag:.9e}\n" for f, r in zip(frequency, response)))
    path.joinpath("cells.spice").write_text(EXTRACTED)
    shares = {"onoise_total": total, "onoise_total.m.xdut.xswitch.x15.msky130_fd_pr__nfet_g5v0d10v5": 4e-6,
              "onoise_total.m.xdut.xswitch.x278.msky130_fd_pr__nfet_g5v0d10v5": 2e-6,
              "onoise_total.m.xdut.xswitch.x246.msky130_fd_pr__pfet_g5v0d10v5": 4e-6,
              "onoise_total.m.xdut.xswitch.x9.msky130_fd_pr__nfet_g5v0d10v5": 2e-6,
              "onoise_total.m.xdut.xswitch.x7.msky130_fd_pr__nfet_g5v0d10v5": 50e-6}
    path.joinpath("noise_all.txt").write_text("".join(f"{name} = {value:.6e}\n" for name, value in shares.items()))


def test_measure_reads_the_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path)
    post_noise.measure(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["path_kohm"]) == pytest.approx(6.0)
    # 60 uV less the four path devices, plus 4kT 6 kohm over the path's noise bandwidth
    kelvin = 300.15
    bandwidth = 1e5 * (np.arctan(10) - np.arctan(1e-5))
    expected = np.sqrt(60e-6 ** 2 - 40e-12 + 4 * post_noise.BOLTZMANN * kelvin * 6000 * bandwidth)
    assert float(figures["vn_uvrms"]) == pytest.approx(expected * 1e6, rel=2e-3)


def test_gate_left_off_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path, resistance=-3.0)
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))


def test_missing_share_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path)
    text = tmp_path.joinpath("noise_all.txt").read_text()
    tmp_path.joinpath("noise_all.txt").write_text(text.replace("x278", "x279"))
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    files(tmp_path)
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path)
    tmp_path.joinpath("noise_ac.txt").unlink()
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))
