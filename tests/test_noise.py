# ----------------------------------------------------------------------------
# test_noise.py  Noise budget readings on synthetic signals
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import loopmodel, noise
from dietapline import oscillator as osc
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
    lines = noise.oscillator_lines(isf, phase, cycle, 0.0)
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
    lines = noise.oscillator_lines(isf, phase, cycle, 1e-23)
    expected = 4 * 0.5 * 1e24 * 1e-23 / (2 * np.pi * 1e6) ** 2
    assert lines["osc_tank"](1e6) == pytest.approx(expected, rel=1e-9)


def test_kicks_imply_a_feed_gate_sensitivity_of_the_right_sign():
    # h = 1e12 rad/C at every phase and gm = 5 mS on each feed: a gate rise
    # of 1 V takes 5 mA from each drain, -2 x 5e-3 x 1e12 rad/s in all
    isf = noise.Sensitivity(PERIOD, 0.0, np.array([1e12]), np.zeros(0), np.zeros(0),
                            np.zeros(0))
    phase = np.arange(256) / 256
    cycle = {"feed_gm": np.full(256, 5e-3)}
    assert noise.kick_sensitivity(isf, phase, cycle) == pytest.approx(
        -2 * 5e-3 * 1e12 / (2 * np.pi), rel=1e-12)


# ----------------------------------------------------------------------------
# Bias nodes: sensitivity reader and lines
# ----------------------------------------------------------------------------

CARRIER = 2.96e9


def bias_record(nodes, duration=0.4e-6, samples_per_cycle=50):
    """A unit tank sine whose frequency moves by K v(t) for every node, with
    v(t) = size sin(2 pi f t + lead) for each of its (f, size, lead) tones.
    nodes maps a name to (K in Hz/V, complex allowed, and its tones).
    Returns the time, the tank and each node's voltage."""
    time = np.arange(0.0, duration, 1.0 / (CARRIER * samples_per_cycle))
    phase = CARRIER * time
    records = {}
    for name, (gain, tones) in nodes.items():
        records[name] = np.zeros_like(time)
        for tone, size, lead in tones:
            records[name] += size * np.sin(2 * np.pi * tone * time + lead)
            # the deviation |K| size sin(2 pi f t + lead + arg K), integrated
            angle = lead + np.angle(gain)
            phase += abs(gain) * size / (2 * np.pi * tone) * (
                np.cos(angle) - np.cos(2 * np.pi * tone * time + angle))
    return time, np.sin(2 * np.pi * phase + 0.3), records


@pytest.mark.parametrize("gain", [300e6 * np.exp(-0.9j), -200e6, 45e6 * np.exp(2.0j)])
def test_sensitivity_reader_returns_k_with_sign_and_phase(gain):
    time, tank, records = bias_record({"feed_gate": (gain, [(5e6, 1.5e-3, 0.7)])})
    readings, swings, _ = noise.tone_sensitivities(time, tank, records,
                                                   {"feed_gate": (5e6,)})
    reading = readings["feed_gate"][5e6]
    assert abs(reading.swing) == pytest.approx(1.5e-3, rel=1e-3)
    assert np.angle(reading.swing) == pytest.approx(0.7, abs=1e-3)
    assert abs(reading.sensitivity) == pytest.approx(abs(gain), rel=0.01)
    assert np.angle(reading.sensitivity / gain) == pytest.approx(0.0, abs=0.02)


@pytest.mark.parametrize("reverse", [False, True])
def test_sensitivity_reader_takes_two_nodes_in_either_order(reverse):
    nodes = {"feed_gate": (350e6, [(5e6, 1e-3, 0.0), (12.5e6, 1e-3, 1.0)]),
             "varactor_bias": (-200e6 * np.exp(-0.5j), [(2.5e6, 2e-3, 0.3), (15e6, 2e-3, 0.0)])}
    time, tank, records = bias_record(nodes)
    tones = {name: tuple(tone for tone, _, _ in spec[1]) for name, spec in nodes.items()}
    if reverse:
        tones = {name: own[::-1] for name, own in reversed(list(tones.items()))}
    readings, _, quiet = noise.tone_sensitivities(time, tank, records, tones, quiet=(30e6,))
    for name, (gain, spec) in nodes.items():
        for tone, _, _ in spec:
            assert readings[name][tone].sensitivity == pytest.approx(gain, rel=0.01)
    assert abs(quiet[30e6]) < 0.01 * 350e6 * 1e-3


