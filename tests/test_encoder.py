import os

import pytest

from measure import encoder_logic as logic

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
PORTS = [f"Q{k}" for k in range(15, 0, -1)] + ["CLKB", "D3", "D2", "D1", "D0", "VDD", "VSS"]


def load(path):
    with open(path) as handle:
        return logic.Netlist(handle.read())


@pytest.fixture(scope="module")
def encoder():
    return load(os.path.join(ROOT, "spice", "encoder.spice"))


def test_ports_are_kept(encoder):
    assert encoder.ports == PORTS


def test_clean_codes_are_exact(encoder):
    for code in range(16):
        assert encoder.clock(logic.thermometer(code)) == code


def test_every_single_bubble_within_one_lsb(encoder):
    worst, failures = logic.errors(encoder)
    assert failures == []
    assert worst == 1
    assert len(list(logic.single_bubbles())) == 240


def test_first_cut_misses_are_found():
    # the first cut corrected a lone 1 above the top but not a 0 below it
    first_cut = load(os.path.join(HERE, "cases", "encoder_first_cut.spice"))
    worst, failures = logic.errors(first_cut)
    assert len(failures) == 41
    assert worst == 6
    assert first_cut.clock([1, 1, 1, 1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 0, 0]) == 15


def test_port_orders_match_the_kit():
    path = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    kit = logic.kit_port_orders(path)
    for cell, pins in logic.CELLS.items():
        assert kit[cell] == pins + logic.SUPPLIES, cell


def swap(text, old, new):
    assert old in text
    return text.replace(old, new)


def encoder_text():
    with open(os.path.join(ROOT, "spice", "encoder.spice")) as handle:
        return handle.read()


def test_unknown_output_fails():
    # a flip-flop whose reset is left floating gives an unknown bit
    netlist = logic.Netlist(swap(encoder_text(), "D3 CLKB w3 high", "D3 CLKB w3 open"))
    assert netlist.clock(logic.thermometer(9)) is None
    _, failures = logic.errors(netlist)
    assert len(failures) == 256


def test_swapped_bit_is_caught():
    netlist = logic.Netlist(swap(encoder_text(), "xo1 w1 a1 b1", "xo1 w1 a0 b0"))
    _, failures = logic.errors(netlist)
    assert len(failures) > 0


def test_loop_fails():
    text = swap(encoder_text(), "xw3 w3 m8 VDD VSS sg13g2_buf_1", "xw3 w3 w3 VDD VSS sg13g2_buf_1")
    with pytest.raises(logic.LogicError):
        logic.Netlist(text).clock(logic.thermometer(3))


def test_unknown_cell_and_truncated_netlist_fail():
    with pytest.raises(logic.LogicError):
        logic.Netlist(swap(encoder_text(), "sg13g2_buf_1", "sg13g2_buf_9"))
    with pytest.raises(logic.LogicError):
        logic.Netlist(swap(encoder_text(), ".ends encoder", ""))
    with pytest.raises(logic.LogicError):
        logic.Netlist("")
