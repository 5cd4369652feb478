# ----------------------------------------------------------------------------
# test_loopmodel.py  Crossover, margin and trim choice on known loops
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import loopmodel

FREQUENCY = np.logspace(3, 9, 4001)


def series_rc(resistance, capacitance):
    return resistance + 1 / (2j * np.pi * FREQUENCY * capacitance)


def test_integrator_crosses_where_its_gain_is_one():
    # Z = R alone: |G| = I R K / (2 pi f N) is one at f = I R K / (2 pi N),
    # 1.48 MHz here, with a margin of 90 deg
    impedance = np.full(FREQUENCY.shape, 5e3, dtype=complex)
    gain = loopmodel.open_loop(FREQUENCY, impedance, 200e-6, 220e6, 23.68)
    unity, margin = loopmodel.crossover(FREQUENCY, gain)
    assert unity == pytest.approx(1.4786e6, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.05)


def test_zero_below_crossover_gives_known_margin():
    # zero at a tenth of the crossover: margin = 90 - 90 + atan(10) deg
    resistance = 4.7e3
    unity = 200e-6 * resistance * 220e6 / (2 * np.pi * 23.68)
    capacitance = 10 / (2 * np.pi * unity * resistance)
    gain = loopmodel.open_loop(FREQUENCY, series_rc(resistance, capacitance),
                               200e-6, 220e6, 23.68)
    found, margin = loopmodel.crossover(FREQUENCY, gain)
    assert margin == pytest.approx(np.degrees(np.arctan(10)), abs=0.2)
    assert found == pytest.approx(unity * np.sqrt(1.01), rel=2e-3)


def test_double_gain_moves_crossover_up():
    impedance = np.full(FREQUENCY.shape, 5e3, dtype=complex)
    one = loopmodel.crossover(FREQUENCY, loopmodel.open_loop(
        FREQUENCY, impedance, 200e-6, 220e6, 23.68))[0]
    two = loopmodel.crossover(FREQUENCY, loopmodel.open_loop(
        FREQUENCY, impedance, 400e-6, 220e6, 23.68))[0]
    assert two / one == pytest.approx(2.0, rel=1e-3)


def test_no_crossing_fails():
    impedance = np.full(FREQUENCY.shape, 1e-3, dtype=complex)
    gain = loopmodel.open_loop(FREQUENCY, impedance, 1e-9, 1.0, 23.68)
    with pytest.raises(ValueError):
        loopmodel.crossover(FREQUENCY, gain)


def test_garbled_sweep_fails():
    impedance = np.full(FREQUENCY.shape, 5e3, dtype=complex)
    with pytest.raises(ValueError):
        loopmodel.open_loop(FREQUENCY[::-1], impedance, 200e-6, 220e6, 23.68)
    with pytest.raises(ValueError):
        loopmodel.open_loop(FREQUENCY, impedance[:-1], 200e-6, 220e6, 23.68)


@pytest.mark.parametrize("currents", [
    [100e-6, 150e-6, 200e-6, 300e-6],
    [300e-6, 200e-6, 150e-6, 100e-6],
])
def test_trim_picks_the_nearest_product_in_either_order(currents):
    code = loopmodel.trim_code(220e6, currents, 220e6 * 200e-6)
    assert currents[code] == 200e-6
    code = loopmodel.trim_code(440e6, currents, 220e6 * 200e-6)
    assert currents[code] == 100e-6


# ----------------------------------------------------------------------------
# Loop class
# ----------------------------------------------------------------------------

DESIGN = loopmodel.Filter(r1=4.72e3, c1=156.3e-12, c2=2.2e-12, r3=39.3e3, c3=0.9e-12)


def nodal(values, frequency, source):
    """vtune of the filter solved node by node: a unit current into vctrl,
    or a unit voltage in series with R1 or R3."""
    s = 2j * np.pi * frequency
    g1, g3 = 1 / values.r1, 1 / values.r3
    # nodes: vctrl, C1 top, vtune
    matrix = np.array([[g1 + g3 + s * values.c2, -g1, -g3],
                       [-g1, g1 + s * values.c1, 0],
                       [-g3, 0, g3 + s * values.c3]])
    drive = {"pump": [1, 0, 0], "R1": [g1, -g1, 0], "R3": [g3, 0, -g3]}[source]
    return np.linalg.solve(matrix, np.array(drive, dtype=complex))[2]


