# ----------------------------------------------------------------------------
# test_loop.py  Aimed start, correction sign and model response
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import loop, loopmodel
from dietapline import oscillator as osc
from dietapline.spice import SimulationError

FILTER = loopmodel.Filter(4.72e3, 156.3e-12, 2.2e-12, 39.3e3, 0.76e-12)
PUMP = 200e-6
GAIN = 200e6


# ----------------------------------------------------------------------------
# Aimed start
# ----------------------------------------------------------------------------

OSC_PERIOD = 1 / 2.9e9
LAG = 0.15e-9
ARRIVAL = 5.65e-9          # first word reaches the pins this long after the delay
BUFFER_LAG = 0.27e-9       # reference buffer delay


def oscillator_edges(stop):
    return 0.3e-9 + OSC_PERIOD * np.arange(int(stop / OSC_PERIOD))


def word_line(delay, stop):
    """Word 0 until ARRIVAL after the delay, then the reset word 23."""
    time = np.array([0.0, delay + ARRIVAL, delay + ARRIVAL + 1e-12, stop])
    return time, np.array([0, 0, 23, 23])


def divider(oscillator, delay, first_index, stop):
    """Feedback edges of an ideal divider that counts 16 + (word & 15)
    oscillator edges from each of its own edges."""
    index = first_index
    edges = []
    while index < len(oscillator) and oscillator[index] + LAG < stop:
        time = oscillator[index] + LAG
        edges.append(time)
        index += 23 if time > delay + ARRIVAL else 16
    return np.array(edges)


def test_aim_hits_the_target_for_a_run_at_another_delay():
    delay = loop.EARLIEST_DELAY
    oscillator = oscillator_edges(16e-9)
    feedback = divider(oscillator, delay, 17, 16e-9)
    word_time, word = word_line(delay, 16e-9)
    for target in (0.9e-9, 1.8e-9, -1.5e-9):
        chosen, predicted = loop.aim_delay(oscillator, feedback, word_time, word, delay,
                                           target, BUFFER_LAG)
        assert predicted == pytest.approx(target, abs=3e-12)
        assert loop.EARLIEST_DELAY <= chosen < loop.EARLIEST_DELAY + loop.PERIOD
        # an independent divider at the chosen delay, edges well past the run
        long = oscillator_edges(60e-9)
        truth = divider(long, chosen, 17, 60e-9)
        pair = chosen + loop.RELEASE_EDGE * loop.PERIOD + BUFFER_LAG
        error = truth[np.argmin(np.abs(truth - pair))] - pair
        assert error == pytest.approx(predicted, abs=2e-12)


def test_aim_fails_when_the_divider_model_misses_the_run():
    delay = loop.EARLIEST_DELAY
    oscillator = oscillator_edges(16e-9)
    feedback = divider(oscillator, delay, 17, 16e-9)
    feedback[-1] += 3 * OSC_PERIOD            # a slipped count
    word_time, word = word_line(delay, 16e-9)
    with pytest.raises(SimulationError):
        loop.aim_delay(oscillator, feedback, word_time, word, delay, 1e-9)


def test_reset_word_phase_is_the_sequence_phase_at_place_zero():
    ref_time = np.linspace(0, 40e-9, 4001)
    ref_value = 0.6 + 0.6 * np.cos(2 * np.pi * ref_time / loop.PERIOD)
    # falling edges at 2, 10, 18 ns and on, reset over at 6 ns
    feedback = np.array([9.5e-9, 17.5e-9, 25.5e-9])
    words, _ = loop.sequence_phase(0)
    _, phase = loop.modulator_phase(ref_time, ref_value, 6e-9, feedback,
                                    words[:3], 1.2, 0)
    assert phase[0] / loop.TARGET == pytest.approx(loop.reset_word_phase(), abs=1e-15)
    assert phase[1] - phase[0] == pytest.approx(loop.INT_PART - loop.N_MEAN)
    assert phase[2] - phase[1] == pytest.approx(words[1] - loop.N_MEAN)


def test_detector_idle_after_matched_pairs():
    ref = [1e-9, 9e-9]
    feedback = [3e-9, 11e-9]
    assert loop.detector_idle(ref, feedback, 17e-9)
    # feedback first in every cycle is as clean
    assert loop.detector_idle([3e-9, 11e-9], [1e-9, 9e-9], 17e-9)


