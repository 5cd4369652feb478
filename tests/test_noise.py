# ----------------------------------------------------------------------------
# test_noise.py  Noise budget readings on synthetic signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import loopmodel, noise
from dietapline.spice import SimulationError

BOLTZMANN = 1.380649e-23
KT = BOLTZMANN * 300.15
DESIGN = loopmodel.Filter(r1=4.72e3, c1=156.3e-12, c2=2.2e-12, r3=39.3e3, c3=0.9e-12)
LOOP = loopmodel.Loop(200e-6, 220e6, 23.68, DESIGN)


# ----------------------------------------------------------------------------
# Impulse sensitivity from kicks
# ----------------------------------------------------------------------------

PERIOD = 1 / 2.96e9


def kicked_record(sensitivity, charge=noise.KICK_CHARGE, drift=2e-4, pairs=24):
    """Tank voltage of a sine whose phase steps by sensitivity(x) x charge at
    each kick (minus for the negative kick), with a slow frequency drift.
    x is the phase of the sine at the kick, in cycles."""
    start = 10e-9
    spacing = (2 * noise.KICK_SPACING + 1 / pairs) * PERIOD
    partner = start + noise.KICK_SPACING * PERIOD
    positive, negative = noise.kick_times(start, spacing, partner, pairs)
    time = np.arange(0, start + pairs * spacing + 10 * PERIOD, PERIOD / 200)
    phase = 2 * np.pi * time / PERIOD * (1 + drift * time / 1e-6)
    kicks = sorted([(kick, 1) for kick in positive] + [(kick, -1) for kick in negative])
    for kick, sign in kicks:
        index = np.searchsorted(time, kick)
        at = (phase[index] / (2 * np.pi)) % 1.0
        phase[index:] += sign * sensitivity(at) * charge
    return time, np.sin(phase), start, spacing, partner


def cosine(x):
    return 1.4e12 * np.cos(2 * np.pi * x) + 5e10


def test_kicks_recover_a_known_sensitivity():
    time, tank, start, spacing, partner = kicked_record(cosine)
    isf = noise.sensitivity_from_kicks(time, tank, PERIOD, start, spacing, partner)
    assert isf.period == pytest.approx(PERIOD, rel=1e-3)
    grid = np.linspace(0, 1, 64, endpoint=False)
    # the tank's rising zero crossing is phase 0 of the record's sine
    assert np.max(np.abs(isf(grid) - cosine(grid))) < 0.03 * 1.4e12
    assert isf.coefficients[0] == pytest.approx(5e10, abs=2e10)


def test_kicks_scale_with_the_charge_given():
    time, tank, start, spacing, partner = kicked_record(cosine)
    isf = noise.sensitivity_from_kicks(time, tank, PERIOD, start, spacing, partner,
                                       charge=2 * noise.KICK_CHARGE)
    grid = np.linspace(0, 1, 64, endpoint=False)
    assert np.max(np.abs(isf(grid) - cosine(grid))) > 0.4 * 1.4e12


def test_kicks_read_the_sign_of_the_sensitivity():
    time, tank, start, spacing, partner = kicked_record(lambda x: -cosine(x))
    isf = noise.sensitivity_from_kicks(time, tank, PERIOD, start, spacing, partner)
    assert isf(0.0) == pytest.approx(-cosine(0.0), rel=0.03)


def test_kicks_reject_a_garbled_record():
    time, tank, start, spacing, partner = kicked_record(cosine)
    with pytest.raises(ValueError):
        noise.sensitivity_from_kicks(time[::-1], tank, PERIOD, start, spacing, partner)
    with pytest.raises(SimulationError):
        noise.sensitivity_from_kicks(time[: len(time) // 3], tank[: len(time) // 3],
                                     PERIOD, start, spacing, partner)


# ----------------------------------------------------------------------------
# Oscillator phase noise against Leeson's form
# ----------------------------------------------------------------------------

def test_resistor_noise_of_an_lc_tank_matches_leeson():
    # A parallel LC tank of R, C at amplitude A has h = cos(2 pi x) / (C A)
    # at one node. Its resistor's noise 4 k T / R, split as 2 k T / R on each
    # side, gives L(df) = k T / (R C^2 A^2 (2 pi df)^2), with S_phi = 2 L.
    resistance, capacitance, amplitude = 500.0, 1e-12, 0.4
    isf = noise.Sensitivity(PERIOD, 0.0, np.array([0.0, 1 / (capacitance * amplitude), 0.0]),
                            np.zeros(0), np.zeros(0), np.zeros(0))
    phase = np.arange(256) / 256
    cycle = {"pair_sid": np.full(256, 2 * KT / resistance), "pair_sfl": np.zeros(256),
             "feed_sid": np.zeros(256), "feed_sfl": np.zeros(256), "feed_gm": np.zeros(256)}
    lines = noise.oscillator_lines(isf, phase, cycle, 0.0, np.array([1e3, 1e9]),
                                   np.array([1e-18, 1e-18]))
    offset = 1e6
    leeson = KT / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offset) ** 2)
    assert lines["osc_pair"](offset) == pytest.approx(2 * leeson, rel=1e-6)
    assert lines["osc_tank"](offset) == 0.0


def test_differential_tank_noise_uses_both_sides():
    # h(x) - h(x + 1/2) of a cosine is twice the cosine
    isf = noise.Sensitivity(PERIOD, 0.0, np.array([0.0, 1e12, 0.0]),
                            np.zeros(0), np.zeros(0), np.zeros(0))
    phase = np.arange(256) / 256
    zero = np.zeros(256)
    cycle = {"pair_sid": zero, "pair_sfl": zero, "feed_sid": zero, "feed_sfl": zero,
             "feed_gm": zero}
    lines = noise.oscillator_lines(isf, phase, cycle, 1e-23, np.array([1e3, 1e9]),
                                   np.array([1e-18, 1e-18]))
    expected = 4 * 0.5 * 1e24 * 1e-23 / (2 * np.pi * 1e6) ** 2
    assert lines["osc_tank"](1e6) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Edge timing, delays and netlist ports
