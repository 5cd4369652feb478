# ----------------------------------------------------------------------------
# test_refspur.py  Tests for the reference spur bench's search and readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import importlib.util
from pathlib import Path

from dietapline import logicmodel, refspur
from dietapline import oscillator as osc
from dietapline.measure import periodic_tones, tone_dbc

_spec = importlib.util.spec_from_file_location(
    "refspur_bench", Path(__file__).resolve().parents[1] / "benches" / "refspur.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

PERIOD = 8e-9


# ---- band search, as the sequencer's bracket ---------------------------------------

def counts_of(mids):
    return lambda code: mids[code]


def test_band_search_picks_nearer_centre():
    mids = {code: 2900 + 25 * code for code in range(13)}      # target 3000 between 4 and 5
    chosen, probed = refspur.band_search(counts_of(mids), 3010)
    assert chosen == 4                                          # 3000 is 10 off, 3025 is 15
    assert probed == [6, 2, 4, 5]


def test_band_search_ends_of_the_plan():
    mids = {code: 2900 + 25 * code for code in range(13)}
    assert refspur.band_search(counts_of(mids), 2000)[0] == 0   # below every band
    assert refspur.band_search(counts_of(mids), 5000)[0] == 12  # above every band


def test_band_search_tie_goes_below():
    mids = {code: 2900 + 20 * code for code in range(13)}
    assert refspur.band_search(counts_of(mids), 2990)[0] == 4   # 2980 and 3000 both 10 away


# ---- crossing and gain -----------------------------------------------------------------

def test_crossing_interpolates_and_gives_local_gain():
    curve = {0.40: 2.95e9, 0.55: 2.98e9, 0.75: 3.01e9}
    control, gain = refspur.crossing(curve, 3.0e9)
    assert gain == pytest.approx(0.03e9 / 0.20)
    assert control == pytest.approx(0.55 + 0.02e9 / gain)


def test_crossing_on_a_falling_curve():
    curve = {0.40: 3.01e9, 0.55: 2.98e9, 0.75: 2.95e9}
    control, gain = refspur.crossing(curve, 3.0e9)
    assert gain == pytest.approx(-0.03e9 / 0.15)
    assert control == pytest.approx(0.40 + 0.01e9 / 0.03e9 * 0.15)
    control, gain = refspur.crossing(curve, 2.96e9)
    assert gain == pytest.approx(-0.03e9 / 0.20)
    assert control == pytest.approx(0.55 + 0.02e9 / 0.03e9 * 0.20)


@pytest.mark.parametrize("curve", [
    {0.40: 2.95e9, 0.75: 2.99e9},                   # does not reach the target
    {0.40: 3.01e9, 0.55: 2.99e9, 0.75: 3.02e9},     # does not rise or fall
    {0.40: 2.99e9, 0.55: 3.02e9, 0.75: 2.97e9},     # does not fall or rise
    {0.40: 2.95e9},                                 # one point
])
def test_crossing_refuses(curve):
    with pytest.raises(ValueError):
        refspur.crossing(curve, 3.0e9)


@pytest.mark.parametrize("sign", [1, -1])
def test_trim_pick_counts_the_band_ends_in_frequency_order(sign, monkeypatch):
    # the logic's low preset lands on the low-frequency end of the band
    monkeypatch.setattr(osc, "GAIN_SIGN", sign)
    low, mid, high = 0.40, 0.575, 0.75
    ends = {"bottom": 2.965e9, "top": 3.035e9}
    curve = {mid: 3.0e9}
    curve[low], curve[high] = (ends["bottom"], ends["top"])[::sign]
    assert refspur.trim_pick_at(curve, low, mid, high) == refspur.trim_pick(
        ends["bottom"], 3.0e9, ends["top"])
    counts = [logicmodel.count_of(value) for value in (ends["bottom"], 3.0e9, ends["top"])]
    assert refspur.trim_pick_at(curve, low, mid, high) == logicmodel.trim_for(
        *counts, logicmodel.target_count(refspur.RATIO))


# ---- start of the balance runs ---------------------------------------------------------

def start_table(up, down):
    """The PFD's levels in a run's first nanosecond."""
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "up": np.full(11, 1.2 * up), "down": np.full(11, 1.2 * down)}