def test_detector_holds_down_after_an_extra_feedback_edge():
    # feedback edges at 1, 6 and 12 ns against references at 3 and 10 ns:
    # the one at 12 ns waits for the next reference, so the pair that the
    # nearest edges suggest would be a down pulse of almost a period
    assert not loop.detector_idle([3e-9, 10e-9], [1e-9, 6e-9, 12e-9], 17e-9)
    assert not loop.detector_idle([1e-9, 6e-9, 12e-9], [3e-9, 10e-9], 17e-9)


def test_detector_that_starts_with_down_set_pairs_one_edge_later():
    ref = [1e-9, 9e-9]
    feedback = [3e-9, 11e-9]
    assert not loop.detector_idle(ref, feedback, 17e-9, start=(False, True))
    assert not loop.detector_idle(ref, [0.2e-9] + feedback, 17e-9)
    assert loop.detector_idle(ref, feedback, 17e-9)
    # up set: the first reference edge is lost and the pairs still close
    assert loop.detector_idle(ref, feedback, 17e-9, start=(True, False))


def test_detector_rejects_edges_closer_than_its_reset():
    assert not loop.detector_idle([1e-9, 9e-9], [1.2e-9, 11e-9], 17e-9)


def test_divider_lag_rejects_scattered_edges():
    oscillator = oscillator_edges(16e-9)
    feedback = np.array([6.0e-9, 6.0e-9 + 16.5 * OSC_PERIOD, 6.0e-9 + 39 * OSC_PERIOD])
    with pytest.raises(ValueError):
        loop.divider_lag(oscillator, feedback)
    with pytest.raises(ValueError):
        loop.divider_lag(oscillator[:5], feedback)


# ----------------------------------------------------------------------------
# Preload from the aim run
# ----------------------------------------------------------------------------

def test_late_frequency_reads_the_end_of_a_chirp():
    early = 1 / 2.95e9 * np.arange(60)
    late = early[-1] + 1 / 2.97e9 * np.arange(1, 40)
    edges = np.concatenate((early, late))
    assert loop.late_frequency(edges, 8e-9) == pytest.approx(2.97e9, rel=1e-9)
    assert loop.late_frequency(edges, 40e-9) < 2.965e9


def test_late_frequency_rejects_few_or_garbled_edges():
    edges = 1 / 2.96e9 * np.arange(40)
    with pytest.raises(ValueError):
        loop.late_frequency(edges, 2e-9)
    with pytest.raises(ValueError):
        loop.late_frequency(edges[:10], 8e-9)
    with pytest.raises(ValueError):
        loop.late_frequency(edges[::-1], 8e-9)
    garbled = edges.copy()
    garbled[20] = np.nan
    with pytest.raises(ValueError):
        loop.late_frequency(garbled, 8e-9)


def test_late_mean_averages_the_last_window_only():
    time = np.linspace(0, 20e-9, 2001)
    ramp = 0.6 - 1e6 * time + 0.01 * np.sin(2 * np.pi * 3e9 * time)
    assert loop.late_mean(time, ramp, 8e-9) == pytest.approx(0.584, abs=2e-4)
    assert loop.late_mean(time, ramp, 20e-9) == pytest.approx(0.590, abs=2e-4)


def test_late_mean_rejects_garbled_input():
    time = np.linspace(0, 20e-9, 201)
    with pytest.raises(ValueError):
        loop.late_mean(time, np.ones(200), 8e-9)
    with pytest.raises(ValueError):
        loop.late_mean(time, np.ones(201), 30e-9)
    with pytest.raises(ValueError):
        loop.late_mean(time[::-1], np.ones(201), 8e-9)
    garbled = np.ones(201)
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        loop.late_mean(time, garbled, 8e-9)


@pytest.mark.parametrize("frequency, step", [(2.966e9, -0.02), (2.954e9, 0.02)])
@pytest.mark.parametrize("sign", [1, -1])
def test_preload_step_moves_toward_the_target(frequency, step, sign):
    assert loop.preload_step(frequency, 2.96e9, sign * 300e6) == pytest.approx(sign * step)


def test_preload_step_rejects_bad_gain():
    for gain in (0.0, np.nan, np.inf):
        with pytest.raises(ValueError):
            loop.preload_step(2.96e9, 2.96e9, gain)


# ----------------------------------------------------------------------------
# Correction sign
# ----------------------------------------------------------------------------

