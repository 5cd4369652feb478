# ----------------------------------------------------------------------------
# test_measure.py  Tests for edge, counter and lock error readings
# ----------------------------------------------------------------------------

import pathlib
import re

import numpy as np

from dietapline import measure
import pytest

from dietapline.measure import (
    count_edges,
    count_errors,
    crossings,
    cycle_frequencies,
    droop_pct,
    integrate_psd,
    jitter_rms,
    lock_error_pct,
    mash111_sequence,
    mean_frequency,
    mismatch_pct,
    pair_edges,
    pushing_slope,
    spur_dbc,
    tone_amplitudes,
    worst_pushing,
)

REPO = pathlib.Path(__file__).resolve().parents[1]

REF_PERIOD = 8e-9
FRAC = 713032
INT_PART = 23
N_MEAN = INT_PART + FRAC / 2**20
VCO_PERIOD = REF_PERIOD / N_MEAN
OSC_FREQUENCY = 2.96e9

# First words of rtl/mash111.sv after reset for frac 713032, int_part 23,
# read from an Icarus run.
RTL_WORDS = [
    23, 23, 23, 25, 23, 24, 23, 25, 22, 24, 25, 22, 25, 23, 24, 23, 25, 22, 25, 24,
    22, 25, 23, 24, 24, 23, 24, 23, 25, 23, 24, 23, 25, 22, 24, 25, 22, 25, 23, 24,
]


def sine_edges(frequency, duration, phase, samples_per_cycle=50):
    time = np.arange(0.0, duration, 1.0 / (frequency * samples_per_cycle))
    value = 0.6 + 0.5 * np.sin(2 * np.pi * frequency * time + phase)
    return crossings(time, value, 0.6)


def lock_run(start_error, decay, settled_phase=35e-12, cycles=41):
    """Reference and feedback edges of a loop settling as start_error * decay^k."""
    moduli = mash111_sequence(FRAC, INT_PART, cycles - 1)
    ref = 2e-9 + REF_PERIOD * np.arange(cycles)
    phase = VCO_PERIOD * np.concatenate(([0.0], np.cumsum(moduli - N_MEAN)))
    residual = start_error * decay ** np.arange(cycles)
    feedback = ref + settled_phase + phase + residual
    return ref, feedback, moduli, residual


def divider_run(frequency=OSC_FREQUENCY, intervals=30, lag=40e-12):
    """Oscillator edges of a sine and the feedback edges of a divider fed by
    the MASH sequence, each lagging the oscillator edge that caused it."""
    moduli = mash111_sequence(FRAC, INT_PART, intervals)
    oscillator = sine_edges(frequency, (moduli.sum() + 40) / frequency, 0.3)
    positions = 5 + np.concatenate(([0], np.cumsum(moduli)))
    feedback = oscillator[positions] + lag
    return oscillator, feedback, moduli


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_interpolate_linearly():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]
    value = [0.0, 0.4, 1.2, 0.8, 0.0, 0.2, 1.0]
    assert crossings(time, value, 0.6) == pytest.approx([1.25, 5.5], abs=1e-12)
    assert crossings(time, value, 0.6, rising=False) == pytest.approx([3.25], abs=1e-12)


def test_crossings_of_sine_fall_on_known_times():
    phase = 0.3
    edges = sine_edges(OSC_FREQUENCY, 50e-9, phase)
    cycle = np.arange(len(edges)) + (1 if phase > 0 else 0)
    expected = (cycle - phase / (2 * np.pi)) / OSC_FREQUENCY
    assert len(edges) == 148
    assert np.max(np.abs(edges - expected)) < 1e-3 / OSC_FREQUENCY


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 1.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, float("nan"), 0.0, 1.0]),
    ([0.0, float("nan"), 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
])
def test_crossings_reject_garbled_input(time, value):
    with pytest.raises(ValueError):
        crossings(time, value, 0.5)


def test_crossings_enforce_minimum_count():
    time = np.linspace(0.0, 1.0, 11)
    value = np.where(time < 0.5, 0.0, 1.0)
    assert len(crossings(time, value, 0.5, minimum=1)) == 1
    with pytest.raises(ValueError):
        crossings(time, value, 0.5, minimum=2)


# ----------------------------------------------------------------------------
# Frequency counter
# ----------------------------------------------------------------------------