def test_sensitivity_reader_rejects_garbled_input():
    nodes = {"feed_gate": (350e6, [(5e6, 1e-3, 0.0)])}
    time, tank, records = bias_record(nodes)
    tones = {"feed_gate": (5e6,)}
    broken = tank.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        noise.tone_sensitivities(time, broken, records, tones)
    # a tone that the node does not carry
    with pytest.raises(ValueError, match="does not move"):
        noise.tone_sensitivities(time, tank, records, {"feed_gate": (5e6, 17.5e6)})
    # a node record that does not move
    with pytest.raises(ValueError, match="does not move"):
        noise.tone_sensitivities(time, tank, {"feed_gate": np.full_like(time, 0.61)}, tones)
    with pytest.raises(ValueError):
        noise.tone_sensitivities(time, tank, {}, tones)
    with pytest.raises(ValueError):
        noise.tone_sensitivities(time, tank, records, {"feed_gate": (5e6,), "mirror": (5e6,)})
    with pytest.raises(ValueError):
        noise.offset_sensitivity((2.96e9, 0.61), (2.9607e9, 0.61 + 1e-5))
    with pytest.raises(ValueError):
        noise.offset_sensitivity((2.96e9, 0.61), (np.nan, 0.612))


def test_offset_sensitivity_keeps_its_sign():
    assert noise.offset_sensitivity((2.96e9, 0.70), (2.96e9 - 0.4e6, 0.702)) == pytest.approx(
        -200e6)


def test_bias_line_against_a_hand_computed_value():
    # 1e-14 V^2/Hz through 100 MHz/V: 1e-14 x 1e16 / (1e6)^2 = 1e-10 rad^2/Hz
    frequency = np.logspace(3, 8, 51)
    density = np.full(51, 1e-14)
    line = noise.bias_line(frequency, density, 100e6, {10e6: 100e6 * np.exp(-1j)})
    assert line(1e6) == pytest.approx(1e-10, rel=1e-9)

    # |K| halfway in log frequency between DC at 1 kHz and the tone at 1 MHz,
    # and held at the tone's value above it
    line = noise.bias_line(frequency, density, -100e6, {1e6: 400e6 * np.exp(1j)})
    middle = np.sqrt(1e3 * 1e6)
    assert line(middle) == pytest.approx(1e-14 * 250e6 ** 2 / middle ** 2, rel=1e-9)
    assert line(10e6) == pytest.approx(1e-14 * 400e6 ** 2 / 10e6 ** 2, rel=1e-9)
    assert line(500.0) == pytest.approx(1e-14 * 100e6 ** 2 / 500.0 ** 2, rel=1e-9)


def test_bias_line_rejects_garbled_input():
    frequency = np.logspace(3, 8, 51)
    density = np.full(51, 1e-14)
    with pytest.raises(ValueError):
        noise.bias_line(frequency, density, np.nan, {1e6: 1e8})
    with pytest.raises(ValueError):
        noise.bias_line(frequency, density, 1e8, {})
    with pytest.raises(ValueError):
        noise.bias_line(frequency, density, 1e8, {1e6: np.nan})
    with pytest.raises(ValueError):
        noise.bias_line(frequency, np.where(frequency > 1e6, 0.0, density), 1e8, {1e6: 1e8})


def test_ripple_reaches_the_supply_and_the_lines_that_are_on():
    from dietapline import oscillator as osc

    circuit = noise.with_ripple(osc.circuit(3, 0.55))
    rippled = [line.split()[0] for line in circuit.splitlines() if "sin({vdd}" in line]
    assert rippled == ["vsupply", "vbiasenable", "venable", "vcode0", "vcode1", "vcode2"]
    with pytest.raises(SimulationError):
        noise.with_ripple("vsupply vdd 0 dc 1.2")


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


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_keeps_the_pump_on_one_side(sign):
    # the bleed holds the feedback late on a rising curve and early on a
    # falling one, by about bleed x period
    late = noise.cycle_run(LOOP, 0.02, 0.15, 0.43e-9, 1 << 14, sign=sign).late
    assert np.all(late * sign > 0)
    assert np.mean(late) == pytest.approx(sign * 0.15 / 125e6, rel=0.05)


def test_offset_follows_the_oscillator_sign(monkeypatch):
    monkeypatch.setattr(osc, "GAIN_SIGN", -1)
    assert np.all(noise.cycle_run(LOOP, 0.02, 0.15, 0.43e-9, 1 << 12).late < 0)
    monkeypatch.setattr(osc, "GAIN_SIGN", 1)
    assert np.all(noise.cycle_run(LOOP, 0.02, 0.15, 0.43e-9, 1 << 12).late > 0)


def test_spur_with_the_offset():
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
