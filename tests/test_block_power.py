# ----------------------------------------------------------------------------
# test_block_power.py  Metered top and power by block
# ----------------------------------------------------------------------------

import re

import pytest

from dietapline import loop
from dietapline.spice import SimulationError

SMALL = """* small top
.subckt top in out enable vdd vss
+ state
* ---- blocks ----
xbias  enable ibias vdd vss bias
xbuf   in mid ibias
+      vdd vss buffer gain=2      $ buffer on the supply
xload  mid out vss load
rtie   out vss 1k
.ends top

.subckt other a vdd
xinner a vdd bias
.ends
"""


def words(line):
    code = re.split(r"(?:^|\s)[$;]", line)[0]
    return code.split()


# ----------------------------------------------------------------------------
# Rewrite of top
# ----------------------------------------------------------------------------

def test_every_supply_pin_moves_to_its_own_port():
    text, supplies = loop.meter_supplies(SMALL)
    assert supplies == {"bias": "vdd_bias", "buffer": "vdd_buffer"}
    lines = text.splitlines()
    assert lines[1] == ".subckt top_metered in out enable vdd vss"
    assert lines[3] == "+ vdd_bias vdd_buffer"
    assert words(lines[5]) == ["xbias", "enable", "ibias", "vdd_bias", "vss", "bias"]
    assert words(lines[7]) == ["+", "vdd_buffer", "vss", "buffer", "gain=2"]
    assert words(lines[8]) == ["xload", "mid", "out", "vss", "load"]


def test_nothing_else_changes():
    text, supplies = loop.meter_supplies(SMALL)
    lines = text.splitlines()
    del lines[3]
    original = SMALL.splitlines()
    assert len(lines) == len(original)
    back = {net: "vdd" for net in supplies.values()}
    back["top_metered"] = "top"
    for metered, line in zip(lines, original):
        assert [back.get(word, word) for word in metered.split()] == line.split()
    assert lines[6].endswith("$ buffer on the supply")
    assert "xinner a vdd bias" in lines


def test_product_top_brings_out_every_block():
    text, supplies = loop.metered_top()
    assert list(supplies) == ["bias", "ref_buffer", "pfd", "charge_pump", "window_comparator",
                              "tap_array", "vco_core", "cml_buffer", "divider",
                              "output_buffer"]
    body = re.sub(r"\n\+", " ", text.split(".subckt top_metered")[1].split(".ends")[0])
    instances = [line.split() for line in body.splitlines() if line.startswith("x")]
    assert len(instances) == 13
    assert not any("vdd" in instance for instance in instances)
    assert sum(f"vdd_{instance[-1]}" in instance for instance in instances) == 10

    back = {net: "vdd" for net in supplies.values()}
    back["top_metered"] = "top"
    lines = [line for line in text.splitlines() if line != "+ " + " ".join(supplies.values())]
    original = loop.TOP.read_text().splitlines()
    assert len(lines) == len(original)
    for metered, line in zip(lines, original):
        assert [back.get(word, word) for word in metered.split()] == line.split()


def test_deck_meters_every_block_into_the_metered_top():
    class Corner:
        def includes(self):
            return "* corner"

    deck = loop.transistor_deck(Corner(), 6, loop.Start(delay=1e-9), 20e-9, "check")
    supplies = loop.metered_top()[1]
    for cell, net in supplies.items():
        assert f"vsupply_{cell} vdd {net} dc 0" in deck
    logical = re.sub(r"\n\+", " ", deck).splitlines()
    header = next(line for line in logical if line.startswith(".subckt top_metered"))
    instance = next(line for line in logical if line.startswith("xdut "))
    assert instance.split()[-1] == "top_metered"
    assert len(instance.split()) == len(header.split())
    assert "cells/top.sp" not in deck
    recorded = next(line for line in logical if line.startswith("wrdata check.blocks"))
    assert recorded.split()[2:] == [f"i(vsupply_{cell})" for cell in supplies]


def test_instance_without_supply_is_left_alone():
    text, supplies = loop.meter_supplies(SMALL)
    assert "xload  mid out vss load" in text
    assert "load" not in supplies


def test_missing_top_fails():
    with pytest.raises(ValueError, match="no .subckt top"):
        loop.meter_supplies(SMALL.replace(".subckt top", ".subckt core"))


def test_top_without_any_instance_on_the_supply_fails():
    text = ".subckt top a vdd vss\nxload a vss load\n.ends\n"
    with pytest.raises(ValueError, match="no instance"):
        loop.meter_supplies(text)


@pytest.mark.parametrize("garbled, reason", [
    (SMALL.split(".ends top")[0], "no .ends"),
    ("+ vdd vss\n" + SMALL, "continuation"),
    (SMALL.replace("xload  mid out vss load", "xload"), "needs nodes"),
    (SMALL + SMALL, "defined 2 times"),
    (SMALL.replace("vdd vss\n+ state", "vss\n+ state"), "no vdd port"),
    (SMALL.replace("xbuf   in mid ibias", "xbuf   in mid ibias vdd_bias"), "already in use"),
    (SMALL.replace("vss buffer gain", "vss bias gain"), "twice"),
    (SMALL.replace("* ---- blocks ----", ".subckt inner a\n.ends"), "nested"),
])
def test_garbled_netlist_fails(garbled, reason):
    with pytest.raises(ValueError, match=reason):
        loop.meter_supplies(garbled)


# ----------------------------------------------------------------------------
# Sum of the blocks
# ----------------------------------------------------------------------------

BLOCKS = {"bias": 0.41e-3, "vco_core": 4.9e-3, "divider": 1.6e-3, "output_buffer": 1.23e-3}


def test_unequal_blocks_that_meet_the_total_pass():
    total = sum(BLOCKS.values())
    assert loop.check_block_sum(total, BLOCKS) == pytest.approx(total)
    assert loop.check_block_sum(total * (1 + 0.5 * loop.BLOCK_SUM_TOLERANCE), BLOCKS) \
        == pytest.approx(total)


@pytest.mark.parametrize("scale", [0.98, 1 + 2 * loop.BLOCK_SUM_TOLERANCE])
def test_sum_that_misses_fails(scale):
    total = sum(BLOCKS.values())
    with pytest.raises(SimulationError, match="blocks sum"):
        loop.check_block_sum(total * scale, BLOCKS)


def test_missing_block_fails():
    total = sum(BLOCKS.values())
    fewer = dict(BLOCKS)
    del fewer["bias"]
    with pytest.raises(SimulationError):
        loop.check_block_sum(total, fewer)


@pytest.mark.parametrize("total, blocks", [
    (8e-3, {}),
    (8e-3, {"bias": float("nan"), "pfd": 8e-3}),
    (float("inf"), BLOCKS),
    (0.0, {"bias": 0.0}),
])
def test_sum_check_that_cannot_run_fails(total, blocks):
    with pytest.raises(SimulationError):
        loop.check_block_sum(total, blocks)