def correcting(offset, sign, cycles=10):
    """A loop that pulls an offset back by 6 % a cycle, with a modulator
    phase of +-0.3 ns on the PFD error and charge following that error.
    On a falling curve (sign -1) the crossed pump sinks for late feedback."""
    residual = offset * 0.94 ** np.arange(cycles)
    modulator = 0.3e-9 * np.sin(np.arange(cycles))
    error = residual + modulator
    charge = sign * PUMP * error
    return error, charge, residual


SIGNS = [1, -1]
OFFSETS = [0.6e-9, -0.6e-9]


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("offset", OFFSETS)
def test_correct_sign_counts_no_error(offset, sign):
    assert loop.correction_sign_errors(*correcting(offset, sign), gain_sign=sign) == 0


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("offset", OFFSETS)
def test_swapped_charge_counts_every_judged_cycle(offset, sign):
    error, charge, residual = correcting(offset, sign)
    judged = np.sum(np.abs(error) > loop.DEAD_BAND)
    assert judged > 5
    assert loop.correction_sign_errors(error, -charge, residual, gain_sign=sign) == judged


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("offset", OFFSETS)
def test_charge_judged_with_the_wrong_sign_counts_every_judged_cycle(offset, sign):
    # the charge of a correcting loop, read as if the gain had the other sign
    error, charge, residual = correcting(offset, sign)
    judged = np.sum(np.abs(error) > loop.DEAD_BAND)
    assert loop.correction_sign_errors(error, charge, residual, gain_sign=-sign) == judged


@pytest.mark.parametrize("sign", SIGNS)
@pytest.mark.parametrize("offset", OFFSETS)
def test_phase_moving_away_counts_one(offset, sign):
    error, charge, _ = correcting(offset, sign)
    growing = offset * 1.05 ** np.arange(len(error))
    assert loop.correction_sign_errors(error, charge, growing, gain_sign=sign) == 1


@pytest.mark.parametrize("sign", SIGNS)
def test_cycles_inside_the_dead_band_are_not_judged(sign):
    error, charge, residual = correcting(0.6e-9, sign)
    error[3] = 0.05e-9
    charge[3] = -sign * 1e-15
    assert loop.correction_sign_errors(error, charge, residual, gain_sign=sign) == 0


def test_correction_sign_rejects_garbled_input():
    error, charge, residual = correcting(0.6e-9, 1)
    with pytest.raises(ValueError):
        loop.correction_sign_errors(error[:-1], charge, residual, gain_sign=1)
    bad = charge.copy()
    bad[2] = np.nan
    with pytest.raises(ValueError):
        loop.correction_sign_errors(error, bad, residual, gain_sign=1)
    with pytest.raises(ValueError):
        loop.correction_sign_errors(error, charge, residual * 0.1, gain_sign=1)   # 60 ps start
    with pytest.raises(ValueError):
        loop.correction_sign_errors(error[:3], charge[:3], residual[:3], gain_sign=1)
    for sign in (0, 2, 0.5):
        with pytest.raises(ValueError):
            loop.correction_sign_errors(error, charge, residual, gain_sign=sign)
    with pytest.raises(TypeError):
        loop.correction_sign_errors(error, charge, residual)


def test_filter_charge_sums_each_capacitor():
    time = np.array([0.0, 1e-9, 2e-9])
    voltages = [np.array([0.5, 0.6, 0.7]), np.array([0.4, 0.4, 0.5]), np.array([0.3, 0.2, 0.2])]
    charge = loop.filter_charge(time, voltages, (100e-12, 2e-12, 1e-12), np.array([0.0, 2e-9]))
    assert charge[1] - charge[0] == pytest.approx(100e-12 * 0.2 + 2e-12 * 0.1 - 1e-12 * 0.1)
    with pytest.raises(ValueError):
        loop.filter_charge(time, voltages[:2], (100e-12, 2e-12, 1e-12), np.array([0.0]))


# ----------------------------------------------------------------------------
# Model response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", SIGNS)
def test_phase_step_matches_the_continuous_loop(sign):
    # 1.3 MHz crossover against a 125 MHz reference: the sampled pump is
    # within a few percent of the step of the continuous loop
    cycles = 300
    sampled = loop.phase_response(FILTER, PUMP, sign * GAIN, [0, 0, 0, 1e-9], cycles,
                                  sign=sign)
    time = np.arange(cycles) * loop.PERIOD
    continuous = 1e-9 * (1 - loopmodel.Loop(PUMP, GAIN, loop.N_MEAN, FILTER)
                         .step_response(time))
    assert np.max(np.abs(sampled - continuous)) < 0.04e-9
    assert np.min(sampled) < -0.1e-9          # the known overshoot of this loop


