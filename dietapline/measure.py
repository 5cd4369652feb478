# ----------------------------------------------------------------------------
# measure.py  Edge timing, counts, lock error, spurs and jitter
# ----------------------------------------------------------------------------

import numpy as np

FRAC_BITS = 20
LFSR_SEED = 0x2B6D
MIN_START_ERROR = 1e-12


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name} must be a 1-D sequence of times")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name} holds NaN or infinite times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return edges


def _moduli(moduli, needed):
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or not np.all(np.isfinite(moduli)):
        raise ValueError("moduli must be a 1-D sequence of finite numbers")
    if len(moduli) < needed:
        raise ValueError(f"{needed} moduli needed, {len(moduli)} given")
    return moduli[:needed]


def paired(first_name, first, second_name, second, least=2):
    """Two 1-D records of one length, finite, `least` samples or more."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or len(first) < least:
        raise ValueError(f"{first_name} and {second_name} must be 1-D, "
                         f"of one length, {least} or more")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError(f"{first_name} or {second_name} holds NaN or infinite values")
    return first, second


# ----------------------------------------------------------------------------
# Crossings and counting
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True, minimum=0):
    """Times at which value crosses level, linearly interpolated.

    A rising crossing is counted between samples i and i + 1 when
    value[i] < level <= value[i + 1] (mirrored for falling). Raises
    ValueError when time and value differ in length, time does not strictly
    increase, either holds NaN, or fewer than `minimum` crossings are found.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be 1-D")
    if len(time) != len(value):
        raise ValueError(f"time has {len(time)} samples, value {len(value)}")
    if len(time) < 2:
        raise ValueError("at least two samples are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    before, after = value[:-1], value[1:]
    if rising:
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]

    fraction = (level - value[found]) / (value[found + 1] - value[found])
    times = time[found] + fraction * (time[found + 1] - time[found])
    if len(times) < minimum:
        raise ValueError(f"{len(times)} crossings found, {minimum} needed")
    return times


def count_edges(edge_times, start, stop):
    """Number of edges with start <= t < stop."""
    edges = _edges("edge_times", edge_times)
    if not stop > start:
        raise ValueError("stop must lie after start")
    return int(np.searchsorted(edges, stop, side="left")
               - np.searchsorted(edges, start, side="left"))