@pytest.mark.parametrize("frequency", [1e4, 3e5, 1.3e6, 4.5e6, 3e7])
def test_filter_matches_nodal_solution(frequency):
    assert DESIGN.impedance(frequency) == pytest.approx(nodal(DESIGN, frequency, "pump"),
                                                        rel=1e-9)
    gains = DESIGN.resistor_gains(frequency)
    for name in ("R1", "R3"):
        assert abs(gains[name]) == pytest.approx(abs(nodal(DESIGN, frequency, name)),
                                                 rel=1e-9)


def test_transfers_add_up_and_hold_their_limits():
    loop = loopmodel.Loop(200e-6, 220e6, 23.68, DESIGN)
    frequency = np.logspace(3, 8, 51)
    total = loop.reference_transfer(frequency) / 23.68 + loop.oscillator_transfer(frequency)
    assert np.allclose(total, 1.0, rtol=1e-12)
    # in band the pump current maps 2 pi N / Icp onto the output; far out of
    # band the oscillator passes unchanged
    assert abs(loop.pump_transfer(1e3)) == pytest.approx(2 * np.pi * 23.68 / 200e-6, rel=1e-3)
    assert abs(loop.oscillator_transfer(1e8)) == pytest.approx(1.0, rel=1e-3)
    assert abs(loop.oscillator_transfer(1e4)) < 1e-3


def test_margin_agrees_with_the_function_form():
    loop = loopmodel.Loop(200e-6, 220e6, 23.68, DESIGN)
    gain = loopmodel.open_loop(FREQUENCY, DESIGN.impedance(FREQUENCY), 200e-6, 220e6, 23.68)
    expected = loopmodel.crossover(FREQUENCY, gain)
    found = loop.margin()
    assert found[0] == pytest.approx(expected[0], rel=1e-3)
    assert found[1] == pytest.approx(expected[1], abs=0.05)


def test_step_response_of_second_order_loop_matches_closed_form():
    # R1 and C1 alone: G = K (1 + s t1) / s^2, K = Icp Kvco / (N C1), so
    # wn^2 = K, 2 zeta wn = K t1, and the phase error after a unit step is
    # exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    values = loopmodel.Filter(r1=2e3, c1=200e-12, c2=0, r3=0, c3=0)
    loop = loopmodel.Loop(200e-6, 220e6, 23.68, values)
    k = 200e-6 * 220e6 / (23.68 * 200e-12)
    natural = np.sqrt(k)
    zeta = k * 2e3 * 200e-12 / (2 * natural)
    assert zeta < 1
    damped = natural * np.sqrt(1 - zeta ** 2)
    time = np.linspace(0, 4e-6, 2001)
    error = np.exp(-zeta * natural * time) * (np.cos(damped * time)
                                              - zeta / np.sqrt(1 - zeta ** 2)
                                              * np.sin(damped * time))
    assert np.max(np.abs(1 - loop.step_response(time) - error)) < 1e-4


def test_step_response_rejects_garbled_time():
    loop = loopmodel.Loop(200e-6, 220e6, 23.68, DESIGN)
    with pytest.raises(ValueError):
        loop.step_response([1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        loop.step_response([0, 2e-9, 1e-9])


def test_fit_recovers_filter_from_its_table():
    frequency = np.logspace(4, np.log10(3e8), 161)
    # R3 over R1 is held from the guess, as both are rppd of one corner
    guess = loopmodel.Filter(r1=4e3, c1=120e-12, c2=3e-12, r3=4e3 * 39.3 / 4.72, c3=0.6e-12)
    fitted = loopmodel.fit_filter(frequency, DESIGN.impedance(frequency), guess)
    for name in ("r1", "c1", "c2", "r3", "c3"):
        assert getattr(fitted, name) == pytest.approx(getattr(DESIGN, name), rel=1e-3)


def test_fit_rejects_a_table_no_filter_matches():
    frequency = np.logspace(4, np.log10(3e8), 161)
    table = DESIGN.impedance(frequency) * (1 + 0.5 * (np.arange(161) % 2))
    with pytest.raises(ValueError):
        loopmodel.fit_filter(frequency, table, DESIGN)
    with pytest.raises(ValueError):
        loopmodel.fit_filter(frequency, DESIGN.impedance(frequency)[:-1], DESIGN)


def test_resistor_noise_is_thermal_and_falls_in_band():
    loop = loopmodel.Loop(200e-6, 220e6, 23.68, DESIGN)
    hot = loop.resistor_psd(np.array([1e6]), 105)["R1"][0]
    cold = loop.resistor_psd(np.array([1e6]), -40)["R1"][0]
    assert hot / cold == pytest.approx(378.15 / 233.15, rel=1e-9)
    # R1 noise is held off at low offsets by C1 and by the loop
    psd = loop.resistor_psd(np.array([1e4, 1e6]), 27)["R1"]
    assert psd[0] < psd[1] / 100