# ----------------------------------------------------------------------------

def test_edge_timing_of_white_node_noise():
    frequency = np.logspace(3, 10, 71)
    psd = np.full(71, 1e-16)
    slew = 1e10
    timing = noise.edge_timing_psd(frequency, psd, slew, rate=125e6)
    folded = 1e-16 * (1e10 - 62.5e6) / slew ** 2 * 2 / 125e6
    assert timing[0] == pytest.approx(1e-16 / slew ** 2 + folded, rel=1e-6)
    with pytest.raises(SimulationError):
        noise.edge_timing_psd(frequency, psd, 0.0)
    with pytest.raises(SimulationError):
        noise.edge_timing_psd(frequency[:30], psd[:30], slew)


def test_edge_shifts_unwrap_a_whole_period():
    period = 1 / 2.96e9
    reference = np.array([6e-9, 14e-9])
    later = reference + 5e-12
    slipped = reference - 3e-12 + period
    shifts = noise.shifted_edges(reference, [later, reference, slipped], period)
    assert shifts == pytest.approx([5e-12, 0.0, -3e-12], abs=1e-16)
    with pytest.raises(SimulationError):
        noise.shifted_edges(reference[:1], [reference[:1]])


def test_subcircuit_ports_are_read_and_every_port_needs_a_net(tmp_path):
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a b\n+ c vdd w=1\nr1 a b 1k\n.ends cell\n")
    assert noise.subckt_ports(netlist, "cell") == ["a", "b", "c", "vdd"]
    line = noise.instance("x1", "cell", netlist, {"a": "n1", "b": "n2", "c": "n3", "vdd": "v"})
    assert line == "x1 n1 n2 n3 v cell"
    with pytest.raises(SimulationError):
        noise.instance("x1", "cell", netlist, {"a": "n1", "b": "n2", "c": "n3"})
    with pytest.raises(SimulationError):
        noise.subckt_ports(netlist, "other")


# ----------------------------------------------------------------------------
# Modulator noise, pump charge and spurs
# ----------------------------------------------------------------------------

def test_cycle_run_agrees_with_the_closed_form_mash_noise():
    from scipy.signal import welch

    phase = noise.cycle_run(LOOP, 0.0, 0.15, 0.43e-9, 1 << 16, linear=True).phase
    frequency, psd = welch(phase, fs=125e6, nperseg=8192)
    band = (frequency > 2e5) & (frequency < 2e7)
    ratio = psd[band] / noise.mash_phase_psd(frequency[band], LOOP)
    assert np.median(ratio) == pytest.approx(1.0, abs=0.25)
    assert np.all(ratio > 0.3) and np.all(ratio < 3)


def test_offset_keeps_the_pump_on_one_side():
    late = noise.cycle_run(LOOP, 0.02, 0.15, 0.43e-9, 1 << 14).late
    assert np.all(late > 0)
    spur = noise.frac_spur_dbc(LOOP, 0.02, 0.15, 0.43e-9, cycles=1 << 14)
    assert spur.sign_changes == 0
    assert spur.dbc < -60
    with pytest.raises(ValueError):
        noise.frac_spur_dbc(LOOP, 0.02, 0.15, 0.43e-9, cycles=1 << 14, low=20e3)


def test_mismatch_folds_noise_without_the_offset():
    grid = np.logspace(4, np.log10(3e7), 61)
    held = noise.folding_psd(LOOP, 0.10, 0.15, 0.43e-9, grid, cycles=1 << 15)
    folded = noise.folding_psd(LOOP, 0.10, 0.0, 0.43e-9, grid, cycles=1 << 15)
    low = grid < 1e6
    assert np.mean(folded[low]) > 100 * np.mean(held[low])
    assert noise.frac_spur_dbc(LOOP, 0.10, 0.0, 0.43e-9, cycles=1 << 15).sign_changes > 1000


# ----------------------------------------------------------------------------
# Supply-induced jitter
# ----------------------------------------------------------------------------

def test_supply_jitter_out_of_band_is_pushing_over_frequency():
    # a loop of negligible gain passes the oscillator's phase unchanged:
    # 2 K A / f of phase, 1.61 ps p-p for 15 MHz/V, 10 mV and 10 MHz
    weak = loopmodel.Loop(1e-12, 220e6, 23.68, DESIGN)
    dj = noise.supply_dj(weak, 15e6, 0.0, 2.96e9, [10e6])
    assert dj.at(10e6) == pytest.approx(2 * 15e6 * 10e-3 / 10e6 / (2 * np.pi * 2.96e9) * 1e12,
                                        rel=1e-3)
    assert noise.supply_dj(weak, -15e6, 0.0, 2.96e9, [10e6]).at(10e6) == pytest.approx(
        dj.at(10e6))


def test_supply_jitter_in_band_follows_the_delay():
    dj = noise.supply_dj(LOOP, 0.0, 0.5e-9, 2.96e9, [1e4, 1e8])
    assert dj.delay_ps[0] == pytest.approx(2 * 0.5e-9 * 10e-3 * 1e12, rel=1e-3)
    assert dj.delay_ps[1] < 0.01 * dj.delay_ps[0]
    with pytest.raises(ValueError):
        noise.supply_dj(LOOP, 15e6, 0.0, -1.0)
