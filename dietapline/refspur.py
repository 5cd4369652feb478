# ----------------------------------------------------------------------------
# refspur.py  Reference spur deck, band pick and lock search
# ----------------------------------------------------------------------------

import numpy as np

from . import logicmodel, loop
from . import oscillator as osc

CHANNEL = 3.0e9                     # N = 24 exactly, the modulator holds still
RATIO = 24
TOP_BAND = osc.TAPS
CLEAR_WIDTH = 0.3e-9                # extra feedback pulse that clears a set up flop


# ----------------------------------------------------------------------------
# Band and trim as the logic picks them
# ----------------------------------------------------------------------------

def band_search(count, target, top=TOP_BAND):
    """Band that the sequencer's binary search picks, bit for bit.

    count(code) returns a band's count at the mid preset and target is the
    target count. Returns (chosen, probed) with probed the codes counted,
    in order."""
    below, above = -1, top + 1
    below_count = above_count = None
    band = (below + above) >> 1
    probed = []
    while True:
        value = count(band)
        probed.append(band)
        if value <= target:
            below, below_count = band, value
        else:
            above, above_count = band, value
        if above - below <= 1:
            break
        band = (below + above) >> 1

    if below < 0:
        return above, probed
    if above > top:
        return below, probed
    return (above if above_count - target < target - below_count else below), probed


def trim_pick(low, mid, high, ratio=RATIO):
    """Trim code from a band's frequencies (Hz) at the three presets."""
    counts = [logicmodel.count_of(value) for value in (low, mid, high)]
    return logicmodel.trim_for(*counts, logicmodel.target_count(ratio))


def trim_pick_at(curve, low, mid, high, ratio=RATIO):
    """Trim code from a band's {control: frequency} read at the ladder's
    low, mid and high voltages. The logic counts at its low and high
    presets, which sit at the low- and high-frequency ends of the band, so
    the two ends are taken in frequency order."""
    low, high = osc.frequency_order(low, high)
    return trim_pick(curve[low], curve[mid], curve[high], ratio)


def crossing(curve, target):
    """Control voltage at which {control: frequency} reaches `target`, by
    linear interpolation between the two nearest points that bracket it,
    and the gain (Hz/V, signed) of that interval. The curve may rise or
    fall.

    Raises ValueError when the points do not bracket the target or do not
    rise or fall at every step."""
    controls = np.array(sorted(curve), dtype=float)
    frequencies = np.array([curve[control] for control in sorted(curve)], dtype=float)
    if len(controls) < 2 or not np.all(np.isfinite(frequencies)):
        raise ValueError("at least two finite points are needed")
    control = osc.control_for(controls, frequencies, target)
    index = int(np.clip(np.searchsorted(controls, control) - 1, 0, len(controls) - 2))
    gain = (frequencies[index + 1] - frequencies[index]) / (controls[index + 1] - controls[index])
    return control, float(gain)


# ----------------------------------------------------------------------------
# Lock search
# ----------------------------------------------------------------------------

def secant_step(first, second):
    """Next delay from two (delay, drift) trials, where the drift crosses
    zero on their line.

    Raises ValueError when the two drifts are equal."""
    (delay_a, drift_a), (delay_b, drift_b) = first, second
    if drift_a == drift_b or not np.isfinite(drift_a - drift_b):
        raise ValueError("equal drifts give no slope")
    return delay_b - drift_b * (delay_b - delay_a) / (drift_b - drift_a)


