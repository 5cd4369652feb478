# ----------------------------------------------------------------------------
# test_model.py  Model bench readings on synthetic signals
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from dietapline import logicmodel, loopmodel
from dietapline.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model)


# ----------------------------------------------------------------------------
# Tuning curve from the staircase
# ----------------------------------------------------------------------------

GATE_BIAS = 1.0


def band(bias):
    """A known curve: 3.0 GHz at 0.5 V of gate bias, 250 MHz/V, bending."""
    return 3.0e9 - 250e6 * (bias - 0.5) - 100e6 * (bias - 0.5) ** 2


def readings(lag):
    controls = np.array(model.STAIR_LEVELS)
    bias = GATE_BIAS - controls + lag
    return bias, band(bias)


def test_settled_curve_removes_gate_lag():
    # the gates lag 30 mV behind the control: read raw, the curve would sit
    # 7.5 MHz low, mapped back it must land on the settled values
    bias, frequency = readings(0.03)
    controls = np.array(model.STEPS)
    found = model.settled_curve(bias, frequency, GATE_BIAS, controls)
    assert found == pytest.approx(band(GATE_BIAS - controls), abs=0.2e6)


def test_curve_gain_is_local_slope():
    bias, frequency = readings(0.0)
    curve = model.Curve(bias, frequency, GATE_BIAS)
    # dF/dv = 250 MHz/V + 200 MHz/V^2 (0.5 - v)
    assert curve.gain(0.40) == pytest.approx(270e6, rel=0.01)
    assert curve.gain(0.70) == pytest.approx(210e6, rel=0.01)
    assert curve.control_for(float(curve(0.6))) == pytest.approx(0.6, abs=1e-3)


def falling_band(bias):
    """A PMOS-like curve: the frequency rises with the gate-to-control
    bias, so it falls with the control voltage."""
    return 3.0e9 + 250e6 * (bias - 0.5) - 100e6 * (bias - 0.5) ** 2


def falling_curve():
    controls = np.array(model.STAIR_LEVELS)
    bias = GATE_BIAS - controls
    return model.Curve(bias, falling_band(bias), GATE_BIAS)


def test_settled_curve_on_a_falling_band():
    controls = np.array(model.STEPS)
    curve = falling_curve()
    assert curve(controls) == pytest.approx(falling_band(GATE_BIAS - controls), abs=0.2e6)
    # dF/dv = -250 MHz/V + 200 MHz/V^2 (0.5 - v)
    assert curve.gain(0.40) == pytest.approx(-230e6, rel=0.01)
    assert curve.gain(0.70) == pytest.approx(-290e6, rel=0.01)
    for control in (0.42, 0.6, 0.74):
        assert curve.control_for(float(curve(control))) == pytest.approx(control, abs=1e-3)
    with pytest.raises(ValueError):
        curve.control_for(float(curve(0.20)))


@pytest.mark.parametrize("sign", [1, -1])
def test_presets_read_the_band_ends_in_frequency_order(sign, monkeypatch):
    monkeypatch.setattr(model.osc, "GAIN_SIGN", sign)
    if sign > 0:
        bias, frequency = readings(0.0)
        curve = model.Curve(bias, frequency, GATE_BIAS)
    else:
        curve = falling_curve()
    presets = {"low": 0.40, "mid": 0.575, "high": 0.75}
    low, mid, high = curve.at_presets(presets)
    assert low < mid < high
    assert mid == pytest.approx(float(curve(0.575)))
    assert sorted((low, high)) == pytest.approx(sorted(curve([0.40, 0.75])))


@pytest.mark.parametrize("sign", [1, -1])
def test_beyond_target_lies_past_a_band_end(sign):
    # one band near 2.96 GHz: the channel 1 MHz past the frequency end
    # nearer 2.96 GHz, whichever end of the control range holds it
    curves = {6: falling_curve() if sign < 0 else model.Curve(*readings(0.0), GATE_BIAS)}
    presets = {"low": 0.40, "mid": 0.575, "high": 0.75}
    ends = [float(value) for value in curves[6]([model.osc.CONTROL_LOW,
                                                  model.osc.CONTROL_HIGH])]
    bottom, top = sorted(ends)
    nearer = min((top + 1e6, bottom - 1e6), key=lambda target: abs(target - model.CENTRE))
    assert model.beyond_target(curves, presets) == pytest.approx(nearer)