def mean_frequency(edge_times):
    """Edge count over elapsed time, from the first edge to the last."""
    edges = _edges("edge_times", edge_times)
    if len(edges) < 2:
        raise ValueError("at least two edges are needed for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def count_errors(oscillator_edges, feedback_edges, moduli):
    """Compare the oscillator edges counted in each feedback interval with
    the modulus issued for it.

    Interval k runs from feedback_edges[k] (included) to feedback_edges[k + 1]
    (excluded) and is compared with moduli[k]; moduli beyond the last interval
    are ignored. The count is exact as long as every feedback edge lags the
    oscillator edge that caused it by more than zero and less than one
    oscillator period.

    Returns (errors, mismatches), where mismatches lists
    (interval, counted, issued) for every interval that differs.
    """
    oscillator = _edges("oscillator_edges", oscillator_edges)
    feedback = _edges("feedback_edges", feedback_edges)
    if len(feedback) < 2:
        raise ValueError("at least two feedback edges are needed")
    issued = _moduli(moduli, len(feedback) - 1)

    positions = np.searchsorted(oscillator, feedback, side="left")
    counted = np.diff(positions)
    mismatches = [(int(k), int(counted[k]), int(issued[k]))
                  for k in np.nonzero(counted != issued)[0]]
    return len(mismatches), mismatches


# ----------------------------------------------------------------------------
# Lock error
# ----------------------------------------------------------------------------

def pair_edges(ref_edges, feedback_edges):
    """Index of the nearest feedback edge for every reference edge.

    The pairs must take consecutive feedback edges, so a missing, extra or
    slipped feedback edge raises ValueError. An exact tie goes to the earlier
    feedback edge.
    """
    ref = _edges("ref_edges", ref_edges)
    feedback = _edges("feedback_edges", feedback_edges)
    if len(ref) == 0 or len(feedback) == 0:
        raise ValueError("no edges to pair")

    after = np.clip(np.searchsorted(feedback, ref, side="left"), 0, len(feedback) - 1)
    before = np.clip(after - 1, 0, len(feedback) - 1)
    take_before = np.abs(feedback[before] - ref) <= np.abs(feedback[after] - ref)
    nearest = np.where(take_before, before, after)

    if np.any(np.diff(nearest) != 1):
        raise ValueError("reference and feedback edges do not pair one to one")
    return nearest


def lock_error_pct(ref_edges, feedback_edges, moduli, n_mean, vco_period,
                   settled_phase, last=8):
    """Residual phase error at the end of a lock run, in percent of the start.

    Every reference edge k is paired with its nearest feedback edge, giving
    e_k = t_fb_k - t_ref_k. moduli[j] is the modulus the divider counted from
    the feedback edge paired with reference edge j to the one paired with
    reference edge j + 1, so moduli[0] belongs to the interval that starts at
    the first pair. The modulator phase
    p_k = vco_period * sum over j < k of (moduli[j] - n_mean)
    (p_0 = 0, a larger modulus delays the feedback edge) and the settled phase
    are removed, r_k = e_k - p_k - settled_phase, and the result is
    100 * |mean of the last `last` r_k| / |r_0|.

    Raises ValueError for garbled edges, edges that do not pair one to one,
    fewer than last + 1 pairs, fewer than pairs - 1 moduli, or |r_0| < 1 ps.
    """
    if last < 1:
        raise ValueError("last must be at least 1")
    if not (n_mean > 0 and vco_period > 0):
        raise ValueError("n_mean and vco_period must be positive")
    if not np.isfinite(settled_phase):
        raise ValueError("settled_phase must be finite")

    ref = _edges("ref_edges", ref_edges)
    feedback = _edges("feedback_edges", feedback_edges)
    if len(ref) < last + 1:
        raise ValueError(f"{last + 1} reference edges needed, {len(ref)} given")
    nearest = pair_edges(ref, feedback)

    count = len(ref)
    issued = _moduli(moduli, count - 1)
    phase = vco_period * np.concatenate(([0.0], np.cumsum(issued - n_mean)))
    residual = feedback[nearest] - ref - phase - settled_phase

    start = residual[0]
    if abs(start) < MIN_START_ERROR:
        raise ValueError(f"start error {start:.3e} s is below 1 ps")
    return 100.0 * abs(np.mean(residual[-last:])) / abs(start)


# ----------------------------------------------------------------------------
# Modulator reference model
# ----------------------------------------------------------------------------

def mash111_sequence(frac, int_part, count, seed=LFSR_SEED):
    """Modulus words of rtl/mash111.sv after reset, bit exact.

    Element k is the word held after the (k + 1)-th falling clock edge that
    follows the release of reset_n, so it is read at the rising edge after
    that falling edge.
    """
    modulus_size = 1 << FRAC_BITS
    if not 0 <= frac < modulus_size:
        raise ValueError(f"frac must lie in 0 .. {modulus_size - 1}")
    if not 3 <= int_part <= 27:
        raise ValueError("int_part must lie in 3 .. 27")
    if count < 0:
        raise ValueError("count must not be negative")

    mask = modulus_size - 1
    lfsr = seed
    acc1 = acc2 = acc3 = 0
    carry1 = [0, 0]
    carry2 = [0, 0]
    carry3 = [0, 0]
    words = np.empty(count, dtype=int)

    for k in range(count):
        dither = (lfsr >> 14) & 1
        sum1 = acc1 + frac + dither
        sum2 = acc2 + acc1
        sum3 = acc3 + acc2
        new1, new2, new3 = sum1 >> FRAC_BITS, sum2 >> FRAC_BITS, sum3 >> FRAC_BITS

        words[k] = (int_part + carry1[1] + carry2[0] - carry2[1]
                    + new3 - 2 * carry3[0] + carry3[1])

        acc1, acc2, acc3 = sum1 & mask, sum2 & mask, sum3 & mask
        carry1 = [new1, carry1[0]]
        carry2 = [new2, carry2[0]]
        carry3 = [new3, carry3[0]]
        lfsr = ((lfsr << 1) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)) & 0x7FFF

    return words


# ----------------------------------------------------------------------------
# Pump currents
# ----------------------------------------------------------------------------

