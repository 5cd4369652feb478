# ----------------------------------------------------------------------------
# supply.py  Supply ripple runs, band picks and jitter
# ----------------------------------------------------------------------------

import numpy as np

from . import loopmodel, measure, noise
from . import oscillator as osc
from .spice import SimulationError, read_table

CENTRE = 2.96e9
CHANNELS = (2.90e9, 3.04e9)
REFERENCE = 125e6
MODULUS = 23.68
CROSSOVERS = (1.0e6, 2.0e6)

# Static step runs: the frequency keeps moving for about 20 ns after the
# start-up kick. At slow on the core of 468b7de, the plain batch runs'
# 2.5 to 6.5 ns read band 0's pushing as -35.1 MHz/V and band 12's as
# -32.5, where 20 to 100 ns read -42.8 and -40.3. The window of 10 to 16 ns
# reads -45.6 and -43.2, about 7 % high, at a sixth of the CPU time of the
# 100 ns runs.
STATIC_STOP = 16e-9
STATIC_SETTLE = 10e-9

RIPPLE_AMPLITUDE = 10e-3
RIPPLE = 10e6
SWEEP_RIPPLES = (1e6, 3e6, 10e6, 30e6, 100e6)
STATIC_RIPPLES = (100e3, 300e3)

# The tank settles from its start-up kick for about 30 ns. Read from 10 ns
# on, a run with no ripple (slow, band 12) showed a false 10 MHz tone of
# 1.25 MHz/V, and 0.22 MHz/V from 30 ns on, so the sine starts at 10 ns and
# the fit at 30 ns.
SETTLE = 10e-9
FIT_START = 30e-9
RECORD = 0.2e-6
SWEEP_RECORD = 0.21e-6

# Ripple runs take fixed steps. Under the error control the step follows
# the ripple's phase, and the phase error of the trapezoidal rule moves
# with it, which reads as a false tone at the ripple frequency. At slow
# the error-controlled 6 ps steps read band 10 at 16.2 MHz/V and band 7 at
# 22.0, where fixed steps of 8 ps read 14.8 and 21.1, and fixed 4 and 6 ps
# read band 7 at 21.3 and 21.2. A trtol of 1000 leaves every step at
# the maximum.
RIPPLE_STEP = 8e-12
RIPPLE_TRTOL = 1000


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _finite(name, values):
    """A non-empty {key: number} map with every value finite."""
    if not values:
        raise ValueError(f"{name}: nothing given")
    checked = {}
    for key, value in values.items():
        number = complex(value) if isinstance(value, complex) else float(value)
        if not np.isfinite(number):
            raise ValueError(f"{name}: {key} is not finite")
        checked[key] = number
    return checked


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def worst_bands(pushing, count=2):
    """The `count` bands of largest |pushing|, largest first.

    pushing maps band code to static pushing (Hz/V, either sign). Equal
    magnitudes are taken in rising code order, so the lower code wins a
    tie."""
    pushing = _finite("pushing", pushing)
    if not 1 <= count <= len(pushing):
        raise ValueError(f"{count} bands asked of {len(pushing)}")
    return sorted(pushing, key=lambda code: (-abs(pushing[code]), code))[:count]


def centre_band(mid_frequencies, target=CENTRE):
    """Band whose mid-control frequency is nearest the target.

    The target must lie between the lowest and highest mid frequency of
    the bands given, since a band list that ends short of it cannot hold
    the band that locks there. A tie goes to the lower code."""
    mid = _finite("mid frequencies", mid_frequencies)
    if not min(mid.values()) <= target <= max(mid.values()):
        raise ValueError(f"{target / 1e9:.4f} GHz lies outside the bands' "
                         f"{min(mid.values()) / 1e9:.4f} to {max(mid.values()) / 1e9:.4f} GHz")
    return min(sorted(mid), key=lambda code: abs(mid[code] - target))


def channel_bands(mid_frequencies, channels=CHANNELS):
    """Bands that can carry the output: from the band that the search picks
    for the lowest channel to the one it picks for the highest (the band of
    nearest mid-control frequency), each widened by its neighbour, which a
    retry may lock. Bands outside them never hold a channel, so their
    pushing does not reach the output."""
    mid = _finite("mid frequencies", mid_frequencies)
    codes = sorted(mid)
    lowest = centre_band(mid, channels[0])
    highest = centre_band(mid, channels[1])
    first = codes.index(min(lowest, highest))
    last = codes.index(max(lowest, highest))
    return codes[max(first - 1, 0):last + 2]