def rising_edges(source, cycles=4, period=PERIOD):
    """Rising edges of a feedback_source text, repeated over `cycles`."""
    import re
    if source.startswith("pulse"):
        first = float(source.split()[2])
        return first + period * np.arange(cycles)
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", source).group(1).split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    repeat = float(re.search(r"r=(\S+)", source).group(1))
    edges = [t for (t, v), (_, after) in zip(points, points[1:]) if v == 0 and after > 0]
    periodic = [t for t in edges if t >= repeat]
    return np.array(sorted([t for t in edges if t < repeat]
                           + [t + k * period for t in periodic for k in range(cycles)]))


@pytest.mark.parametrize("start", [(False, False), (True, False), (False, True)])
def test_leading_feedback_pairs_from_any_start(start):
    # the bench adds the clearing pulse only when up starts set
    from dietapline import loop
    first_edge, delay = 3e-9, -1.3e-9
    first = first_edge + delay
    ref = first_edge + PERIOD * np.arange(4)
    early = bench.pairing_pulse(start_table(*start), 1.2, delay)
    assert (early is not None) == start[0]
    feedback = rising_edges(refspur.feedback_source(1.2, first, early))
    assert np.all(feedback[-4:] == pytest.approx(first + PERIOD * np.arange(4)))
    for edge in feedback[-3:]:
        assert loop.detector_idle(ref, feedback, edge - 1e-12, start)
    # without the pulse a set up flop pairs every edge the wrong way
    plain = feedback[-4:]
    idle = [loop.detector_idle(ref, plain, edge - 1e-12, start) for edge in plain[1:]]
    assert all(idle) == (not start[0])


def test_leading_reference_with_down_set_fails_the_bench():
    assert bench.pairing_pulse(start_table(True, False), 1.2, 1.3e-9) is None
    with pytest.raises(bench.SimulationError):
        bench.pairing_pulse(start_table(False, True), 1.2, 1.3e-9)


def test_feedback_source_without_an_early_pulse_is_a_pulse():
    assert refspur.feedback_source(1.2, 2.3e-9).startswith("pulse(0 1.2000 2.3e-09")
    with pytest.raises(ValueError):
        refspur.feedback_source(1.2, 1.0e-9, 0.9e-9)


# ---- balance search --------------------------------------------------------------------

def test_secant_step_on_a_line():
    assert refspur.secant_step((1.0e-9, -3.0), (2.0e-9, 1.0)) == pytest.approx(1.75e-9)


def test_secant_step_refuses_equal_drifts():
    with pytest.raises(ValueError):
        refspur.secant_step((1.0e-9, 2.0), (2.0e-9, 2.0))


def test_pulse_widths_mean_per_period():
    time = np.linspace(0, 4 * PERIOD, 40001)
    level = (np.mod(time, PERIOD) < 1.5e-9).astype(float)
    assert refspur.pulse_widths(time, level, 0.5, 0, 4 * PERIOD) == pytest.approx(1.5e-9, abs=2e-12)


# ---- ripple tones ----------------------------------------------------------------------

def test_periodic_tones_reads_harmonics_and_drift():
    time = np.linspace(0, 12 * PERIOD, 24001)
    samples = (0.55 + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
               + 2e-4 * np.cos(4 * np.pi * time / PERIOD) + 5e3 * time)
    amplitudes, drift = periodic_tones(time, samples, PERIOD, harmonics=2)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[1] == pytest.approx(2e-4, rel=1e-2)
    assert drift == pytest.approx(5e3, rel=1e-3)


def test_periodic_tones_refuses_short_or_garbled_records():
    time = np.linspace(0, 1.5 * PERIOD, 301)
    with pytest.raises(ValueError):
        periodic_tones(time, np.zeros_like(time), PERIOD)
    time = np.linspace(0, 4 * PERIOD, 801)
    with pytest.raises(ValueError):
        periodic_tones(time[::-1], np.zeros_like(time), PERIOD)
    with pytest.raises(ValueError):
        periodic_tones(time, np.zeros(len(time) - 1), PERIOD)


def test_tone_dbc_narrow_band_fm():
    # 1 mV at 125 MHz on 200 MHz/V: beta = 0.2 / 125 = 1.6e-3, sideband beta/2
    assert tone_dbc(1e-3, 125e6, 200e6) == pytest.approx(20 * np.log10(0.8e-3))
    with pytest.raises(ValueError):
        tone_dbc(0.0, 125e6, 200e6)