def test_falling_curve_mirrors_the_filter_voltages():
    # the crossed pump with a negative gain is the rising loop with every
    # voltage of the filter turned over
    state = [0.004, -0.002, 0.003, 0.4e-9]
    rising = loop.phase_response(FILTER, PUMP, GAIN, state, 60, sign=1)
    mirrored = [-state[0], -state[1], -state[2], state[3]]
    falling = loop.phase_response(FILTER, PUMP, -GAIN, mirrored, 60, sign=-1)
    assert falling == pytest.approx(rising, abs=1e-18)


def test_phase_response_takes_the_oscillator_sign_by_default():
    state = [0, 0, 0, 1e-9]
    assert loop.phase_response(FILTER, PUMP, osc.GAIN_SIGN * GAIN, state, 20) == pytest.approx(
        loop.phase_response(FILTER, PUMP, GAIN, state, 20, sign=1), abs=1e-18)
    with pytest.raises(ValueError):
        loop.phase_response(FILTER, PUMP, -osc.GAIN_SIGN * GAIN, state, 20)


@pytest.mark.parametrize("sign", SIGNS)
def test_phase_step_depends_on_gain(sign):
    slow = loop.phase_response(FILTER, PUMP, sign * GAIN / 2, [0, 0, 0, 1e-9], 40, sign=sign)
    fast = loop.phase_response(FILTER, PUMP, sign * GAIN, [0, 0, 0, 1e-9], 40, sign=sign)
    assert slow[10] > fast[10] + 0.1e-9


@pytest.mark.parametrize("sign", SIGNS)
def test_frequency_offset_moves_the_feedback(sign):
    # every capacitor 10 mV high and no phase error: no current flows in
    # the first cycle, so the feedback moves by K dv T / f on the reference,
    # early on a rising curve and late on a falling one
    residual = loop.phase_response(FILTER, PUMP, sign * GAIN, [0.01, 0.01, 0.01, 0.0], 3,
                                   sign=sign)
    assert residual[0] == 0
    assert residual[1] == pytest.approx(-sign * GAIN * 0.01 * loop.PERIOD / loop.TARGET,
                                        rel=1e-9)


def test_phase_response_rejects_bad_input():
    with pytest.raises(ValueError):
        loop.phase_response(FILTER, -PUMP, GAIN, [0, 0, 0, 1e-9], 10, sign=1)
    with pytest.raises(ValueError):
        loop.phase_response(FILTER, PUMP, GAIN, [0, 0, 1e-9], 10, sign=1)
    with pytest.raises(ValueError):
        loop.phase_response(FILTER, PUMP, GAIN, [0, 0, np.nan, 1e-9], 10, sign=1)
    with pytest.raises(ValueError):
        loop.phase_response(loopmodel.Filter(4.7e3, 156e-12, 0.0, 39e3, 0.7e-12),
                            PUMP, GAIN, [0, 0, 0, 1e-9], 10, sign=1)
    for gain, sign in ((GAIN, -1), (-GAIN, 1), (0.0, 1), (GAIN, 0)):
        with pytest.raises(ValueError):
            loop.phase_response(FILTER, PUMP, gain, [0, 0, 0, 1e-9], 10, sign=sign)


def test_step_error_is_rms_over_the_step():
    residual = 1e-9 * np.array([1.0, 0.5, 0.2, 0.0])
    model = residual + 1e-9 * np.array([0.0, 0.1, -0.1, 0.1])
    expected = 100 * np.sqrt(0.03 / 4)
    assert loop.step_error_pct(residual, model) == pytest.approx(expected)
    assert loop.step_error_pct(model, residual, start=1e-9) == pytest.approx(expected)
    assert loop.step_error_pct(residual, 2 * residual) == pytest.approx(
        100 * np.sqrt(np.mean(residual ** 2)) / 1e-9)


def test_step_error_rejects_garbled_input():
    residual = 1e-9 * np.array([1.0, 0.5, 0.2, 0.0])
    with pytest.raises(ValueError):
        loop.step_error_pct(residual, residual[:-1])
    with pytest.raises(ValueError):
        loop.step_error_pct(np.array([0.0, 1e-9]), np.array([0.0, 0.0]))
    with pytest.raises(ValueError):
        loop.step_error_pct(residual, np.array([1e-9, np.nan, 0.0, 0.0]))
