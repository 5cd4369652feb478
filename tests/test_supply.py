# ----------------------------------------------------------------------------
# test_supply.py  Supply bench arithmetic on known numbers
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from dietapline import loopmodel, supply
from dietapline import oscillator as osc
from dietapline.spice import Corner, SimulationError

MHZ = 1e6
GHZ = 1e9
DESIGN = loopmodel.Filter(4.72e3, 156.3e-12, 2.2e-12, 39.3e3, 0.87e-12)
# R1 and C1 alone: Z = (1 + s R1 C1) / (s C1), a loop that can be solved by hand
PLAIN = loopmodel.Filter(4.72e3, 156.3e-12, 0.0, 0.0, 0.0)


# ----------------------------------------------------------------------------
# Band picks
# ----------------------------------------------------------------------------

def test_stepped_supply_goes_down_at_the_top():
    assert osc.stepped_supply(1.14) == pytest.approx(1.16)
    assert osc.stepped_supply(1.24) == pytest.approx(1.26)
    assert osc.stepped_supply(1.25) == pytest.approx(1.23)
    assert osc.stepped_supply(1.26) == pytest.approx(1.24)


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_bands_by_magnitude_in_either_order(reverse):
    pushing = {0: 10 * MHZ, 1: -30 * MHZ, 2: 20 * MHZ, 3: 5 * MHZ, 4: -19 * MHZ}
    if reverse:
        pushing = dict(reversed(list(pushing.items())))
    assert supply.worst_bands(pushing) == [1, 2]
    assert supply.worst_bands(pushing, 3) == [1, 2, 4]


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_bands_tie_goes_to_the_lower_code(reverse):
    pushing = {7: 5 * MHZ, 4: 20 * MHZ, 2: -20 * MHZ}
    if reverse:
        pushing = dict(reversed(list(pushing.items())))
    assert supply.worst_bands(pushing) == [2, 4]
    assert supply.worst_bands(pushing, 1) == [2]


@pytest.mark.parametrize("pushing, count", [
    ({0: 10 * MHZ, 1: float("nan")}, 1),
    ({}, 1),
    ({0: 10 * MHZ}, 2),
    ({0: 10 * MHZ, 1: float("inf")}, 2),
])
def test_worst_bands_garbled_fails(pushing, count):
    with pytest.raises(ValueError):
        supply.worst_bands(pushing, count)


def plan(codes=osc.CODES):
    """Mid frequencies 2.80 GHz + 30 MHz a code."""
    return {code: 2.80 * GHZ + 30 * MHZ * code for code in codes}


def test_centre_band_is_nearest():
    # 2.95 GHz (code 5) is 10 MHz away, 2.98 GHz (code 6) 20 MHz
    assert supply.centre_band(plan()) == 5
    assert supply.centre_band(plan(), 2.975 * GHZ) == 6


@pytest.mark.parametrize("mid", [
    plan(range(4)),                                 # 2.80 to 2.89 GHz
    {code: 3.0 * GHZ + 30 * MHZ * code for code in range(5)},
    {},
    {**plan(), 6: float("nan")},
])
def test_centre_band_without_the_target_fails(mid):
    with pytest.raises(ValueError):
        supply.centre_band(mid)


# ----------------------------------------------------------------------------
# Lock controls and gain
# ----------------------------------------------------------------------------

def test_lock_control_on_a_rising_curve():
    curve = {0.75: 3.00 * GHZ, 0.40: 2.90 * GHZ, 0.65: 2.98 * GHZ, 0.50: 2.94 * GHZ}
    # 2.96 GHz halfway from 2.94 GHz at 0.50 V to 2.98 GHz at 0.65 V
    assert supply.lock_control(curve) == pytest.approx(0.575, abs=1e-9)


def test_lock_control_on_a_falling_curve():
    curve = {0.40: 3.02 * GHZ, 0.50: 2.97 * GHZ, 0.65: 2.94 * GHZ, 0.75: 2.92 * GHZ}
    # a third of the way from 2.97 GHz at 0.50 V to 2.94 GHz at 0.65 V
    assert supply.lock_control(curve) == pytest.approx(0.55, abs=1e-9)


def test_lock_control_at_a_point():
    curve = {0.40: 2.90 * GHZ, 0.575: 2.96 * GHZ, 0.75: 3.00 * GHZ}
    assert supply.lock_control(curve) == pytest.approx(0.575, abs=1e-9)


@pytest.mark.parametrize("curve", [
    {0.40: 2.90 * GHZ, 0.75: 2.95 * GHZ},                       # short of the target
    {0.40: 2.97 * GHZ, 0.75: 3.05 * GHZ},
    {0.40: 2.90 * GHZ, 0.50: 3.00 * GHZ, 0.75: 2.93 * GHZ},     # meets it twice
    {0.40: 2.90 * GHZ, 0.50: float("nan"), 0.75: 3.00 * GHZ},
    {0.40: 2.96 * GHZ},
    {},
])
def test_lock_control_garbled_fails(curve):
    with pytest.raises(ValueError):
        supply.lock_control(curve)


