import re

import pytest

import draw_switch_logic
import gen_switch

CELLS = {"nikgam_switch_dec3": draw_switch_logic.decoder, "nikgam_switch_xor": draw_switch_logic.xor,
         "nikgam_switch_inv": draw_switch_logic.inverter}

EDGES = {
    "nikgam_switch_dec3": dict(west=["x0", "x1", "x2", "x0b", "x1b", "x2b", "en", "vdda", "vss"],
                               north=[f"s{index}{suffix}" for suffix in ("", "b") for index in range(8)]),
    "nikgam_switch_xor": dict(south=["a", "ab", "b", "bb"], north=["x", "xb"], west=["vdda", "vss"]),
    "nikgam_switch_inv": dict(west=["in", "vdda", "vss"], east=["out"]),
}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request):
    lines, pins = CELLS[request.param]()
    return request.param, lines, pins


def paints(lines):
    corners, shapes = None, []
    for line in lines:
        if line.startswith("box values"):
            corners = [float(value[:-2]) for value in line.split()[2:]]
        elif line.startswith("paint"):
            shapes.append((line.split()[1], corners))
    return shapes


def schematic_ports(cell):
    header = re.search(rf"^\.subckt {cell} (.*?)\n(?!\+)", gen_switch.CELLS, re.S | re.M).group(1)
    return header.replace("\n+", " ").split()


def test_ports_are_the_schematic_ones(drawn):
    cell, lines, pins = drawn
    assert lines[0] == f"load {cell}"
    assert list(pins) == schematic_ports(cell)
    assert sum(line == "port make" for line in lines) == len(pins)


def test_every_pin_on_its_edge(drawn):
    cell, lines, pins = drawn
    width, height = draw_switch_logic.outline(lines)
    wanted = {"west": ("x", 0.0), "east": ("x", width), "south": ("y", 0.0), "north": ("y", height)}
    for edge, names in EDGES[cell].items():
        axis, value = wanted[edge]
        for name in names:
            layer, x, y = pins[name]
            assert (x if axis == "x" else y) == pytest.approx(value, abs=1e-9), name
            assert 0.0 <= x <= width and 0.0 <= y <= height, name
    assert sorted(name for names in EDGES[cell].values() for name in names) == sorted(pins)


def test_pin_layers(drawn):
    cell, _, pins = drawn
    for name, (layer, _, _) in pins.items():
        if name in ("vdda", "vss"):
            assert layer == "metal1"
        elif cell == "nikgam_switch_dec3" and name.startswith("s"):
            assert layer == "metal3"
        elif cell == "nikgam_switch_xor":
            assert layer == "metal3", name
        else:
            assert layer == "metal2", name


def test_everything_on_the_grid(drawn):
    _, lines, _ = drawn
    values = [float(value[:-2]) for line in lines if line.startswith("box values") for value in line.split()[2:]]
    assert values
    assert all(abs(value / 0.005 - round(value / 0.005)) < 1e-6 for value in values)


def test_lower_left_at_origin_and_no_upper_metal(drawn):
    _, lines, _ = drawn
    shapes = paints(lines)
    assert min(corners[0] for _, corners in shapes) == 0.0
    assert min(corners[1] for _, corners in shapes) == 0.0
    assert not [layer for layer, _ in shapes if layer in ("metal4", "metal5", "via3", "via4")]


def test_decoder_width_and_outputs():
    lines, pins = draw_switch_logic.decoder()
    width, height = draw_switch_logic.outline(lines)
    pitch = draw_switch_logic.PITCH
    assert width == pytest.approx(8 * pitch, abs=1e-9)
    for index in range(8):
        assert pins[f"s{index}"] == ("metal3", pytest.approx(pitch * index + draw_switch_logic.TRUE_X),
                                     pytest.approx(height))
        assert pins[f"s{index}b"] == ("metal3", pytest.approx(pitch * index + draw_switch_logic.COMPLEMENT_X),
                                      pytest.approx(height))


def test_decoder_metal3_only_output_stubs():
    lines, pins = draw_switch_logic.decoder()
    _, height = draw_switch_logic.outline(lines)
    stubs = sorted(x for name, (_, x, _) in pins.items() if name.startswith("s"))
    found = sorted((x0 + x1) / 2 for layer, (x0, _, x1, y1) in paints(lines) if layer == "metal3")
    assert found == pytest.approx(stubs)
    for layer, (x0, _, x1, y1) in paints(lines):
        if layer == "metal3":
            assert x1 - x0 == pytest.approx(0.4) and y1 == pytest.approx(height)


def test_decoder_gates_follow_the_address_bits():
    lines, _ = draw_switch_logic.decoder()
    tracks = {draw_switch_logic.BAND_Y + draw_switch_logic.TRACK * index: name
              for index, name in enumerate(draw_switch_logic.DECODER_INPUTS)}
    for index in range(8):
        left = index * draw_switch_logic.PITCH
        vias = sorted(((x0 + x1) / 2, (y0 + y1) / 2) for layer, (x0, y0, x1, y1) in paints(lines)
                      if layer == "via1" and left <= x0 < left + draw_switch_logic.PITCH)
        names = {tracks[key] for x, y in vias for key in tracks if abs(y - key) < 1e-6}
        assert names == {"en"} | {f"x{bit}" if index >> bit & 1 else f"x{bit}b" for bit in range(3)}


def test_xors_abut_without_joining_tracks():
    lines, pins = draw_switch_logic.xor()
    width, _ = draw_switch_logic.outline(lines)
    for layer, (x0, _, x1, _) in paints(lines):
        if layer == "metal2":
            assert x0 >= 0.07 and x1 <= width - 0.07
    # output stubs of metal3, 0.4 um wide, at least 0.3 um apart
    assert abs(pins["x"][1] - pins["xb"][1]) >= 0.7 - 1e-9