def test_counter_counts_sine_exactly():
    edges = sine_edges(OSC_FREQUENCY, 120e-9, 0.3)
    assert count_edges(edges, 0.0, 100e-9) == 296
    assert count_edges(edges, 10e-9, 20e-9) == 30
    assert mean_frequency(edges) == pytest.approx(OSC_FREQUENCY, rel=1e-7)


def test_counter_window_is_half_open():
    edges = [1.0, 2.0, 3.0, 4.0]
    assert count_edges(edges, 2.0, 4.0) == 2
    assert count_edges(edges, 1.5, 4.5) == 3


def test_counter_rejects_garbled_edges():
    with pytest.raises(ValueError):
        count_edges([1.0, 3.0, 2.0], 0.0, 5.0)
    with pytest.raises(ValueError):
        count_edges([1.0, 2.0, 3.0], 5.0, 1.0)
    with pytest.raises(ValueError):
        mean_frequency([1.0])
    with pytest.raises(ValueError):
        mean_frequency([1.0, float("nan"), 3.0])


def test_divider_count_matches_issued_moduli():
    oscillator, feedback, moduli = divider_run()
    assert count_errors(oscillator, feedback, moduli) == (0, [])


def test_divider_count_flags_missing_edge():
    oscillator, feedback, moduli = divider_run()
    inside = np.nonzero((oscillator > feedback[5]) & (oscillator < feedback[6]))[0]
    damaged = np.delete(oscillator, inside[3])
    assert count_errors(damaged, feedback, moduli) == (1, [(5, moduli[5] - 1, moduli[5])])


def test_divider_count_flags_extra_edge():
    oscillator, feedback, moduli = divider_run()
    inside = np.nonzero((oscillator > feedback[7]) & (oscillator < feedback[8]))[0]
    extra = 0.5 * (oscillator[inside[2]] + oscillator[inside[3]])
    damaged = np.sort(np.append(oscillator, extra))
    assert count_errors(damaged, feedback, moduli) == (1, [(7, moduli[7] + 1, moduli[7])])


def test_divider_count_flags_shifted_moduli():
    oscillator, feedback, moduli = divider_run()
    shifted = np.roll(moduli, 1)
    errors, mismatches = count_errors(oscillator, feedback, shifted)
    assert errors == int(np.sum(shifted != moduli))
    assert errors > 10


def test_divider_count_rejects_short_moduli():
    oscillator, feedback, moduli = divider_run()
    with pytest.raises(ValueError):
        count_errors(oscillator, feedback, moduli[:-1])


# ----------------------------------------------------------------------------
# Lock error
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start_error, decay", [
    (1.5e-9, 0.85),
    (-1.2e-9, 0.9),
    (2.0e-9, -0.8),
])
def test_lock_error_returns_known_ratio(start_error, decay):
    ref, feedback, moduli, _ = lock_run(start_error, decay)
    expected = 100.0 * abs(np.mean(decay ** np.arange(33, 41)))
    result = lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12)
    assert result == pytest.approx(expected, rel=1e-6)


def test_lock_error_uses_requested_tail():
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    expected = 100.0 * abs(np.mean(0.85 ** np.arange(37, 41)))
    result = lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12, last=4)
    assert result == pytest.approx(expected, rel=1e-6)


def test_lock_error_sees_modulator_sign_and_settled_phase():
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    expected = 100.0 * abs(np.mean(0.85 ** np.arange(33, 41)))
    flipped = 2 * N_MEAN - moduli
    assert lock_error_pct(ref, feedback, flipped, N_MEAN, VCO_PERIOD, 35e-12) > 2 * expected
    assert lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, -35e-12) > 2 * expected


def test_lock_error_ignores_moduli_after_last_interval():
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    longer = np.append(moduli, [28, 20, 28])
    assert (lock_error_pct(ref, feedback, longer, N_MEAN, VCO_PERIOD, 35e-12)
            == lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12))


@pytest.mark.parametrize("start_error", [0.0, 0.5e-12, -0.5e-12])
def test_lock_error_rejects_zero_start(start_error):
    ref, feedback, moduli, _ = lock_run(start_error, 0.85)
    with pytest.raises(ValueError):
        lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12)


def test_lock_error_needs_one_edge_more_than_tail():
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85, cycles=8)
    with pytest.raises(ValueError):
        lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12, last=8)
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85, cycles=9)
    assert lock_error_pct(ref, feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12, last=8) > 0