def test_settled_curve_refuses_control_beyond_readings():
    bias, frequency = readings(0.0)
    with pytest.raises(ValueError):
        model.settled_curve(bias, frequency, GATE_BIAS, [1.2])


def test_settled_curve_refuses_garbled_readings():
    bias, frequency = readings(0.0)
    bad = frequency.copy()
    bad[3] = np.nan
    with pytest.raises(ValueError):
        model.settled_curve(bias, bad, GATE_BIAS, [0.5])
    kinked = frequency.copy()
    kinked[[4, 6]] = kinked[[6, 4]]
    with pytest.raises(ValueError):
        model.settled_curve(bias, kinked, GATE_BIAS, [0.5])
    with pytest.raises(ValueError):
        model.settled_curve(bias[:3], frequency[:3], GATE_BIAS, [0.5])


def write_staircase(path, frequencies, gates, step=5e-12):
    """A wrdata file of a tank whose frequency steps with the levels."""
    ends = model.STAIR_START + model.STAIR_DWELL * np.arange(len(model.STAIR_LEVELS))
    stop = ends[-1]
    time = np.arange(0, stop + step / 2, step)
    level = np.searchsorted(ends, time, side="left").clip(0, len(ends) - 1)
    phase = np.cumsum(np.asarray(frequencies)[level]) * step
    tank = 0.6 * np.sin(2 * np.pi * phase)
    gate = np.asarray(gates)[level]
    columns = [time, tank, time, gate, time, gate, time, np.full_like(time, GATE_BIAS)]
    np.savetxt(path, np.column_stack(columns))