def search_channel_bands(measure, codes, channels=CHANNELS):
    """channel_bands found by bisection instead of a reading of every band.

    measure(codes) reads the mid-control frequency (Hz) of each code asked
    and returns {code: Hz}. Each round asks for the next probe of the
    search for both channels at once. The frequency must rise with the
    code, which the probes are checked for, so the picks are those of
    channel_bands on every band. Returns (channel codes, {code: Hz} of the
    codes measured)."""
    codes = sorted(codes)
    if len(codes) < 2:
        raise ValueError("a search needs two bands or more")
    measured = {}

    def ask(wanted):
        wanted = sorted(set(wanted) - set(measured))
        if wanted:
            found = _finite("mid frequencies", measure(wanted))
            if sorted(found) != wanted:
                raise ValueError(f"bands {wanted} asked, {sorted(found)} read")
            measured.update(found)

    # ---- bisection of both channels in step
    spans = [[0, len(codes) - 1] for _ in channels]
    while True:
        middles = {index: (span[0] + span[1]) // 2 for index, span in enumerate(spans)
                   if span[1] - span[0] > 1}
        if not middles:
            break
        ask(codes[middle] for middle in middles.values())
        for index, middle in middles.items():
            spans[index][0 if measured[codes[middle]] < channels[index] else 1] = middle
    ask(codes[end] for span in spans for end in span)

    # ---- picks as channel_bands makes them
    order = sorted(measured)
    values = [measured[code] for code in order]
    if any(after <= before for before, after in zip(values, values[1:])):
        raise ValueError("band frequencies do not rise with the code: " + ", ".join(
            f"{code} {measured[code] / 1e9:.4f} GHz" for code in order))
    picks = []
    for target, (low, high) in zip(channels, spans):
        pick = min((codes[low], codes[high]), key=lambda code: abs(measured[code] - target))
        if (pick == codes[0] and target < measured[pick]) or \
                (pick == codes[-1] and target > measured[pick]):
            raise ValueError(f"{target / 1e9:.4f} GHz lies beyond band {pick} "
                             f"({measured[pick] / 1e9:.4f} GHz), the last band")
        picks.append(codes.index(pick))
    first, last = min(picks), max(picks)
    return codes[max(first - 1, 0):last + 2], measured


def _curve(curve):
    curve = _finite("curve", curve)
    if len(curve) < 2:
        raise ValueError("a curve needs two points or more")
    controls = np.array(sorted(curve), dtype=float)
    frequencies = np.array([curve[control] for control in sorted(curve)], dtype=float)
    if np.any(frequencies <= 0):
        raise ValueError("frequencies must be positive")
    return controls, frequencies


def lock_control(curve, target=CENTRE):
    """Control voltage at which a band's curve {control: frequency} meets
    the target, linear between the two points around it.

    Rising and falling curves both serve. A curve that does not rise or
    fall at every step, or does not reach the target, raises ValueError."""
    controls, frequencies = _curve(curve)
    steps = np.diff(frequencies)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the curve does not rise or fall at every step")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"the curve ({frequencies.min() / 1e9:.4f} to "
                         f"{frequencies.max() / 1e9:.4f} GHz) does not reach "
                         f"{target / 1e9:.4f} GHz")
    order = np.argsort(frequencies)
    return float(np.interp(target, frequencies[order], controls[order]))


def worse_end(low_pushing, high_pushing, low=osc.CONTROL_LOW, high=osc.CONTROL_HIGH):
    """The control-range end of larger |static pushing|, as (control, pushing).
    On equal magnitudes the low end is taken."""
    values = _finite("end pushing", {low: low_pushing, high: high_pushing})
    if abs(values[high]) > abs(values[low]):
        return high, values[high]
    return low, values[low]


def local_gain(curve, control):
    """|Hz/V| of the curve's interval that holds `control` (the end interval
    at either end)."""
    controls, frequencies = _curve(curve)
    if not controls[0] - 1e-9 <= control <= controls[-1] + 1e-9:
        raise ValueError(f"control {control:.3f} V outside {controls[0]} .. {controls[-1]} V")
    k = int(np.clip(np.searchsorted(controls, control) - 1, 0, len(controls) - 2))
    gain = abs((frequencies[k + 1] - frequencies[k]) / (controls[k + 1] - controls[k]))
    if not gain > 0:
        raise ValueError("the curve is flat")
    return float(gain)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def pump_for_crossover(gain, crossover, loop_filter, modulus=MODULUS):
    """Pump current (A) that puts the loop's unity gain at `crossover` (Hz).

    |G| scales with the pump current, so I = 2 pi f N / (K |Z(f)|) at f =
    crossover. The loop's own crossover search checks the result."""
    if not (gain > 0 and crossover > 0 and modulus > 0):
        raise ValueError("gain, crossover and modulus must be positive")
    impedance = abs(complex(loop_filter.impedance(crossover)))
    current = 2 * np.pi * crossover * modulus / (gain * impedance)
    unity, _ = loopmodel.Loop(current, gain, modulus, loop_filter).margin()
    if abs(unity / crossover - 1) > 1e-3:
        raise ValueError(f"crossover {unity / 1e6:.4f} MHz for {crossover / 1e6:.4f} MHz")
    return current