def garble(edges, how):
    edges = np.array(edges, dtype=float)
    if how == "swapped":
        edges[[10, 11]] = edges[[11, 10]]
    elif how == "nan":
        edges[12] = np.nan
    elif how == "missing":
        edges = np.delete(edges, 20)
    elif how == "extra":
        edges = np.sort(np.append(edges, edges[20] + 0.5 * REF_PERIOD))
    return edges


@pytest.mark.parametrize("how", ["swapped", "nan", "missing", "extra"])
def test_lock_error_rejects_garbled_feedback(how):
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    with pytest.raises(ValueError):
        lock_error_pct(ref, garble(feedback, how), moduli, N_MEAN, VCO_PERIOD, 35e-12)


@pytest.mark.parametrize("how", ["swapped", "nan", "missing"])
def test_lock_error_rejects_garbled_reference(how):
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    with pytest.raises(ValueError):
        lock_error_pct(garble(ref, how), feedback, moduli, N_MEAN, VCO_PERIOD, 35e-12)


def test_lock_error_rejects_short_moduli():
    ref, feedback, moduli, _ = lock_run(1.5e-9, 0.85)
    with pytest.raises(ValueError):
        lock_error_pct(ref, feedback, moduli[:-1], N_MEAN, VCO_PERIOD, 35e-12)


@pytest.mark.parametrize("offset, chosen", [
    (-3.0e-9, 1),
    (+3.0e-9, 1),
    (-4.5e-9, 2),
    (+4.5e-9, 0),
])
def test_pairing_takes_nearer_edge_on_either_side(offset, chosen):
    feedback = np.array([0.0, 8.0e-9, 16.0e-9])
    ref = feedback[1] - offset
    assert pair_edges([ref], feedback)[0] == chosen


# ----------------------------------------------------------------------------
# Modulator model
# ----------------------------------------------------------------------------

def test_model_matches_rtl_words():
    assert mash111_sequence(FRAC, INT_PART, len(RTL_WORDS)).tolist() == RTL_WORDS


@pytest.mark.parametrize("int_part, frac", [
    (23, 713032), (23, 209715), (24, 335544), (23, 0), (24, 2**20 - 1),
])
def test_model_mean_and_range(int_part, frac):
    words = mash111_sequence(frac, int_part, 1 << 16)
    assert abs(words.mean() - (int_part + frac / 2**20)) < 1e-4
    assert words.min() >= int_part - 3
    assert words.max() <= int_part + 4


def test_cosim_deck_expects_model_words():
    deck = (REPO / "benches" / "blocks" / "mash_cosim.sp").read_text()
    block = re.search(r"compose expected values\n((?:\+[^\n]*\n)+)", deck).group(1)
    pinned = [int(word) for word in block.replace("+", " ").split()]
    expected = [INT_PART] * 3 + mash111_sequence(FRAC, INT_PART, 97).tolist()
    assert pinned == expected


# ----------------------------------------------------------------------------
# Spur from FFT
# ----------------------------------------------------------------------------

SPUR_TIME = np.arange(5000) * 8e-9          # 40 us at the reference rate


def phase_tone(dbc, offset, phase=0.4):
    """Phase record whose sideband at `offset` is `dbc` below the carrier."""
    peak = 2 * 10 ** (dbc / 20)
    return peak * np.sin(2 * np.pi * offset * SPUR_TIME + phase)


@pytest.mark.parametrize("offset", [1.25e6, 1.3e6, 2.43e6])
def test_spur_of_phase_tone_reads_its_level(offset):
    level, found = spur_dbc(SPUR_TIME, phase_tone(-50, offset), 1e6, 3e6)
    assert level == pytest.approx(-50, abs=0.2)
    assert found == pytest.approx(offset, abs=2 / 40e-6)


def test_spur_of_twice_the_amplitude_is_6db_up():
    level, _ = spur_dbc(SPUR_TIME, phase_tone(-50, 1.3e6) * 2, 1e6, 3e6)
    assert abs(level - (-50)) > 5.5
    assert level == pytest.approx(-50 + 20 * np.log10(2), abs=0.2)


def test_spur_from_control_voltage_uses_gain_over_offset():
    # 1 mV at 2 MHz on 220 MHz/V: b = 0.11 rad, sideband 20 log(0.055)
    control = 0.575 + 1e-3 * np.sin(2 * np.pi * 2e6 * SPUR_TIME)
    level, found = spur_dbc(SPUR_TIME, control, 1e6, 3e6, gain=220e6)
    assert level == pytest.approx(20 * np.log10(0.055), abs=0.2)
    assert found == pytest.approx(2e6, abs=50e3)


