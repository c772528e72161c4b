"""Whole-converter decks share the test board; the ripple, start-up and settle decks retype the top level."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RETYPED = ["benches/ripple.sp", "benches/startup.sp", "benches/settle.sp", "benches/rail_block.sp"]
BOARD = ["benches/harness.sp", "benches/code16.sp"]
WHOLE_CONVERTER = [
    "benches/ramp.sp", "benches/supply.sp", "benches/power.sp", "benches/clockrate.sp",
    "benches/jump.sp", "benches/loop.sp", "benches/overrange.sp", "benches/supply_step.sp",
]
# parts of the top level that the retyped decks leave out, with the reason
LEFT_OUT = {
    "xlatch": "latch slices and clock buffers, idle with the clock stopped; their VQ/2 divider is retyped",
    "xenc": "encoder, idle with the clock stopped",
    "cw_clk": "clock wire, no clock in these decks",
    "cw_clkb": "buffered clock wire, no clock in these decks",
}
LEFT_OUT.update({f"cw_q{k}": "latch output wire, latches left out" for k in range(1, 16)})
PROBES = {"vprobe", "iprobe", "vlocal", "ilocal"}
# nets that the loop probes split in the top level
JOINED = {"vfb_ota": "vfb", "sense": "vq", "vss": "0"}


def elements(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*") and not line.startswith("."):
            lines.append(line)
    parts = {}
    for line in lines:
        words = [JOINED.get(word.lower(), word.lower()) for word in line.split()]
        parts[words[0]] = words[1:]
    return parts


def subckt_body(path, name):
    text = (ROOT / path).read_text()
    match = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, flags=re.M | re.S | re.I)
    assert match, f"no subcircuit {name} in {path}"
    return match.group(1)


def top_parts():
    parts = elements(subckt_body("spice/quatiq.spice", "quatiq"))
    return {name: words for name, words in parts.items() if name not in PROBES}


def divider_parts():
    parts = elements(subckt_body("spice/latch_bank.spice", "latch_bank"))
    divider = {name: words for name, words in parts.items() if name.startswith(("xrt", "xrb", "xct"))}
    assert len(divider) == 8
    return divider


@pytest.mark.parametrize("deck", RETYPED)
def test_retyped_deck_matches_the_top_level(deck):
    parts = elements((ROOT / deck).read_text())
    missing = []
    for name, words in top_parts().items():
        if name in LEFT_OUT:
            assert name not in parts, f"{deck} keeps {name}, listed as left out"
            continue
        if parts.get(name) != words:
            missing.append(name)
    assert not missing, f"{deck} differs from the top level in {missing}"


@pytest.mark.parametrize("deck", RETYPED)
def test_retyped_deck_loads_the_rail_with_the_latch_divider(deck):
    parts = elements((ROOT / deck).read_text())
    for name, words in divider_parts().items():
        assert parts.get(name) == words, f"{deck} lacks the latch bank's {name}"


def test_every_left_out_part_is_in_the_top_level():
    assert set(LEFT_OUT) <= set(top_parts())


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


def board_parts():
    parts = {}
    for path in BOARD:
        parts.update(elements((ROOT / path).read_text()))
    return parts


def test_board_holds_the_converter_and_its_pins():
    text = (ROOT / "benches/harness.sp").read_text()
    assert includes(text) == ["../spice/quatiq.spice"]
    parts = elements(text)
    assert parts["xdut"][-1] == "quatiq"
    assert parts["rclk"] == ["clk_s", "clk", "50"]
    assert ".option rshunt=1e12" in text.lower()
    code = elements((ROOT / "benches/code16.sp").read_text())
    assert code["vtrim4"] == ["trim4_s", "0", "{vdd}"]
    assert all(code[f"vtrim{bit}"] == [f"trim{bit}_s", "0", "0"] for bit in range(4))


@pytest.mark.parametrize("deck", WHOLE_CONVERTER)
def test_whole_converter_deck_uses_the_board(deck):
    text = (ROOT / deck).read_text()
    assert includes(text) == ["harness.sp", "code16.sp"], f"{deck} does not include the board at code 16"
    parts = elements(text)
    retyped = sorted(set(parts) & set(board_parts()))
    assert not retyped, f"{deck} retypes {retyped} of the board"
    clocks = [name for name, words in parts.items() if name.startswith("v") and words[0] == "clk_s"]
    assert len(clocks) == 1, f"{deck} drives clk_s from {clocks}"
