# ----------------------------------------------------------------------------
# test_refspur.py  Tests for the reference spur bench's search and readings
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from dietapline import refspur
from dietapline.measure import periodic_tones, tone_dbc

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


@pytest.mark.parametrize("curve", [
    {0.40: 2.95e9, 0.75: 2.99e9},                   # does not reach the target
    {0.40: 3.01e9, 0.55: 2.99e9, 0.75: 3.02e9},     # does not rise
    {0.40: 2.95e9},                                 # one point
])
def test_crossing_refuses(curve):
    with pytest.raises(ValueError):
        refspur.crossing(curve, 3.0e9)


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