@pytest.mark.parametrize("first, second", [(-48, -55), (-55, -48)])
def test_spur_picks_the_larger_tone_in_either_order(first, second):
    record = phase_tone(first, 1.1e6) + phase_tone(second, 2.6e6, 1.1)
    level, found = spur_dbc(SPUR_TIME, record, 1e6, 3e6)
    assert level == pytest.approx(-48, abs=0.2)
    assert found == pytest.approx(1.1e6 if first > second else 2.6e6, abs=50e3)


def test_spur_outside_band_is_not_read():
    record = phase_tone(-40, 5e6) + phase_tone(-60, 1.5e6)
    level, _ = spur_dbc(SPUR_TIME, record, 1e6, 3e6)
    assert level == pytest.approx(-60, abs=0.5)


def test_spur_rejects_garbled_input():
    record = phase_tone(-50, 1.3e6)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME[::-1], record, 1e6, 3e6)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME, record[:-1], 1e6, 3e6)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME, np.where(np.arange(5000) == 7, np.nan, record), 1e6, 3e6)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME, record, 3e6, 1e6)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME, record, 1e3, 2e3)
    with pytest.raises(ValueError):
        spur_dbc(SPUR_TIME, record, 1e6, 3e6, gain=-1.0)


# ----------------------------------------------------------------------------
# Jitter integral
# ----------------------------------------------------------------------------

def test_jitter_of_one_over_f_squared_matches_closed_form():
    # S(f) = a / f^2 integrates to a (1 / f1 - 1 / f2)
    frequency = np.logspace(3, 9, 43)
    scale = 1e3
    expected = np.sqrt(scale * (1 / 10e3 - 1 / 30e6)) / (2 * np.pi * 2.96e9)
    assert jitter_rms(frequency, scale / frequency ** 2, 2.96e9) == pytest.approx(
        expected, rel=1e-9)


def test_integral_of_flat_and_one_over_f_segments():
    frequency = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    assert integrate_psd(frequency, np.full(6, 2e-12), 1e4, 3e7) == pytest.approx(
        2e-12 * (3e7 - 1e4), rel=1e-9)
    assert integrate_psd(frequency, 1e-6 / frequency, 1e4, 1e6) == pytest.approx(
        1e-6 * np.log(100), rel=1e-9)


def test_jitter_doubles_with_four_times_the_psd():
    frequency = np.logspace(3, 9, 61)
    one = jitter_rms(frequency, 1e-10 / (1 + (frequency / 1e6) ** 2), 2.96e9)
    two = jitter_rms(frequency, 4e-10 / (1 + (frequency / 1e6) ** 2), 2.96e9)
    assert two / one == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("frequency, psd", [
    (np.logspace(5, 9, 41), np.full(41, 1e-12)),              # starts above 10 kHz
    (np.logspace(3, 7, 41), np.full(41, 1e-12)),              # ends below 30 MHz
    (np.logspace(3, 9, 41)[::-1], np.full(41, 1e-12)),        # decreasing
    (np.logspace(3, 9, 41), np.full(40, 1e-12)),              # one value short
    (np.logspace(3, 9, 41), np.where(np.arange(41) == 5, -1e-12, 1e-12)),
    (np.logspace(3, 9, 41), np.where(np.arange(41) == 5, np.nan, 1e-12)),
])
def test_jitter_rejects_garbled_input(frequency, psd):
    with pytest.raises(ValueError):
        jitter_rms(frequency, psd, 2.96e9)


# ----------------------------------------------------------------------------
# Pushing
# ----------------------------------------------------------------------------

SUPPLY = np.array([1.14, 1.17, 1.20, 1.23, 1.26])


@pytest.mark.parametrize("slope", [15e6, -15e6])
def test_pushing_reads_a_known_slope_of_either_sign(slope):
    frequency = 2.96e9 + slope * (SUPPLY - 1.2)
    assert pushing_slope(SUPPLY, frequency) == pytest.approx(slope, rel=1e-6)


def test_pushing_is_least_squares_over_scatter():
    scatter = np.array([1.0, -2.0, 0.0, 2.0, -1.0]) * 1e5
    frequency = 2.96e9 + 10e6 * (SUPPLY - 1.2) + scatter
    # the scatter is orthogonal to the supply deviations, so it moves no slope
    assert np.dot(scatter, SUPPLY - SUPPLY.mean()) == pytest.approx(0, abs=1e-3)
    assert pushing_slope(SUPPLY, frequency) == pytest.approx(10e6, rel=1e-6)