def _curve(name, values, length=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError(f"{name} must be a 1-D sequence of at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinite values")
    if length is not None and len(values) != length:
        raise ValueError(f"{name} has {len(values)} values, {length} expected")
    return values


def droop_pct(control, current, centre):
    """Largest departure of a pump current from its value at `centre`
    over the sweep, in percent: 100 * max |I(v) / I(centre) - 1|."""
    control = _curve("control", control)
    current = _curve("current", current, len(control))
    if np.any(np.diff(control) <= 0):
        raise ValueError("control is not strictly increasing")
    if not control[0] <= centre <= control[-1]:
        raise ValueError(f"centre {centre} lies outside the sweep")
    at_centre = np.interp(centre, control, current)
    if not at_centre > 0:
        raise ValueError("the current at the centre must be positive")
    return 100.0 * float(np.max(np.abs(current / at_centre - 1.0)))


def mismatch_pct(up, down):
    """Largest up-down difference over the sweep, in percent of the mean
    of the two at the same point."""
    up = _curve("up", up)
    down = _curve("down", down, len(up))
    if np.any(up <= 0) or np.any(down <= 0):
        raise ValueError("up and down currents must be positive")
    return 100.0 * float(np.max(np.abs(up - down) / (0.5 * (up + down))))


# ----------------------------------------------------------------------------
# Spurs, jitter and pushing
# ----------------------------------------------------------------------------

def _uniform(time, samples):
    """Samples on an even grid of as many points as given."""
    time = _edges("time", time)
    samples = _curve("samples", samples, len(time))
    if len(time) < 16:
        raise ValueError("at least 16 samples are needed")
    grid = np.linspace(time[0], time[-1], len(time))
    return grid, np.interp(grid, time, samples)


def amplitude_spectrum(time, samples):
    """Frequency and peak amplitude of each tone in a record.

    A flat-top window holds a tone's amplitude to 0.1 dB wherever it falls
    between bins. Non-uniform samples are interpolated onto an even grid
    first."""
    from scipy.signal import windows

    grid, values = _uniform(time, samples)
    step = grid[1] - grid[0]
    window = windows.flattop(len(values), sym=False)
    spectrum = np.fft.rfft((values - np.mean(values)) * window)
    frequency = np.fft.rfftfreq(len(values), step)
    return frequency, 2.0 * np.abs(spectrum) / np.sum(window)


def spur_dbc(time, samples, low, high, gain=None):
    """Largest spur with its offset between `low` and `high` (Hz), in dBc.

    samples is the output phase in radians, or, when gain (Hz/V) is given,
    the oscillator's control voltage. A phase tone of peak b puts a
    sideband of b/2 beside the carrier (narrow-band FM). A control tone of
    peak V at f gives b = gain V / f. Returns (dBc, offset in Hz)."""
    if not 0 < low < high:
        raise ValueError("the band must satisfy 0 < low < high")
    frequency, amplitude = amplitude_spectrum(time, samples)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 1:
        raise ValueError("the record resolves no bin inside the band")
    if gain is not None:
        if not gain > 0:
            raise ValueError("gain must be positive")
        amplitude = gain * amplitude / np.where(frequency > 0, frequency, np.inf)
    index = np.nonzero(inside)[0]
    peak = index[np.argmax(amplitude[index])]
    if not amplitude[peak] > 0:
        raise ValueError("no spur in the band")
    return 20.0 * np.log10(amplitude[peak] / 2.0), float(frequency[peak])


def integrate_psd(frequency, psd, low, high):
    """Integral of a one-sided PSD from low to high.

    Each interval is integrated as a power law between its end points, which
    is exact for 1/f^n segments; an interval with a zero end is taken as a
    straight line."""
    frequency = _edges("frequency", frequency)
    psd = _curve("psd", psd, len(frequency))
    if np.any(psd < 0):
        raise ValueError("psd must not be negative")
    if not (frequency[0] > 0 and frequency[0] <= low < high <= frequency[-1]):
        raise ValueError(f"band {low:g} to {high:g} Hz lies outside the grid")

    def at(point):
        index = int(np.clip(np.searchsorted(frequency, point) - 1, 0, len(frequency) - 2))
        f1, f2 = frequency[index], frequency[index + 1]
        s1, s2 = psd[index], psd[index + 1]
        if s1 > 0 and s2 > 0:
            return s1 * np.exp(np.log(s2 / s1) * np.log(point / f1) / np.log(f2 / f1))
        return s1 + (s2 - s1) * (point - f1) / (f2 - f1)

    inner = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inner], [high]))
    s = np.concatenate(([at(low)], psd[inner], [at(high)]))
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 > 0 and s2 > 0:
            slope = np.log(s2 / s1) / np.log(f2 / f1)
            if abs(slope + 1.0) < 1e-9:
                total += s1 * f1 * np.log(f2 / f1)
            else:
                total += s1 * f1 / (slope + 1.0) * ((f2 / f1) ** (slope + 1.0) - 1.0)
        else:
            total += 0.5 * (s1 + s2) * (f2 - f1)
    return total


