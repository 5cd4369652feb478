# ----------------------------------------------------------------------------
# test_oscillator.py  Tests for the band plan readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import oscillator as osc

MHZ = 1e6


def line(f0, gain, controls=osc.CONTROL_STEPS):
    """Tuning curve f0 + gain * (v - 0.40)."""
    return {v: f0 + gain * (v - osc.CONTROL_LOW) for v in controls}


# ---- interpolation and local gain --------------------------------------------

def test_frequency_at_interpolates():
    curve = line(2.9e9, 200 * MHZ)
    assert osc.frequency_at(curve, 0.425) == pytest.approx(2.9e9 + 5 * MHZ)


def test_frequency_at_outside_fails():
    with pytest.raises(ValueError):
        osc.frequency_at(line(2.9e9, 200 * MHZ), 0.80)


def test_local_gains_follow_an_s_curve():
    curve = {0.40: 2.90e9, 0.45: 2.905e9, 0.50: 2.92e9, 0.55: 2.925e9}
    gains = osc.local_gains(curve)
    assert gains == pytest.approx([100 * MHZ, 300 * MHZ, 100 * MHZ])


def test_local_gains_garbled_fails():
    with pytest.raises(ValueError):
        osc.local_gains({0.40: 2.9e9, 0.45: float("nan")})
    with pytest.raises(ValueError):
        osc.local_gains({0.40: 2.9e9})


def test_local_gain_ratio_known_answer():
    curve = {0.40: 2.90e9, 0.45: 2.905e9, 0.50: 2.92e9, 0.55: 2.925e9}
    assert osc.local_gain_ratio(curve) == pytest.approx(3.0)
    assert osc.local_gain_ratio(line(2.9e9, 200 * MHZ)) == pytest.approx(1.0)


def test_local_gain_ratio_either_order():
    rising = {0.40: 2.90e9, 0.45: 2.905e9, 0.50: 2.915e9}
    falling = {0.40: 2.90e9, 0.45: 2.91e9, 0.50: 2.915e9}
    assert osc.local_gain_ratio(rising) == pytest.approx(2.0)
    assert osc.local_gain_ratio(falling) == pytest.approx(2.0)


def test_local_gain_ratio_on_falling_curves():
    s_curve = {0.40: 2.925e9, 0.45: 2.92e9, 0.50: 2.905e9, 0.55: 2.90e9}
    assert osc.local_gain_ratio(s_curve) == pytest.approx(3.0)
    assert osc.local_gain_ratio(line(3.0e9, -200 * MHZ)) == pytest.approx(1.0)
    assert osc.local_gains(s_curve) == pytest.approx([-100 * MHZ, -300 * MHZ, -100 * MHZ])


def test_local_gain_ratio_flat_or_garbled_fails():
    with pytest.raises(ValueError):
        osc.local_gain_ratio({0.40: 2.90e9, 0.45: 2.90e9, 0.50: 2.91e9})
    with pytest.raises(ValueError):
        osc.local_gain_ratio({0.40: 2.90e9, 0.45: 2.89e9, 0.50: 2.91e9})
    with pytest.raises(ValueError):
        osc.local_gain_ratio({0.40: 2.90e9, 0.45: float("nan")})


def test_presets_bracket_the_control_range():
    assert osc.LOW_RATIO * 1.2 == pytest.approx(osc.CONTROL_LOW, abs=0.005)
    assert osc.HIGH_RATIO * 1.2 == pytest.approx(osc.CONTROL_HIGH, abs=0.005)
    assert osc.LOW_RATIO < osc.MID_RATIO < osc.HIGH_RATIO


# ---- overlap -----------------------------------------------------------------

def test_overlap_takes_the_larger_span():
    # band 0 spans 100 MHz, band 1 spans 50 MHz, 30 MHz shared
    low = {0: 2.90e9, 1: 2.97e9}
    high = {0: 3.00e9, 1: 3.02e9}
    assert osc.overlaps_pct(low, high) == pytest.approx([30.0])
    # same bands in the other order of spans
    low = {0: 2.95e9, 1: 2.97e9}
    high = {0: 3.00e9, 1: 3.07e9}
    assert osc.overlaps_pct(low, high) == pytest.approx([30.0])


