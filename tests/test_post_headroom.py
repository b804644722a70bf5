import numpy as np
import pytest

import post_headroom
from spicedata import DataError

LEVELS = np.round(np.arange(0.3, 2.71, 0.6), 3)


def healthy():
    """Every device 0.5 V over vdsat, 10 uA, pmos values negative as the kit prints them."""
    devices = {}
    for device in post_headroom.ALWAYS + post_headroom.HANDOVER:
        sign = -1 if device.split(".")[1] in ("xmbp", "xmrn", "xmvp", "xmt", "xmp1", "xmp2", "xmsw", "xmbl", "xmf1",
                                              "xmf2", "xmc1", "xmc2", "xmo", "xm3", "xm4", "xm5") else 1
        devices[device] = {"sign": sign, "vds": np.full(len(LEVELS), 0.7), "vdsat": np.full(len(LEVELS), 0.2),
                           "id": np.full(len(LEVELS), 10e-6)}
    return devices


def write(directory, devices, levels=LEVELS, drop=None):
    names = ["v-sweep", "v(inp)", "v(out)"]
    columns = [levels, levels, levels]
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
    devices["xbuffer.xmt"]["vds"][4] = 0.323
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(123, abs=0.01)
    assert result["vin_v"] == pytest.approx(2.7)
    side = (tmp_path / "headroom_margins.txt").read_text().splitlines()
    assert side[1].split() == ["xbuffer.xmt", "123.0", "2.700"]


def test_triode_reads_negative(tmp_path, capsys):
    devices = healthy()
    devices["xbuffer.xmd1"]["vds"][2] = 0.15
    result = run(tmp_path, capsys, devices)
    assert result["margin_mv"] == pytest.approx(-50, abs=0.01)
    assert result["vin_v"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [("xbuffer.xmf1", "xbuffer.xms"), ("xbuffer.xms", "xbuffer.xmf1")])
def test_worst_of_two_in_either_order(tmp_path, capsys, order):
    devices = healthy()
    devices[order[0]]["vds"][0] = 0.28
    devices[order[1]]["vds"][3] = 0.33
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
    devices["xbuffer.xmo"]["id"][4] = 1e-9
    devices["xbuffer.xmo"]["vds"][4] = 0.1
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