def pulse_widths(time, level, threshold, start, stop):
    """Mean time per reference period that `level` spends above
    `threshold` between start and stop."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if not stop > start:
        raise ValueError("stop must lie after start")
    grid = np.linspace(start, stop, int(round((stop - start) / 1e-12)) + 1)
    high = np.interp(grid, time, level) > threshold
    return float(np.mean(high)) * loop.PERIOD


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def reference_source(vdd, start, period=loop.PERIOD, edge=loop.EDGE):
    """Reference generator that sits at mid supply for the operating point
    and then runs from 0 V, first rising edge at `start`.

    The reference buffer is AC coupled with a time constant of about
    120 ns, so a source that starts at 0 V would leave its bias moving
    through the whole run. Starting from the square wave's mean puts the
    coupling capacitor at its settled charge."""
    half = vdd / 2
    points = [(0.0, half), (start - 0.3e-9, half), (start - 0.3e-9 + edge, 0.0),
              (start, 0.0), (start + edge, vdd), (start + period / 2, vdd),
              (start + period / 2 + edge, 0.0), (start + period, 0.0)]
    text = " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
    return f"pwl({text}) r={start:.6g}"


def feedback_source(vdd, first, early=None, period=loop.PERIOD, edge=loop.EDGE):
    """Feedback generator, first rising edge at `first`, with one more
    pulse of CLEAR_WIDTH at `early` when given."""
    width = period / 2 - edge
    if early is None:
        return f"pulse(0 {vdd:.4f} {first:.6g} {edge} {edge} {width:.6g} {period:.6g})"
    if not 0 < early < early + CLEAR_WIDTH + edge < first:
        raise ValueError(f"early pulse at {early * 1e9:.2f} ns does not end before "
                         f"{first * 1e9:.2f} ns")
    points = [(0.0, 0.0), (early, 0.0), (early + edge, vdd), (early + CLEAR_WIDTH, vdd),
              (early + CLEAR_WIDTH + edge, 0.0), (first, 0.0), (first + edge, vdd),
              (first + edge + width, vdd), (first + 2 * edge + width, 0.0),
              (first + period, 0.0)]
    text = " ".join(f"{t:.6g} {v:.4f}" for t, v in points)
    return f"pwl({text}) r={first:.6g}"


def deck(corner, code, trim, v_lock, delay, stop, name, first_edge=1e-9, early=None):
    """Bias, reference buffer, PFD, pump, filter and window comparator at
    loop settings, the coil and tap array at `code` on vtune, and a
    feedback clock at the reference frequency whose source fires `delay`
    after the reference source (negative: before it). The filter starts
    at v_lock. early is the time of one more feedback pulse before the
    first edge (None: none), which clears an up flop that the operating
    point leaves set."""
    first = first_edge + delay
    if first < 0.2e-9:
        raise ValueError(f"feedback source at {first * 1e9:.2f} ns, before the run "
                         "has started")
    vdd = corner.vdd
    trim_pins = " ".join("vdd" if (trim >> bit) & 1 else "0" for bit in range(4))
    return f"""reference spur: PFD, pump and filter at {CHANNEL / 1e9:.3f} GHz
{corner.includes()}
vsupply vdd 0 dc {{vdd}}
{osc.bias_block("vdd", ("ibias_vco", "ibias_cml", "ibias_div", "ibias_out"))}

* ---- reference through 50 ohm ----------------------------------------------
vref ref_source 0 {reference_source(vdd, first_edge)}
rref ref_source ref_in 50
xref ref_in ref_clock vdd 0 ref_buffer
xlogicclock logic_clock ref_clock vdd 0 sg13g2_buf_1
cw_ref_clock ref_clock 0 8f

* ---- feedback from a kit buffer, as the divider's output stage -------------
vfeedback feedback_source 0 {feedback_source(vdd, first, early)}
rfeedback feedback_source feedback_pin 1k
xfeedback feedback feedback_pin vdd 0 sg13g2_buf_1
xlogicfeedback logic_feedback feedback vdd 0 sg13g2_buf_1
cw_feedback feedback 0 10f

* ---- detector, pump, filter and window ---------------------------------------
xpfd ref_clock feedback up down vdd 0 pfd
{osc.pump_instance(trim_pins, "0", "0")}
xfilter vctrl vtune 0 loop_filter
{osc.window_instance()}
xloadbelow logic_below below vdd 0 sg13g2_buf_1
xloadabove logic_above above vdd 0 sg13g2_buf_1
cw_up up 0 3f
cw_down down 0 3f
cw_vctrl vctrl 0 10f
cw_vtune vtune 0 20f
cw_vbias_var vbias_var 0 20f
cw_window_low vwindow_low 0 10f
cw_window_high vwindow_high 0 10f

* ---- tank at rest on the tuning net ------------------------------------------
{osc.resonator(code, "vtune")}

.ic v(xfilter.c1_top)={v_lock:.4f} v(vctrl)={v_lock:.4f} v(vtune)={v_lock:.4f} v(up)=0 v(down)=0
.options method=trap
.save v(ref_clock) v(feedback) v(up) v(down) v(vctrl) v(vtune) v(xfilter.c1_top)
+ v(xtaps.vargate_p) v(xtaps.vargate_n)
.control
tran 10p {stop:.6g} 0 100p
wrdata {name}.edges v(ref_clock) v(feedback) v(up) v(down)
wrdata {name}.filter v(xfilter.c1_top) v(vctrl) v(vtune) v(xtaps.vargate_p) v(xtaps.vargate_n)
.endc
.end
"""