def test_worse_end():
    assert supply.worse_end(-5 * MHZ, 12 * MHZ) == (0.75, 12 * MHZ)
    assert supply.worse_end(-15 * MHZ, 12 * MHZ) == (0.40, -15 * MHZ)
    assert supply.worse_end(-12 * MHZ, 12 * MHZ) == (0.40, -12 * MHZ)
    with pytest.raises(ValueError):
        supply.worse_end(float("nan"), 12 * MHZ)


def test_local_gain_of_the_interval():
    curve = {0.40: 2.90 * GHZ, 0.575: 2.95 * GHZ, 0.75: 2.97 * GHZ}
    assert supply.local_gain(curve, 0.45) == pytest.approx(0.05 * GHZ / 0.175)
    assert supply.local_gain(curve, 0.75) == pytest.approx(0.02 * GHZ / 0.175)
    falling = {control: 6 * GHZ - value for control, value in curve.items()}
    assert supply.local_gain(falling, 0.40) == pytest.approx(0.05 * GHZ / 0.175)
    with pytest.raises(ValueError):
        supply.local_gain(curve, 0.80)


# ----------------------------------------------------------------------------
# Jitter through the loop
# ----------------------------------------------------------------------------

def test_pump_current_sets_the_crossover():
    for crossover in supply.CROSSOVERS:
        current = supply.pump_for_crossover(200 * MHZ, crossover, DESIGN)
        unity, _ = loopmodel.Loop(current, 200 * MHZ, supply.MODULUS, DESIGN).margin()
        assert unity == pytest.approx(crossover, rel=1e-3)


@pytest.mark.parametrize("pushing", [30 * MHZ, -30 * MHZ, 30 * MHZ * np.exp(0.7j)])
def test_dj_of_a_known_pushing(pushing):
    # 10 mV at 10 MHz on 30 MHz/V is 0.03 rad peak, 3.2261 ps p-p at 2.96 GHz
    # unfiltered. With R1 and C1 alone, G = -(fc / f)^2 (1 + j w R1 C1) /
    # |1 + j wc R1 C1|, which gives |1 / (1 + G)| = 0.99734 at 10 MHz for a
    # 1 MHz crossover and 0.98486 for 2 MHz. 1 / (1 - G) would give 3.2041.
    largest, by_crossover = supply.loop_dj(pushing, 150 * MHZ, PLAIN)
    assert by_crossover[1.0e6] == pytest.approx(3.21753, rel=2e-4)
    assert by_crossover[2.0e6] == pytest.approx(3.17728, rel=2e-4)
    assert largest == by_crossover[1.0e6]


def test_dj_does_not_follow_the_band_gain():
    low, _ = supply.loop_dj(30 * MHZ, 100 * MHZ, DESIGN)
    high, _ = supply.loop_dj(30 * MHZ, 300 * MHZ, DESIGN)
    assert low == pytest.approx(high, rel=1e-6)
    assert 2.5 < low < 4.5


@pytest.mark.parametrize("pushing, gain, ripple", [
    (float("nan"), 150 * MHZ, 10e6),
    (30 * MHZ, float("nan"), 10e6),
    (30 * MHZ, 0.0, 10e6),
    (30 * MHZ, 150 * MHZ, 0.0),
])
def test_dj_garbled_fails(pushing, gain, ripple):
    with pytest.raises(ValueError):
        supply.loop_dj(pushing, gain, DESIGN, ripple=ripple)


# ----------------------------------------------------------------------------
# Ripple runs
# ----------------------------------------------------------------------------

def fm_record(pushing, ripple=10e6, carrier=2.96e9, stop=0.21e-6):
    """A unit tank sine whose frequency follows a 10 mV supply sine that
    starts at supply.SETTLE, through a complex pushing (Hz/V)."""
    time = np.arange(0.0, stop, 1.0 / (carrier * 50))
    since = np.clip(time - supply.SETTLE, 0.0, None)
    deviation = abs(pushing) * supply.RIPPLE_AMPLITUDE
    lead = np.angle(pushing)
    cycles = carrier * time + deviation / (2 * np.pi * ripple) * (
        np.cos(lead) - np.cos(2 * np.pi * ripple * since + lead))
    return time, np.sin(2 * np.pi * cycles)


@pytest.mark.parametrize("pushing", [35 * MHZ, -35 * MHZ, 35 * MHZ * np.exp(-0.5j)])
def test_ripple_pushing_keeps_size_and_angle(pushing):
    time, tank = fm_record(pushing)
    found, carrier = supply.ripple_pushing(time, tank, 10e6)
    assert abs(found - pushing) < 0.01 * abs(pushing)
    assert carrier == pytest.approx(2.96e9, rel=1e-4)


def test_ripple_pushing_at_a_low_ripple():
    time, tank = fm_record(20 * MHZ * np.exp(1.0j), ripple=1e6,
                           stop=supply.ripple_stop(1e6, record=supply.SWEEP_RECORD))
    found, _ = supply.ripple_pushing(time, tank, 1e6)
    assert abs(found - 20 * MHZ * np.exp(1.0j)) < 0.01 * 20 * MHZ