def test_overlap_gap_is_negative():
    low = {0: 2.90e9, 1: 3.01e9}
    high = {0: 3.00e9, 1: 3.11e9}
    assert osc.overlaps_pct(low, high) == pytest.approx([-10.0])


def test_overlap_on_falling_curves():
    # the bands of test_overlap_takes_the_larger_span with the control
    # range turned over: the frequency ends and the overlaps stay
    low = {0: 3.00e9, 1: 3.02e9}
    high = {0: 2.90e9, 1: 2.97e9}
    assert osc.overlaps_pct(low, high) == pytest.approx([30.0])
    low = {0: 3.00e9, 1: 3.11e9}
    high = {0: 2.90e9, 1: 3.01e9}
    assert osc.overlaps_pct(low, high) == pytest.approx([-10.0])
    with pytest.raises(ValueError):
        osc.overlaps_pct({0: 2.9e9, 1: 3.0e9}, {0: 2.9e9, 1: 3.0e9})


def test_overlap_mismatched_codes_fail():
    with pytest.raises(ValueError):
        osc.overlaps_pct({0: 1.0, 1: 2.0}, {0: 3.0, 2: 4.0})


# ---- control for a frequency ---------------------------------------------------

@pytest.mark.parametrize("gain", [200 * MHZ, -200 * MHZ])
def test_control_for_a_straight_band(gain):
    controls = np.array(osc.CONTROL_STEPS)
    frequencies = 2.95e9 + gain * (controls - osc.CONTROL_MID)
    target = 2.95e9 + 10 * MHZ
    assert osc.control_for(controls, frequencies, target) == pytest.approx(
        osc.CONTROL_MID + 10 * MHZ / gain)


def test_control_for_a_falling_bent_band():
    controls = np.array([0.40, 0.50, 0.60, 0.75])
    frequencies = np.array([3.00e9, 2.97e9, 2.95e9, 2.93e9])
    assert osc.control_for(controls, frequencies, 2.96e9) == pytest.approx(0.55)
    assert osc.control_for(controls, frequencies, 3.00e9) == pytest.approx(0.40)
    assert osc.control_for(controls, frequencies, 2.93e9) == pytest.approx(0.75)


@pytest.mark.parametrize("frequencies, target", [
    ([3.00e9, 2.97e9, 2.95e9, 2.93e9], 3.01e9),      # beyond the band
    ([3.00e9, 2.97e9, 2.98e9, 2.93e9], 2.96e9),      # not monotonic
    ([3.00e9, 2.97e9, 2.97e9, 2.93e9], 2.96e9),      # flat step
    ([3.00e9, np.nan, 2.95e9, 2.93e9], 2.96e9),      # garbled
])
def test_control_for_refuses(frequencies, target):
    with pytest.raises(ValueError):
        osc.control_for([0.40, 0.50, 0.60, 0.75], frequencies, target)
    with pytest.raises(ValueError):
        osc.control_for([0.40, 0.50], [2.9e9], 2.9e9)


# ---- gain sign and the loop's crossing -------------------------------------------

def test_gain_sign_is_a_unit():
    assert osc.GAIN_SIGN in (1, -1)