def jitter_rms(frequency, phase_psd, carrier, low=10e3, high=30e6):
    """RMS jitter (s) of a carrier whose one-sided phase PSD is phase_psd
    (rad^2/Hz), integrated from low to high."""
    if not carrier > 0:
        raise ValueError("carrier must be positive")
    return np.sqrt(integrate_psd(frequency, phase_psd, low, high)) / (2 * np.pi * carrier)


def pushing_slope(supply, frequency):
    """Least-squares slope of frequency against supply (Hz/V)."""
    supply = _curve("supply", supply)
    frequency = _curve("frequency", frequency, len(supply))
    if np.ptp(supply) <= 0:
        raise ValueError("supply must take at least two values")
    return float(np.polyfit(supply, frequency, 1)[0])


def worst_pushing(curves):
    """The band with the largest pushing magnitude.

    curves maps a band to its (supply, frequency) points. Returns
    (band, slope in Hz/V), the slope with its sign."""
    if not curves:
        raise ValueError("no curves given")
    slopes = {band: pushing_slope(*points) for band, points in curves.items()}
    band = max(slopes, key=lambda key: abs(slopes[key]))
    return band, slopes[band]


# ----------------------------------------------------------------------------
# Periodic ripple
# ----------------------------------------------------------------------------

def periodic_tones(time, samples, period, harmonics=2, points=256):
    """Peak amplitude of the first `harmonics` multiples of 1/period, and
    the linear drift (units/s), over the last whole periods of a record.

    The drift is the slope of the per-period means, where the periodic part
    averages out exactly, and is removed before a rectangular DFT whose
    bins fall on the harmonics. Raises ValueError for garbled samples or
    fewer than two whole periods."""
    time, samples = paired("time", time, "samples", samples)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    if not period > 0:
        raise ValueError("period must be positive")
    if not 1 <= harmonics < points // 2:
        raise ValueError(f"harmonics must lie in 1 .. {points // 2 - 1}")
    cycles = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if cycles < 2:
        raise ValueError("the record holds fewer than two whole periods")

    start = time[-1] - cycles * period
    grid = start + period * np.arange(cycles * points) / points
    values = np.interp(grid, time, samples)
    centres = grid.reshape(cycles, points).mean(axis=1)
    means = values.reshape(cycles, points).mean(axis=1)
    drift = float(np.polyfit(centres, means, 1)[0])

    spectrum = np.fft.rfft(values - drift * (grid - start)) / len(values)
    amplitudes = [2.0 * float(np.abs(spectrum[k * cycles])) for k in range(1, harmonics + 1)]
    return amplitudes, drift


def tone_dbc(amplitude, offset, gain):
    """Sideband in dBc of a control tone of peak `amplitude` (V) at
    `offset` (Hz) on an oscillator of `gain` (Hz/V), narrow-band FM."""
    if not (amplitude > 0 and offset > 0 and gain > 0):
        raise ValueError("amplitude, offset and gain must be positive")
    return 20.0 * np.log10(gain * amplitude / (2.0 * offset))


# ----------------------------------------------------------------------------
# Frequency deviation
# ----------------------------------------------------------------------------

def cycle_frequencies(time, value, minimum=8):
    """Frequency of every whole cycle of a carrier centred on zero.

    Each cycle runs from one rising zero crossing to the next. Returns the
    cycle's middle time and its frequency (1 / period). Raises ValueError
    for garbled samples or fewer than `minimum` whole cycles."""
    edges = crossings(time, value, 0.0, rising=True, minimum=minimum + 1)
    return 0.5 * (edges[:-1] + edges[1:]), 1.0 / np.diff(edges)


