import numpy as np
import pytest

import post_headroom
from spicedata import DataError

LEVELS = np.array([0.3, 0.9, 1.2, 1.5, 2.1, 2.7])
PMOS = ("xmbp", "xmrn", "xmrh", "xmvp", "xmqp1", "xmqp2", "xmsn", "xmt", "xmp1", "xmp2", "xmsw", "xmbl", "xmcd",
        "xmca1", "xmca2", "xmf1", "xmf2", "xmc1", "xmc2", "xmfp", "xmap", "xmop", "xm3", "xm4", "xm5")


def at(volts):
    return int(np.flatnonzero(np.isclose(LEVELS, volts))[0])


def healthy():
    """Every device 0.5 V over vdsat, 10 uA, pmos values negative as the kit prints them."""
    devices = {}
    for device in post_headroom.ALWAYS + post_headroom.HANDOVER:
        sign = -1 if device.split(".")[1] in PMOS else 1
        devices[device] = {"sign": sign, "vds": np.full(len(LEVELS), 0.7), "vdsat": np.full(len(LEVELS), 0.2),
                           "id": np.full(len(LEVELS), 10e-6)}
    return devices


def write(directory, devices, levels=LEVELS, drop=None, out=None):
    names = ["v-sweep", "v(inp)", "v(out)"]
    columns = [levels, levels, levels if out is None else out]
    for device, values in devices.items():
        kind = "pfet" if values["sign"] < 0 else "nfet"
        for key in ("vds", "vdsat", "id"):
            name = f"@m.{device}.msky130_fd_pr__{kind}_g5v0d10v5[{key}]"
            if name == drop:
                continue
            names.append(name)
            columns.append(values["sign"] * values[key])
    rows = [" " + " ".join(names)]
    rows += [" " + " ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    (directory / "headroom.txt").write_text("\n".join(rows) + "\n")


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.strip().splitlines()}


def run(tmp_path, capsys, devices):
    write(tmp_path, devices)
    post_headroom.measure(str(tmp_path))
    return figures(capsys.readouterr().out)


def test_known_margin_and_input(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmt"]["vds"][at(2.7)] = 0.323
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(123, abs=0.01)
    assert result["vin_v"] == pytest.approx(2.7)
    side = (tmp_path / "headroom_margins.txt").read_text().splitlines()
    assert side[1].split() == ["xbuffer.xmt", "123.0", "2.700"]


def test_triode_reads_negative(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmd1"]["vds"][at(1.5)] = 0.15
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(-50, abs=0.01)
    assert result["vin_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [("xbuffer.xmf1", "xbuffer.xmon"), ("xbuffer.xmon", "xbuffer.xmf1")])
def test_worst_of_two_in_either_order(tmp_path, capsys, order):
    devices = healthy()
    devices[order[0]]["vds"][0] = 0.28
    devices[order[1]]["vds"][at(2.1)] = 0.33
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(80, abs=0.01)
    assert result["vin_v"] == pytest.approx(LEVELS[0])


def test_idle_pair_is_not_judged(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmtn"]["id"][:2] = 0.5e-6
    devices["xbuffer.xmtn"]["vds"][:2] = 0.01
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(500, abs=0.01)


def test_active_pair_is_judged(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmtn"]["id"][:2] = 5e-6
    devices["xbuffer.xmtn"]["vds"][1] = 0.25
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(50, abs=0.01)
    assert result["vin_v"] == pytest.approx(LEVELS[1])


def test_idle_device_that_must_stay_saturated_is_judged(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmon"]["id"][at(2.7)] = 1e-9
    devices["xbuffer.xmon"]["vds"][at(2.7)] = 0.1
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(-100, abs=0.01)


def test_missing_probe_fails(tmp_path):
    write(tmp_path, healthy(), drop="@m.xbuffer.xmd2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]")
    with pytest.raises(DataError):
        post_headroom.measure(str(tmp_path))


def test_missing_device_fails(tmp_path):
    devices = healthy()
    del devices["xbias.xm6"]
    write(tmp_path, devices)
    with pytest.raises(DataError):
        post_headroom.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write(tmp_path, healthy())
    text = (tmp_path / "headroom.txt").read_text().splitlines()
    text[2] = text[2].replace("e", "x", 3)
    (tmp_path / "headroom.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        post_headroom.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        post_headroom.measure(str(tmp_path))


@pytest.mark.parametrize("currents, low, high", [
    ([12e-6, 14e-6, 15e-6, 16e-6, 17e-6, 18e-6], 12, 18),
    ([18e-6, 17e-6, 15e-6, 14e-6, 13e-6, 12e-6], 18, 12),
])
def test_quiescent_current_at_three_inputs(tmp_path, capsys, currents, low, high):
    devices = healthy()
    devices["xbuffer.xmop"]["id"] = -np.array(currents)
    result = run(tmp_path, capsys, devices)
    assert result["iq_low_ua"] == pytest.approx(low)
    assert result["iq_mid_ua"] == pytest.approx(15)
    assert result["iq_high_ua"] == pytest.approx(high)
    assert result["iq_spread_pct"] == pytest.approx(50)


def test_missing_quiescent_input_fails(tmp_path):
    devices = healthy()
    write(tmp_path, devices, levels=LEVELS + 0.05)
    with pytest.raises(DataError):
        post_headroom.measure(str(tmp_path))


@pytest.mark.parametrize("sign", [1, -1])
def test_systematic_offset_either_sign(tmp_path, capsys, sign):
    devices = healthy()
    write(tmp_path, devices, out=LEVELS + sign * np.array([0.1, 0.2, 0.3, 0.4, 2.5, 0.6]) * 1e-3)
    post_headroom.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["offset_max_mv"] == pytest.approx(2.5, abs=1e-6)