def test_ripple_pushing_without_oscillation_fails():
    time = np.linspace(0, 0.21e-6, 20000)
    with pytest.raises(ValueError):
        supply.ripple_pushing(time, np.zeros_like(time), 10e6)


def test_ripple_stop():
    assert supply.ripple_stop(10e6) == pytest.approx(0.21e-6)
    assert supply.ripple_stop(100e6, record=supply.SWEEP_RECORD) == pytest.approx(0.22e-6)
    assert supply.ripple_stop(1e6, record=supply.SWEEP_RECORD) == pytest.approx(2.01e-6)


def corner():
    return Corner("slow", "ss", 1.14, 105.0, 10.0, Path("header.spice"),
                  Path("cells.spice"), Path("."))


@pytest.mark.parametrize("code", [0, 5, 12])
def test_ripple_deck_moves_the_supply_enables_and_on_code_lines(code):
    deck = supply.ripple_deck(corner(), code, 0.55, 10e6, "run")
    sine = "sin({vdd} 0.01 1e+07 1e-08 0 0)"
    lines = deck.splitlines()
    moved = sorted(line.split()[0] for line in lines if line.endswith(sine))
    assert moved == sorted(["vsupply", "vbiasenable", "venable"]
                           + [f"vcode{tap}" for tap in range(code)])
    for tap in range(code, osc.TAPS):
        assert f"vcode{tap} code_in{tap} 0 dc 0" in lines
    assert ".save v(open_p) v(open_n)" in lines
    assert ".options method=trap trtol=1000" in lines
    assert "tran 4p 2.1e-07 0 8e-12" in lines


# ----------------------------------------------------------------------------
# Bands that carry a channel
# ----------------------------------------------------------------------------

MIDS = {code: 2.80e9 + 0.036e9 * code for code in range(13)}


@pytest.mark.parametrize("reverse", [False, True])
def test_channel_bands_span_the_picks_and_their_neighbours(reverse):
    mids = dict(sorted(MIDS.items(), reverse=reverse))
    # 2.90 GHz is nearest band 3 (2.908), 3.04 GHz nearest band 7 (3.052)
    assert supply.channel_bands(mids) == [2, 3, 4, 5, 6, 7, 8]


def test_channel_bands_stop_at_the_ends():
    mids = {code: 2.88e9 + 0.04e9 * code for code in range(6)}
    # 2.90 GHz picks band 0 and 3.04 GHz band 4; no band below 0
    assert supply.channel_bands(mids) == [0, 1, 2, 3, 4, 5]


@pytest.mark.parametrize("mids", [
    {},
    {0: 2.95e9, 1: 2.99e9},
    {0: 2.8e9, 1: float("nan"), 2: 3.1e9},
])
def test_channel_bands_garbled_fails(mids):
    with pytest.raises(ValueError):
        supply.channel_bands(mids)


def batches(levels):
    """measure callback for search_channel_bands, with a log of its rounds."""
    asked = []

    def measure(codes):
        asked.append(list(codes))
        return {code: levels[code] for code in codes}
    return measure, asked


@pytest.mark.parametrize("offset", np.linspace(-0.30e9, 0.25e9, 45))
def test_channel_search_matches_every_band_read(offset):
    levels = {code: 2.85e9 + offset + 37 * MHZ * code + 0.4 * MHZ * code ** 2
              for code in osc.CODES}
    measure, asked = batches(levels)
    try:
        expected = supply.channel_bands(levels)
    except ValueError:
        with pytest.raises(ValueError):
            supply.search_channel_bands(measure, osc.CODES)
        return
    codes, measured = supply.search_channel_bands(measure, osc.CODES)
    assert codes == expected
    assert all(measured[code] == levels[code] for code in measured)
    assert sum(len(batch) for batch in asked) == len(measured)
    assert len(measured) < len(osc.CODES)


def test_channel_search_asks_both_channels_in_one_round():
    measure, asked = batches(MIDS)
    codes, measured = supply.search_channel_bands(measure, osc.CODES)
    assert codes == [2, 3, 4, 5, 6, 7, 8]
    assert asked[0] == [6]
    assert all(len(batch) <= 2 for batch in asked)
    assert len(asked) <= 5


def test_channel_search_takes_the_lower_band_on_a_tie():
    levels = {code: 2.88e9 + 0.04e9 * code for code in range(8)}
    measure, _ = batches(levels)
    # 2.90 GHz lies midway between bands 0 and 1, 3.04 GHz on band 4
    assert supply.search_channel_bands(measure, range(8))[0] == \
        supply.channel_bands(levels) == [0, 1, 2, 3, 4, 5]


def test_channel_search_rejects_a_falling_band():
    levels = dict(MIDS)
    levels[3] = levels[9]
    measure, _ = batches(levels)
    with pytest.raises(ValueError):
        supply.search_channel_bands(measure, osc.CODES)