@pytest.mark.parametrize("bands", [
    {0: 8e6, 6: -20e6, 12: 12e6},
    {12: 12e6, 6: -20e6, 0: 8e6},
])
def test_worst_pushing_in_either_order(bands):
    curves = {band: (SUPPLY, 2.96e9 + slope * (SUPPLY - 1.2)) for band, slope in bands.items()}
    band, slope = worst_pushing(curves)
    assert band == 6
    assert slope == pytest.approx(-20e6, rel=1e-6)


def test_pushing_rejects_garbled_input():
    with pytest.raises(ValueError):
        pushing_slope([1.2, 1.2, 1.2], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        pushing_slope(SUPPLY, SUPPLY[:-1])
    with pytest.raises(ValueError):
        pushing_slope(SUPPLY, [1.0, np.nan, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        worst_pushing({})


# ----------------------------------------------------------------------------
# Pump droop and mismatch
# ----------------------------------------------------------------------------

CONTROL = np.linspace(0.40, 0.75, 71)


def test_droop_reads_the_worst_end():
    # -2 % at 0.40 V is the worst; the step above 0.70 V stays within 1.6 %
    current = 200e-6 * (1 + 0.02 * (CONTROL - 0.575) / 0.175 - 0.03 * (CONTROL > 0.7))
    assert droop_pct(CONTROL, current, 0.575) == pytest.approx(2.0, rel=1e-6)
    assert droop_pct(CONTROL, np.full(71, 200e-6), 0.575) == pytest.approx(0.0)


@pytest.mark.parametrize("up_high", [True, False])
def test_mismatch_in_either_direction(up_high):
    up = np.full(71, 203e-6)
    down = np.full(71, 197e-6)
    if not up_high:
        up, down = down, up
    assert mismatch_pct(up, down) == pytest.approx(3.0, rel=1e-9)


def test_pump_readings_reject_garbled_input():
    current = np.full(71, 200e-6)
    with pytest.raises(ValueError):
        droop_pct(CONTROL[::-1], current, 0.575)
    with pytest.raises(ValueError):
        droop_pct(CONTROL, current, 0.9)
    with pytest.raises(ValueError):
        droop_pct(CONTROL, -current, 0.575)
    with pytest.raises(ValueError):
        mismatch_pct(current, current[:-1])
    with pytest.raises(ValueError):
        mismatch_pct(current, np.where(np.arange(71) == 3, np.nan, current))


# ----------------------------------------------------------------------------
# Frequency deviation
# ----------------------------------------------------------------------------

CARRIER = 2.96e9


def fm_carrier(deviations, duration=0.4e-6, samples_per_cycle=50, carrier=CARRIER):
    """A unit sine whose frequency is carrier + sum of d sin(2 pi f t + p)
    for each (f, d, p) in deviations."""
    time = np.arange(0.0, duration, 1.0 / (carrier * samples_per_cycle))
    phase = carrier * time
    for tone, deviation, lead in deviations:
        phase += deviation / (2 * np.pi * tone) * (np.cos(lead) - np.cos(2 * np.pi * tone * time + lead))
    return time, np.sin(2 * np.pi * phase + 0.4)


@pytest.mark.parametrize("deviation", [1.2e6, -1.2e6])
def test_deviation_of_one_tone_of_either_sign(deviation):
    time, value = fm_carrier([(10e6, deviation, 0.0)])
    middle, frequency = cycle_frequencies(time, value)
    assert np.median(np.diff(middle)) == pytest.approx(1 / CARRIER, rel=1e-3)
    amplitude = tone_amplitudes(middle, frequency, [10e6])[10e6]
    assert amplitude.real == pytest.approx(deviation, rel=0.01)
    assert abs(amplitude.imag) < 0.01 * abs(deviation)


def test_deviation_keeps_the_tone_phase():
    time, value = fm_carrier([(10e6, 0.5e6, np.pi / 3)])
    amplitude = tone_amplitudes(*cycle_frequencies(time, value), [10e6])[10e6]
    assert abs(amplitude) == pytest.approx(0.5e6, rel=0.01)
    assert np.angle(amplitude) == pytest.approx(np.pi / 3, abs=0.02)


@pytest.mark.parametrize("order", [(3e6, 25e6), (25e6, 3e6)])
def test_two_tones_in_either_order(order):
    sizes = {3e6: 2.0e6, 25e6: -0.4e6}
    time, value = fm_carrier([(tone, sizes[tone], 0.0) for tone in order], duration=1e-6)
    amplitudes = tone_amplitudes(*cycle_frequencies(time, value), list(order))
    for tone in order:
        assert amplitudes[tone].real == pytest.approx(sizes[tone], rel=0.01)
    assert max(amplitudes, key=lambda tone: abs(amplitudes[tone])) == 3e6


def test_deviation_rides_on_a_drift():
    time, value = fm_carrier([(10e6, 1e6, 0.0)])
    middle, frequency = cycle_frequencies(time, value)
    drifting = frequency + 2e6 * middle / middle[-1]
    amplitude = tone_amplitudes(middle, drifting, [10e6])[10e6]
    assert amplitude.real == pytest.approx(1e6, rel=0.01)


@pytest.mark.parametrize("how", ["nan", "reversed", "short", "flat"])
def test_deviation_rejects_garbled_input(how):
    time, value = fm_carrier([(10e6, 1e6, 0.0)])
    middle, frequency = cycle_frequencies(time, value)
    with pytest.raises(ValueError):
        if how == "nan":
            frequency[10] = np.nan
            tone_amplitudes(middle, frequency, [10e6])
        elif how == "reversed":
            tone_amplitudes(middle[::-1], frequency, [10e6])
        elif how == "short":
            # 40 ns cannot tell 10 and 11 MHz apart
            keep = middle < 40e-9
            tone_amplitudes(middle[keep], frequency[keep], [10e6, 11e6])
        else:
            cycle_frequencies(time, np.zeros_like(time))


# ---- envelope ------------------------------------------------------------------

def test_cycle_amplitudes_refine_the_peaks():
    # 50 samples a cycle miss a peak by up to 0.2 %; the parabola by far less
    time = np.arange(0, 20e-9, 1 / (50 * 3e9))
    starts, amplitudes = measure.cycle_amplitudes(time, 0.4 * np.sin(2 * np.pi * 3e9 * time + 0.7))
    assert len(starts) >= 58
    assert np.all(np.abs(amplitudes / 0.4 - 1) < 2e-5)


def test_cycle_amplitudes_follow_a_step():
    time = np.arange(0, 20e-9, 5e-12)
    envelope = np.where(time < 10e-9, 0.3, 0.6)
    starts, amplitudes = measure.cycle_amplitudes(time, envelope * np.sin(2 * np.pi * 2.5e9 * time))
    assert amplitudes[starts < 9e-9] == pytest.approx(0.3, rel=1e-3)
    assert amplitudes[starts > 10.5e-9] == pytest.approx(0.6, rel=1e-3)


def test_cycle_amplitudes_garbled_fails():
    time = np.arange(0, 5e-9, 5e-12)
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(time, np.full_like(time, 0.2))
    with pytest.raises(ValueError):
        measure.cycle_amplitudes(time[:-1], np.sin(2 * np.pi * 3e9 * time))


def test_envelope_motion_is_the_spread_over_the_mean():
    assert measure.envelope_motion([0.99, 1.01, 1.0]) == pytest.approx(0.02)
    assert measure.envelope_motion([1.01, 0.99]) == measure.envelope_motion([0.99, 1.01])
    with pytest.raises(ValueError):
        measure.envelope_motion([1.0])
    with pytest.raises(ValueError):
        measure.envelope_motion([1.0, float("nan")])


def test_settling_time_is_the_last_entry_into_the_band():
    starts = np.arange(10) * 1e-9
    # rising and falling approaches, unequal, in both orders
    rising = [0.90, 0.97, 0.999, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0]
    falling = [1.2, 1.05, 1.01, 1.004, 1.0005, 1.0, 1.0, 1.0, 1.0, 1.0]
    assert measure.settling_time(starts, rising, 1.0) == pytest.approx(3e-9)
    assert measure.settling_time(starts, falling, 1.0) == pytest.approx(4e-9)
    # a late excursion counts, however early the envelope first entered the band
    late = [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.003, 1.0, 1.0, 1.0]
    assert measure.settling_time(starts, late, 1.0) == pytest.approx(7e-9)


def test_settling_time_refuses_an_unsettled_end():
    with pytest.raises(ValueError):
        measure.settling_time([0, 1e-9, 2e-9], [1.0, 1.0, 1.01], 1.0)
    with pytest.raises(ValueError):
        measure.settling_time([0, 1e-9], [1.0, 1.0], 0.0)