def tone_amplitudes(time, samples, tones, condition=1e3):
    """Complex amplitude of each tone in a record sampled at any times.

    The record is fitted by least squares to an offset, a linear drift and
    a_k sin(2 pi f_k t) + b_k cos(2 pi f_k t) for each tone f_k (Hz, time
    in seconds from zero). Tone k is returned as a_k + j b_k, whose
    magnitude is the peak deviation and whose angle is the lead over a sine
    of zero phase, so the ratio of two such amplitudes is a transfer with
    its phase. Raises ValueError for garbled samples, a tone that is not
    positive, or tones that the record cannot tell apart from each other or
    from the drift (too short a record)."""
    time, samples = paired("time", time, "samples", samples)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    tones = np.atleast_1d(np.asarray(tones, dtype=float))
    if tones.ndim != 1 or len(tones) == 0 or not np.all(np.isfinite(tones)):
        raise ValueError("tones must be a non-empty list of frequencies")
    if np.any(tones <= 0) or len(set(tones)) != len(tones):
        raise ValueError("tones must be positive and distinct")
    if len(time) < 2 * len(tones) + 4:
        raise ValueError(f"{len(time)} samples cannot hold {len(tones)} tones")

    centre = 0.5 * (time[0] + time[-1])
    columns = [np.ones_like(time), (time - centre) / (time[-1] - time[0])]
    for tone in tones:
        columns += [np.sin(2 * np.pi * tone * time), np.cos(2 * np.pi * tone * time)]
    matrix = np.column_stack(columns)
    if np.linalg.cond(matrix) > condition:
        raise ValueError("the record is too short to tell the tones apart")
    solution = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return {float(tone): complex(solution[2 + 2 * k], solution[3 + 2 * k])
            for k, tone in enumerate(tones)}


# ----------------------------------------------------------------------------
# Envelope
# ----------------------------------------------------------------------------

ENVELOPE_TOLERANCE = 0.002


def _vertex(time, value, index):
    """Extreme of the parabola through samples index - 1 .. index + 1."""
    t = time[index - 1:index + 2] - time[index]
    y = value[index - 1:index + 2]
    slope_left = (y[1] - y[0]) / (t[1] - t[0])
    slope_right = (y[2] - y[1]) / (t[2] - t[1])
    curvature = (slope_right - slope_left) / (t[2] - t[0])
    if curvature == 0:
        return y[1]
    # y(t) = y1 + s t + c t^2 with s the slope at the middle sample
    slope = slope_left + curvature * (t[1] - t[0])
    return y[1] - slope ** 2 / (4 * curvature)


def cycle_amplitudes(time, value, minimum=4):
    """Half the peak-to-peak value of every whole cycle of a carrier
    centred on zero, each cycle from one rising zero crossing to the next.

    Each peak is refined by the parabola through its sample and the two
    beside it, since at 50 samples a cycle the bare samples miss the peak
    by up to 0.2 %. Returns the cycles' start times and amplitudes. Raises
    ValueError for garbled samples or fewer than `minimum` cycles."""
    time, value = paired("time", time, "value", value)
    edges = crossings(time, value, 0.0, rising=True, minimum=minimum + 1)
    bounds = np.searchsorted(time, edges)
    amplitudes = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first < 4:
            raise ValueError("fewer than four samples in a cycle")
        segment = slice(first, last)
        top = first + int(np.argmax(value[segment]))
        bottom = first + int(np.argmin(value[segment]))
        high = _vertex(time, value, top) if first < top < len(time) - 1 else value[top]
        low = _vertex(time, value, bottom) if first < bottom < len(time) - 1 else value[bottom]
        amplitudes.append(0.5 * (high - low))
    amplitudes = np.array(amplitudes)
    if np.any(amplitudes <= 0):
        raise ValueError("a cycle has no swing")
    return edges[:-1], amplitudes


def envelope_motion(amplitudes):
    """Spread of the cycle amplitudes, largest less smallest, over their
    mean."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or len(amplitudes) < 2 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("two or more finite amplitudes are needed")
    if np.any(amplitudes <= 0):
        raise ValueError("amplitudes must be positive")
    return float((amplitudes.max() - amplitudes.min()) / amplitudes.mean())


def settling_time(starts, amplitudes, final, tolerance=ENVELOPE_TOLERANCE):
    """Start of the first cycle from which every cycle amplitude stays
    within half of `tolerance` of `final`. Raises ValueError when the last
    cycle is still outside."""
    starts, amplitudes = paired("starts", starts, "amplitudes", amplitudes)
    if not (final > 0 and tolerance > 0):
        raise ValueError("final amplitude and tolerance must be positive")
    outside = np.nonzero(np.abs(amplitudes / final - 1) > tolerance / 2)[0]
    if len(outside) == 0:
        return float(starts[0])
    if outside[-1] == len(amplitudes) - 1:
        raise ValueError("the envelope has not settled by the last cycle")
    return float(starts[outside[-1] + 1])