def test_read_staircase_returns_each_level(tmp_path):
    levels = np.array(model.STAIR_LEVELS)
    frequencies = 2.9e9 + 100e6 * levels
    gates = GATE_BIAS + 0.02 * levels
    write_staircase(tmp_path / "s.stair", frequencies, gates)
    bias, frequency, gate_bias, amplitude = model.read_staircase(tmp_path / "s.stair")
    assert frequency == pytest.approx(frequencies, rel=2e-4)
    assert bias == pytest.approx(gates - levels, abs=1e-6)
    assert gate_bias == GATE_BIAS
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_read_staircase_refuses_short_run(tmp_path):
    levels = np.array(model.STAIR_LEVELS)
    write_staircase(tmp_path / "s.stair", 2.9e9 + 0 * levels, GATE_BIAS + 0 * levels)
    data = np.loadtxt(tmp_path / "s.stair")
    np.savetxt(tmp_path / "s.stair", data[: len(data) // 2])
    with pytest.raises(SimulationError):
        model.read_staircase(tmp_path / "s.stair")


# ----------------------------------------------------------------------------
# Preset settling
# ----------------------------------------------------------------------------

def exponential_phases(taus, steps, phase=4e-6):
    time = np.linspace(0, phase * len(taus), 40001)
    value = np.zeros_like(time)
    level = 0.0
    for index, (tau, step) in enumerate(zip(taus, steps)):
        start = index * phase
        inside = time >= start
        value[inside] = level + step * (1 - np.exp(-(time[inside] - start) / tau))
        level += step
    return time, value, [index * phase for index in range(len(taus))], phase * len(taus)


@pytest.mark.parametrize("taus", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_settle_times_known_exponentials(taus):
    steps = (0.5, -0.3)
    time, value, starts, stop = exponential_phases(taus, steps)
    phases = model.settle_times(time, value, starts, stop, 1e-3)
    for (final, settle, step), tau, size in zip(phases, taus, steps):
        assert settle == pytest.approx(tau * np.log(abs(size) / 1e-3), rel=0.01)
        assert step == pytest.approx(size, rel=1e-3)
    slowest = max(phases, key=lambda phase: phase[1])
    assert slowest[1] == pytest.approx(0.4e-6 * np.log(abs(steps[taus.index(0.4e-6)]) / 1e-3),
                                       rel=0.01)


def test_settle_times_refuses_unsettled_phase():
    time, value, starts, stop = exponential_phases((3e-6,), (0.5,))
    with pytest.raises(ValueError):
        model.settle_times(time, value, starts, stop, 1e-3)


def test_settle_times_refuses_garbled_samples():
    time, value, starts, stop = exponential_phases((0.2e-6,), (0.5,))
    value[100] = np.nan
    with pytest.raises(ValueError):
        model.settle_times(time, value, starts, stop, 1e-3)


# ----------------------------------------------------------------------------
# Divider stages
# ----------------------------------------------------------------------------

def test_stage_delays_known_chain():
    period = 338e-12
    source = np.arange(0, 20e-9, period / 2)
    first = source[::2] + 80e-12
    second = first[::2] + 150e-12
    delays = model.stage_delays([source, first, second], settle=2e-9)
    assert delays == pytest.approx([80e-12, 150e-12], rel=1e-6)


def test_stage_delays_refuses_missing_edges():
    with pytest.raises(ValueError):
        model.stage_delays([np.array([1e-9, 2e-9]), np.array([])], settle=0.0)


# ----------------------------------------------------------------------------
# Trim picks
# ----------------------------------------------------------------------------

def test_count_readings():
    assert model.count_readings(100 * model.COUNT_HZ) == [100]
    assert model.count_readings(100.4 * model.COUNT_HZ) == [100, 101]


def band_at_presets(gain):
    low, mid, high = logicmodel.PRESETS
    return (2.96e9 - gain * (mid - low), 2.96e9, 2.96e9 + gain * (high - mid))


def test_trim_picks_follow_gain():
    low = model.trim_picks(*band_at_presets(150e6), 2.99e9)
    high = model.trim_picks(*band_at_presets(300e6), 2.99e9)
    # twice the gain takes the pump down by about eight 9 % steps
    assert max(high) < min(low)
    assert 6 <= np.median(low) - np.median(high) <= 10


def test_trim_picks_widen_with_count_error():
    # counts on exact integers have no second reading; between integers
    # every combination of floor and ceiling is tried
    exact = [model.COUNT_HZ * n for n in (2900, 2960, 3030)]
    between = [value + 0.5 * model.COUNT_HZ for value in exact]
    assert len(model.trim_picks(*exact, 3.0e9)) == 1
    assert len(model.trim_picks(*between, 3.0e9)) >= len(model.trim_picks(*exact, 3.0e9))


# ----------------------------------------------------------------------------
# Loop with the tuning transfer
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 9, 4001)


def test_tuning_transfer_lag_comes_off_margin():
    impedance = np.full(FREQUENCY.shape, 5e3, dtype=complex)
    flat = model.loop_figures(FREQUENCY, impedance, np.ones_like(impedance),
                              200e-6, 220e6, 23.68)
    lag = np.exp(-1j * np.radians(4.0)) * np.ones_like(impedance)
    lagging = model.loop_figures(FREQUENCY, impedance, lag, 200e-6, 220e6, 23.68)
    halved = model.loop_figures(FREQUENCY, impedance, 0.5 * np.ones_like(impedance),
                                200e-6, 220e6, 23.68)
    assert flat == pytest.approx(loopmodel.crossover(
        FREQUENCY, loopmodel.open_loop(FREQUENCY, impedance, 200e-6, 220e6, 23.68)))
    assert lagging[1] == pytest.approx(flat[1] - 4.0, abs=0.01)
    assert halved[0] == pytest.approx(flat[0] / 2, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    rows = [{"bandwidth": 1.2e6, "margin": 55.0, "code": 1},
            {"bandwidth": 1.9e6, "margin": 51.0, "code": 2},
            {"bandwidth": 1.0e6, "margin": 60.0, "code": 3}][::order]
    lowest, highest, weakest = model.extremes(rows)
    assert (lowest["code"], highest["code"], weakest["code"]) == (3, 2, 2)


def test_extremes_refuses_empty():
    with pytest.raises(ValueError):
        model.extremes([])


@pytest.mark.parametrize("taus", [(0.3e-6, 0.5e-6), (0.5e-6, 0.3e-6)])
def test_preset_fit_matches_error_at_wait(taus):
    phase = model.PRESET_PHASE
    time = np.linspace(0, 0.2e-6 + 2 * phase, 200001)
    value = np.zeros_like(time)
    steps, level = (0.5, -0.25), 0.0
    for index, (tau, step) in enumerate(zip(taus, steps)):
        start = 0.2e-6 + index * phase
        inside = time >= start
        value[inside] = level + step * (1 - np.exp(-(time[inside] - start) / tau))
        level += step
    starts = [0.2e-6 + index * phase for index in range(2)]
    phases = model.settle_times(time, value, starts, starts[-1] + phase, 1e-3)
    tau, error = model.preset_fit(time, value, phases, wait=2e-6)
    assert tau == pytest.approx(0.5e-6, rel=0.01)
    worst = max(abs(step) * np.exp(-2e-6 / t) for t, step in zip(taus, steps))
    assert error == pytest.approx(worst, rel=0.02)
