import gen_string


def test_taps_rise_and_end_on_vhigh():
    positions = gen_string.tap_positions()
    assert positions[0] == 0 and positions[-1] == gen_string.QUARTERS
    assert all(high > low for low, high in zip(positions, positions[1:]))


def test_table_within_two_millivolts():
    for code, position in enumerate(gen_string.tap_positions()):
        error = (position / gen_string.QUARTERS - gen_string.law(code)) * 2400.0
        assert abs(error) < 2.0, code


def test_toe_is_one_quarter_per_step():
    positions = gen_string.tap_positions()
    assert positions[1:5] == [1, 2, 3, 4]


def test_segment_groups_sum_to_quarters():
    for quarters in range(1, 60):
        groups = gen_string.segment_groups(quarters)
        assert sum(4 // size for size in groups) == quarters
        assert all(size in (1, 2, 4) for size in groups)


def test_netlist_repeats_every_unit():
    text, units = gen_string.netlist()
    assert text.count("sky130_fd_pr__res_high_po") == units
    assert " m=" not in text and "mult" not in text


def test_elements_run_from_vlow_to_vhigh():
    chain = gen_string.elements()
    assert chain[0][1] == "vlow" and chain[-1][2] == "vhigh"
    assert all(low[2] == high[1] for low, high in zip(chain, chain[1:]))
    units = [unit for element in chain for unit in element[3]]
    assert units == list(range(1, len(units) + 1))
    ends = [element[2] for element in chain if not element[2].startswith("n")]
    assert ends == [f"t{code}" for code in range(1, 63)] + ["vhigh"]


def test_netlist_has_no_ideal_capacitors():
    text, _ = gen_string.netlist()
    assert not any(line.lower().startswith("c") for line in text.splitlines())