def loop_dj(pushing, gain, loop_filter, ripple=RIPPLE, amplitude=RIPPLE_AMPLITUDE,
            crossovers=CROSSOVERS, modulus=MODULUS, reference=REFERENCE):
    """Supply jitter (ps p-p) of a pushing (Hz/V, complex or real) at one
    ripple frequency, through the loop at each crossover.

    Returns (largest, {crossover: ps}). The oscillator alone carries the
    ripple here, so the delay pushing is zero. The pump current is set for
    each crossover, which fixes I K, so the band gain changes the current
    but not the jitter."""
    if not (np.isfinite(abs(pushing)) and np.isfinite(ripple) and ripple > 0):
        raise ValueError("pushing and ripple must be finite, ripple positive")
    if not crossovers:
        raise ValueError("no crossover given")
    carrier = modulus * reference
    figures = {}
    for crossover in crossovers:
        current = pump_for_crossover(gain, crossover, loop_filter, modulus)
        loop = loopmodel.Loop(current, gain, modulus, loop_filter, reference)
        jitter = noise.supply_dj(loop, abs(pushing), 0.0, carrier,
                                 ripple_frequencies=[ripple], amplitude=amplitude)
        figures[crossover] = float(jitter.total_ps[0])
    return max(figures.values()), figures


# ----------------------------------------------------------------------------
# Ripple runs
# ----------------------------------------------------------------------------

def ripple_stop(ripple, settle=SETTLE, record=RECORD):
    """End of a ripple run: the settling, then two ripple periods or
    `record`, whichever is longer."""
    if not ripple > 0:
        raise ValueError("ripple must be positive")
    return settle + max(record, 2.0 / ripple)


def ripple_deck(corner, code, control, ripple, name, amplitude=RIPPLE_AMPLITUDE,
                settle=SETTLE, record=RECORD):
    """The oscillator with a sine on the supply, on both enables and on
    every code source that is on, from `settle` on, since the logic drives
    the enables and the code lines from the same supply; writes the tank to
    name.tank."""
    sine = f"sin({{vdd}} {amplitude:.4g} {ripple:.6g} {settle:.4g} 0 0)"
    lines, moved = [], 0
    for line in osc.circuit(code, control).splitlines():
        words = line.split()
        if words and (words[0] in ("vsupply", "vbiasenable", "venable")
                      or words[0].startswith("vcode")) and words[-2:] == ["dc", "{vdd}"]:
            line = f"{line} {sine}"
            moved += 1
        lines.append(line)
    if moved != 3 + sum(osc.thermometer(code)):
        raise SimulationError(f"{name}: {moved} sources took the ripple, "
                              f"{3 + sum(osc.thermometer(code))} expected")
    stop = ripple_stop(ripple, settle, record)
    body = "\n".join(lines)
    return f"""oscillator code {code} control {control:.4f} supply ripple {ripple:.4g} Hz
{corner.includes()}
{body}
.options method=trap trtol={RIPPLE_TRTOL}
.save v(open_p) v(open_n)
.control
tran 4p {stop:.6g} 0 {RIPPLE_STEP:.3g}
let tank = v(open_p) - v(open_n)
wrdata {name}.tank tank
.endc
.end
"""


def ripple_pushing(time, tank, ripple, amplitude=RIPPLE_AMPLITUDE, settle=SETTLE,
                   fit_start=FIT_START):
    """Pushing (Hz/V, complex) at the ripple frequency from a tank record,
    and the mean frequency (Hz).

    The deviation is read cycle by cycle from `fit_start` on. The supply's
    sine starts at `settle` with zero phase, which is exp(-j 2 pi f settle)
    in the phase convention of the tone fit, so the result's angle is the
    deviation's lead over the supply."""
    time = np.asarray(time, dtype=float)
    tank = np.asarray(tank, dtype=float)
    keep = time >= fit_start
    middle, frequency = measure.cycle_frequencies(time[keep], tank[keep])
    tone = measure.tone_amplitudes(middle, frequency, [ripple])[float(ripple)]
    return tone / (amplitude * np.exp(-2j * np.pi * ripple * settle)), float(np.mean(frequency))


def read_ripple(folder, name, ripple, amplitude=RIPPLE_AMPLITUDE, settle=SETTLE):
    """ripple_pushing of the tank that name.tank holds."""
    table = read_table(f"{folder}/{name}.tank", ["tank"])
    try:
        return ripple_pushing(table["time"], table["tank"], ripple, amplitude, settle)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error