def test_frequency_order_swaps_for_a_falling_curve():
    assert osc.frequency_order("low", "high", 1) == ("low", "high")
    assert osc.frequency_order("low", "high", -1) == ("high", "low")
    assert osc.frequency_order(0.40, 0.75) == ((0.40, 0.75) if osc.GAIN_SIGN > 0
                                               else (0.75, 0.40))
    with pytest.raises(ValueError):
        osc.frequency_order("low", "high", 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_loop_nets_cross_all_three_pairs_together(sign):
    nets = osc.loop_nets(sign)
    straight = {pin: pin for pin in nets}
    if sign > 0:
        assert nets == straight
    else:
        assert nets == {"up": "down", "down": "up", "vpreset_low": "vpreset_high",
                        "vpreset_high": "vpreset_low", "below": "above", "above": "below"}


@pytest.mark.parametrize("sign", [1, -1])
def test_pump_and_window_instances_follow_the_sign(sign):
    pump = osc.pump_instance("t0 t1 t2 t3", "0", "preset1", sign=sign).split()
    window = osc.window_instance(sign=sign).split()
    up, down = ("up", "down")[::sign]
    low, high = ("vpreset_low", "vpreset_high")[::sign]
    below, above = ("below", "above")[::sign]
    assert pump[:3] == ["xpump", up, down]
    assert pump[-7:] == ["+", low, "vpreset_mid", high, "vdd", "0", "charge_pump"]
    assert window[4:6] == [below, above]


# ---- pushing -----------------------------------------------------------------

def test_pushing_sign_and_size():
    assert osc.pushing(2.900e9, 2.9004e9, 1.14, 1.16) == pytest.approx(20 * MHZ)
    assert osc.pushing(2.9004e9, 2.900e9, 1.14, 1.16) == pytest.approx(-20 * MHZ)
    assert osc.pushing(2.900e9, 2.9004e9, 1.26, 1.24) == pytest.approx(-20 * MHZ)


def test_pushing_needs_two_supplies():
    with pytest.raises(ValueError):
        osc.pushing(2.9e9, 2.9e9, 1.2, 1.2)
    with pytest.raises(ValueError):
        osc.pushing(float("nan"), 2.9e9, 1.14, 1.16)


# ---- band margin ---------------------------------------------------------------

def margin_case(gain_low_side, gain_high_side, sign=1):
    """Curves at both supply ends, kinked at the mid preset, rising with
    control (sign 1) or falling (sign -1)."""
    curves = {}
    for vdd in (1.14, 1.26):
        mid = osc.MID_RATIO * vdd
        f_mid = 2.95e9
        curves[vdd] = {osc.CONTROL_LOW: f_mid - sign * gain_low_side * (mid - osc.CONTROL_LOW),
                       mid: f_mid,
                       osc.CONTROL_HIGH: f_mid + sign * gain_high_side * (osc.CONTROL_HIGH - mid)}
    return curves


def test_band_margin_known_answer():
    curves = margin_case(200 * MHZ, 200 * MHZ)
    # least room: 1.14 V, 0.479 * 1.14 - 0.40 = 0.14606 V at 200 MHz/V
    room = 200 * MHZ * (osc.MID_RATIO * 1.14 - osc.CONTROL_LOW)
    margin = osc.band_margin(curves, step=30 * MHZ, push=2 * MHZ, drift=5 * MHZ)
    assert margin == pytest.approx(room - 15 * MHZ - 1 * MHZ - 2 * MHZ - 5 * MHZ)


def test_band_margin_takes_the_shorter_side_both_ways():
    low_short = osc.band_margin(margin_case(100 * MHZ, 300 * MHZ), 0, 0, 0, search_error=0)
    high_short = osc.band_margin(margin_case(300 * MHZ, 100 * MHZ), 0, 0, 0, search_error=0)
    assert low_short == pytest.approx(100 * MHZ * (osc.MID_RATIO * 1.14 - osc.CONTROL_LOW))
    assert high_short == pytest.approx(100 * MHZ * (osc.CONTROL_HIGH - osc.MID_RATIO * 1.26))


def test_band_margin_on_a_falling_curve():
    # the room to either end is counted in frequency, so the falling band
    # leaves what the rising one does, and the shorter side still wins
    for gains in ((200 * MHZ, 200 * MHZ), (100 * MHZ, 300 * MHZ), (300 * MHZ, 100 * MHZ)):
        rising = osc.band_margin(margin_case(*gains), 30 * MHZ, 2 * MHZ, 5 * MHZ)
        falling = osc.band_margin(margin_case(*gains, sign=-1), 30 * MHZ, 2 * MHZ, 5 * MHZ)
        assert falling == pytest.approx(rising)
    room = 200 * MHZ * (osc.MID_RATIO * 1.14 - osc.CONTROL_LOW)
    margin = osc.band_margin(margin_case(200 * MHZ, 200 * MHZ, sign=-1), step=30 * MHZ,
                             push=2 * MHZ, drift=5 * MHZ)
    assert margin == pytest.approx(room - 15 * MHZ - 1 * MHZ - 2 * MHZ - 5 * MHZ)


def test_band_margin_counts_drift_of_either_sign():
    curves = margin_case(200 * MHZ, 200 * MHZ)
    up = osc.band_margin(curves, 30 * MHZ, 2 * MHZ, 5 * MHZ)
    down = osc.band_margin(curves, 30 * MHZ, -2 * MHZ, -5 * MHZ)
    assert up == pytest.approx(down)


def test_band_margin_garbled_fails():
    curves = margin_case(200 * MHZ, 200 * MHZ)
    curves[1.14][osc.CONTROL_LOW] = float("nan")
    with pytest.raises(ValueError):
        osc.band_margin(curves, 30 * MHZ, 0, 0)
    with pytest.raises(ValueError):
        osc.band_margin({}, 30 * MHZ, 0, 0)
    # mid preset outside the curve
    with pytest.raises(ValueError):
        osc.band_margin({1.14: {0.40: 2.9e9, 0.45: 2.91e9}}, 30 * MHZ, 0, 0)


# ---- decks --------------------------------------------------------------------

class FakeCorner:
    vdd = 1.2

    def includes(self, temp=None, coil_q=None):
        return (".include header" + (f"\n.temp {temp}" if temp is not None else "")
                + (f"\n.param coil_q={coil_q:g}" if coil_q is not None else ""))


def test_batch_deck_alters_every_point():
    deck = osc.batch_deck(FakeCorner(), [(0, 0.40, 1.14), (12, 0.75, 1.16)], "run", temp=-40)
    assert ".temp -40" in deck
    assert deck.count("\ntran ") == 2
    assert "alter vcontrol dc=0.7500" in deck
    assert "alter vsupply dc=1.1600" in deck
    assert "alter vcode11 dc=1.1600" in deck
    assert "wrdata run_1.tank" in deck


def test_batch_deck_sets_coil_q_and_current_steps():
    deck = osc.batch_deck(FakeCorner(), [(0, 0.40, 1.2), (0, 0.40, 1.2)], "run", temp=105,
                          coil_q=10, current_steps=[0.0, 0.1])
    assert ".param coil_q=10" in deck
    assert "fcore vdd ibias_core vcore 0" in deck
    assert "xcore open_p open_n ibias_core" in deck
    assert deck.index("alter fcore gain=0.0000") < deck.index("alter fcore gain=0.1000")
    plain = osc.batch_deck(FakeCorner(), [(0, 0.40, 1.2)], "run")
    assert "fcore" not in plain and "xcore open_p open_n ibias_vco" in plain
    with pytest.raises(ValueError):
        osc.batch_deck(FakeCorner(), [(0, 0.40, 1.2)], "run", current_steps=[0.0, 0.1])


def test_tran_deck_supply_override():
    deck = osc.tran_deck(FakeCorner(), 3, 0.5, 16e-9, "x", vdd=1.25)
    assert "vsupply vdd 0 dc 1.2500" in deck
    assert "{vdd}" not in deck
    assert "{vdd}" in osc.tran_deck(FakeCorner(), 3, 0.5, 16e-9, "x")


def test_batch_deck_needs_points():
    with pytest.raises(ValueError):
        osc.batch_deck(FakeCorner(), [], "run")
    with pytest.raises(ValueError):
        osc.batch_deck(FakeCorner(), [(13, 0.5, 1.2)], "run")


# ---- band search ----------------------------------------------------------------

@pytest.mark.parametrize("target", np.linspace(2.6e9, 3.4e9, 81))
def test_nearest_code_matches_the_full_sweep(target):
    def frequency(code):
        return 2.7e9 + 45 * MHZ * code + 0.5 * MHZ * code ** 2

    code, measured = osc.nearest_code(frequency, target)
    assert code == min(osc.CODES, key=lambda c: abs(frequency(c) - target))
    assert len(measured) <= 5
    assert all(measured[c] == frequency(c) for c in measured)


def test_nearest_code_rejects_a_falling_band():
    levels = {code: 2.7e9 + 45 * MHZ * code for code in osc.CODES}
    levels[9] = levels[3]
    with pytest.raises(ValueError):
        osc.nearest_code(levels.get, 3.2e9)


# ---- tank windows ---------------------------------------------------------------

def write_tank(path, time, tank):
    np.savetxt(path, np.column_stack([time, tank]))


def test_read_tank_window_matches_a_run_that_ends_there(tmp_path):
    # 3 GHz for 8 ns, then 3.1 GHz, against the same samples cut at 6.5 ns
    time = np.arange(0, 16e-9, 5.7e-12)
    phase = 2 * np.pi * np.where(time < 8e-9, 3e9 * time, 3e9 * 8e-9 + 3.1e9 * (time - 8e-9))
    tank = 0.5 * np.sin(phase + 0.3)
    short = time <= 6.5e-9
    write_tank(tmp_path / "long.tank", time, tank)
    write_tank(tmp_path / "short.tank", time[short], tank[short])
    early = osc.read_tank(tmp_path, "long", 2.5e-9, stop=6.5e-9)
    assert early == osc.read_tank(tmp_path, "short", 2.5e-9)
    assert early[0] == pytest.approx(3e9, rel=1e-4)
    assert osc.read_tank(tmp_path, "long", 10e-9)[0] == pytest.approx(3.1e9, rel=1e-4)


def test_read_tank_window_too_short_fails(tmp_path):
    time = np.arange(0, 16e-9, 5e-12)
    write_tank(tmp_path / "run.tank", time, np.sin(2 * np.pi * 3e9 * time))
    with pytest.raises(ValueError):
        osc.read_tank(tmp_path, "run", 2.5e-9, stop=5e-9)


# ---- settled readings -----------------------------------------------------------

def ringing_tank(envelope, frequency=2.9e9, stop=60e-9, step=5.9e-12):
    """A carrier of `frequency` under envelope(time), sampled off its peaks."""
    time = np.arange(0, stop, step)
    return time, envelope(time) * np.sin(2 * np.pi * frequency * time + 0.4)


def test_read_settled_refuses_a_decaying_envelope(tmp_path):
    # 2 % still to go with a 20 ns time constant in the last 10 ns
    time, tank = ringing_tank(lambda t: 0.6 * (1 + 0.02 * np.exp(-(t - 50e-9) / 20e-9)))
    write_tank(tmp_path / "run.tank", time, tank)
    with pytest.raises(ValueError, match="envelope moves"):
        osc.read_settled(tmp_path, "run")


def test_read_settled_accepts_a_settled_envelope(tmp_path):
    # the kick's overshoot dies within 25 ns, then the carrier holds
    time, tank = ringing_tank(lambda t: 0.6 * (1 + 0.5 * np.exp(-t / 3e-9)))
    write_tank(tmp_path / "run.tank", time, tank)
    reading = osc.read_settled(tmp_path, "run")
    assert reading["frequency"] == pytest.approx(2.9e9, rel=1e-5)
    assert reading["amplitude"] == pytest.approx(0.3, rel=1e-3)
    assert reading["motion"] < 1e-3
    # 0.5 exp(-t / 3 ns) falls below 0.1 % after 3 ns ln(500), 18.6 ns
    assert reading["settling"] == pytest.approx(18.6e-9, abs=0.5e-9)


def test_read_settled_takes_a_tone_on_the_envelope_as_unsettled(tmp_path):
    # a 17 ns ringing of 0.3 % peak, as at slow and -40 C, fails either way round
    for sign in (1, -1):
        time, tank = ringing_tank(lambda t: 0.6 * (1 + sign * 0.003 * np.sin(2 * np.pi * t / 17e-9)))
        write_tank(tmp_path / "run.tank", time, tank)
        with pytest.raises(ValueError):
            osc.read_settled(tmp_path, "run")


def test_read_settled_garbled_fails(tmp_path):
    time, tank = ringing_tank(lambda t: 0.6 + 0 * t)
    tank[len(tank) - 200] = np.nan
    write_tank(tmp_path / "run.tank", time, tank)
    with pytest.raises(ValueError):
        osc.read_settled(tmp_path, "run")
    write_tank(tmp_path / "flat.tank", time, np.zeros_like(time) + 0.1)
    with pytest.raises(ValueError):
        osc.read_settled(tmp_path, "flat")


def write_startup(path, rise):
    time = np.arange(0, 300e-9, 10e-12)
    envelope = 0.6 / (1 + np.exp(-(time - rise) / 10e-9))
    write_tank(path, time, envelope * np.sin(2 * np.pi * 2.9e9 * time))


def test_read_startup_times_a_finished_start(tmp_path):
    write_startup(tmp_path / "start.tank", 150e-9)
    # 90 % of 0.6 V at rise + 10 ns ln 9
    assert osc.read_startup(tmp_path, "start") == pytest.approx(150e-9 + 22.0e-9 - 2.1e-9,
                                                                abs=1e-9)


def test_read_startup_refuses_a_start_that_has_not_ended(tmp_path):
    write_startup(tmp_path / "start.tank", 280e-9)
    with pytest.raises(osc.SimulationError):
        osc.read_startup(tmp_path, "start")
