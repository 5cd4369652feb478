# ----------------------------------------------------------------------------
# test_crossing.py  Gain sign crossing in top.sp and the loop decks
# ----------------------------------------------------------------------------

import re

import pytest

from dietapline import loop, noise, refspur
from dietapline import oscillator as osc
from dietapline.spice import ROOT

CELLS = ROOT / "cells"


def statements(text):
    """Netlist statements with their continuation lines joined, comments out."""
    joined = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [statement.split() for statement in joined]


def pins(text, label):
    """Port name to net of the one instance called `label`."""
    found = [words for words in statements(text) if words[0] == label]
    assert len(found) == 1, f"{len(found)} instances called {label}"
    words = found[0]
    cell = words[-1]
    ports = noise.subckt_ports(CELLS / f"{cell}.sp", cell)
    nets = words[1:-1]
    assert len(nets) == len(ports), f"{label}: {len(nets)} nets on {len(ports)} ports"
    return dict(zip(ports, nets))


def expected(sign):
    return osc.loop_nets(sign)


def check_crossing(text, sign, window=True):
    pump = pins(text, "xpump")
    detector = pins(text, "xpfd")
    nets = expected(sign)
    assert (detector["up"], detector["down"]) == ("up", "down")
    for pin in ("up", "down", "vpreset_low", "vpreset_high"):
        assert pump[pin] == nets[pin], f"pump pin {pin} on {pump[pin]}, {nets[pin]} expected"
    assert pump["vpreset_mid"] == "vpreset_mid"
    if window:
        comparator = pins(text, "xwindow")
        for pin in ("below", "above"):
            assert comparator[pin] == nets[pin], \
                f"window pin {pin} on {comparator[pin]}, {nets[pin]} expected"


# ----------------------------------------------------------------------------
# Hand-written top
# ----------------------------------------------------------------------------

def top_body():
    text = (CELLS / "top.sp").read_text()
    start = text.index(".subckt top")
    return text[start:text.index(".ends top")]


def test_top_crossing_matches_the_gain_sign():
    check_crossing(top_body(), osc.GAIN_SIGN)


def test_top_check_fails_on_the_other_sign():
    with pytest.raises(AssertionError):
        check_crossing(top_body(), -osc.GAIN_SIGN)


@pytest.mark.parametrize("swap", [("xpump    down up", "xpump    up down"),
                                  ("+        vpreset_high vpreset_mid vpreset_low",
                                   "+        vpreset_low vpreset_mid vpreset_high"),
                                  ("vwindow_high above below", "vwindow_high below above")])
def test_top_check_catches_one_pair_left_uncrossed(swap):
    body = top_body()
    if osc.GAIN_SIGN > 0:
        swap = swap[::-1]
    assert swap[0] in body
    with pytest.raises(AssertionError):
        check_crossing(body.replace(swap[0], swap[1]), osc.GAIN_SIGN)


# ----------------------------------------------------------------------------
# Decks built in Python
# ----------------------------------------------------------------------------

class FakeCorner:
    vdd = 1.2

    def includes(self, temp=None):
        return "* models"


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_deck_crosses_the_pump(sign, monkeypatch):
    monkeypatch.setattr(osc, "GAIN_SIGN", sign)
    deck = loop.settling_deck(FakeCorner(), [0.0, sign * 220e6, 2.96e9],
                              loop.Start(delay=1e-9), 100e-9, "settle", 1e-12)
    check_crossing(deck, sign, window=False)


@pytest.mark.parametrize("sign", [1, -1])
def test_reference_spur_deck_crosses_pump_and_window(sign, monkeypatch):
    monkeypatch.setattr(osc, "GAIN_SIGN", sign)
    deck = refspur.deck(FakeCorner(), 10, 8, 0.55, sign * 1.3e-9, 50e-9, "run", 3e-9)
    check_crossing(deck, sign)
    with pytest.raises(ValueError):
        refspur.deck(FakeCorner(), 10, 8, 0.55, -2.9e-9, 50e-9, "run", 3e-9)
