# ----------------------------------------------------------------------------
# noise.py  Jitter budget by source, supply jitter and fractional spur
# ----------------------------------------------------------------------------
"""Noise budget of the synthesizer, from simulated sensitivities and device
noise.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every random jitter here is an estimate: a sensitivity
simulated in a noiseless run (the oscillator's impulse sensitivity
function, the frequency sensitivity of each bias node, an edge's slew, the
loop's transfers) times a device noise density that the kit's models give
at the bias points of the run (.noise, or the PSP model's own noise terms
sid and sfl read at every time point of the oscillator's cycle). No jitter
is read from the edges of a noiseless run.

Noise that enters at the tank (tank, pair, feed channel noise and flicker)
goes through the impulse sensitivity function. Noise on the bias nodes
that reach the tank goes mostly through the amplitude and the varactors'
AM-to-FM slope, which charge kicks miss, so those nodes enter through
their frequency sensitivity measured by DC offsets and by sine tones.

The model bench calls, at each corner::

    sources = noise.measure_sources(corner, code, control, pump_current,
                                    mismatch, bleed, trim)          # about 5.5 CPU-min
    loop = loopmodel.Loop(pump_current, gain, modulus, filter_values)
    budget = noise.jitter_budget(sources, loop)                    # about 2 s
    dj = noise.supply_dj(loop, sources.bias.pushing, sources.path.delay_pushing,
                         sources.carrier)
    spur = noise.frac_spur_dbc(loop, mismatch, bleed, sources.reset_width)  # about 1 s

budget.total_ps is model.jitter_ps, dj.at(10e6) is model.supply_dj_ps and
spur.dbc is model.frac_spur_dbc. budget.table() lists every line and
sources.bias.table() the bias nodes' sensitivities.
"""

import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure
from . import oscillator as osc
from .spice import ROOT, SimulationError, read_table, run_deck

BOLTZMANN = 1.380649e-23
REFERENCE = 125e6
FRAC = 713032                       # 2.96 GHz: 23 + FRAC / 2**20 = 23.68
INT_PART = 23
LOW, HIGH = 10e3, 30e6
GRID = np.logspace(3, 8, 251)

# Nodes and devices of the oscillator core that the noise deck reaches
DRAIN = "xcore.drain_p"
PAIR = "n.xcore.xpairp.nsg13_lv_nmos"
FEED = "n.xcore.xpfp.nsg13_lv_pmos"

# Impulse sensitivity run
KICK_CHARGE = 5e-15                 # about 1 % of the tank's swing charge
KICK_EDGE = 1e-12
KICK_PAIRS = 24
KICK_SPACING = 8                    # oscillator cycles between kicks
SETTLE = 10e-9
STEPS_PER_CYCLE = 150


# ----------------------------------------------------------------------------
# Oscillator: impulse sensitivity and device noise
# ----------------------------------------------------------------------------

def oscillator_deck(corner, code, control, name):
    """One ngspice run: the period, then one transient with KICK_PAIRS pairs
    of opposite charge kicks into the p drain that also records the pair's
    and the feed's noise terms, then .noise across the tank with the core
    off.

    The positive kick of pair j and its negative partner sit at the same
    phase, j / KICK_PAIRS of a cycle, KICK_SPACING cycles apart, so the
    difference of their phase steps is free of any error in the period and
    of the kick's second-order term."""
    # A zero pulse width would hold the source at its peak, so the kick is a
    # trapezoid of three equal parts whose area is peak x 2 edges.
    peak = KICK_CHARGE / (2 * KICK_EDGE)
    pairs, spacing = KICK_PAIRS, KICK_SPACING
    saved = " ".join(f"@{device}[{value}]" for device in (PAIR, FEED)
                     for value in ("sid", "sfl", "gm"))
    return f"""oscillator noise code {code} control {control}
{corner.includes()}
{osc.circuit(code, control)}
ikickp 0 {DRAIN} pulse(0 {peak:.4g} 1 {KICK_EDGE} {KICK_EDGE} {KICK_EDGE} 1)
ikickn {DRAIN} 0 pulse(0 {peak:.4g} 1 {KICK_EDGE} {KICK_EDGE} {KICK_EDGE} 1)
itank open_n open_p dc 0 ac 1
.options method=trap
.control

* ---- period -----------------------------------------------------------------
tran 4p 10n 0 4p
meas tran first when v(open_p)=v(open_n) rise=1 td=5n
meas tran last when v(open_p)=v(open_n) rise=11 td=5n
setplot const
let period = (tran1.last - tran1.first) / 10
echo "osc_period = $&period"
destroy tran1

* ---- kicked transient -------------------------------------------------------
let start = {SETTLE}
let spacing = (2 * {spacing} + 1 / {pairs}) * period
let partner = start + {spacing} * period
let stop = start + {pairs} * spacing + {spacing} * period
let step = period / {STEPS_PER_CYCLE}
alter @ikickp[pulse] = [ 0 {peak:.4g} $&start {KICK_EDGE} {KICK_EDGE} {KICK_EDGE} $&spacing ]
alter @ikickn[pulse] = [ 0 {peak:.4g} $&partner {KICK_EDGE} {KICK_EDGE} {KICK_EDGE} $&spacing ]
save v(open_p) v(open_n) {saved}
tran $&step $&stop 0 $&step
let tank = v(open_p) - v(open_n)
wrdata {name}.tank tank
wrdata {name}.devices {saved}
echo "osc_start = $&start"
echo "osc_spacing = $&spacing"
echo "osc_partner = $&partner"
setplot const
destroy tran2

* ---- tank noise, core off ---------------------------------------------------
save all
alter venable dc = 0
op
let low = 0.995 / period
let high = 1.005 / period
noise v(open_p, open_n) itank lin 3 $&low $&high 1
wrdata {name}.tanknoise noise1.inoise_spectrum
echo "osc_noise_done = 1"
.endc
.end
"""


@dataclass
class Sensitivity:
    """Impulse sensitivity function of the oscillator at the p drain.

    h(x) in rad/C at phase x (cycles, 0 at the tank's rising zero
    crossing), as a Fourier series of `coefficients` (a0, a1, b1, a2, b2,
    ...). phases and values are the measured pairs it was fitted to."""
    period: float
    start: float
    coefficients: np.ndarray
    phases: np.ndarray
    values: np.ndarray
    common: np.ndarray

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        value = np.full(phase.shape, self.coefficients[0])
        for harmonic in range(1, (len(self.coefficients) - 1) // 2 + 1):
            angle = 2 * np.pi * harmonic * phase
            value = value + self.coefficients[2 * harmonic - 1] * np.cos(angle) \
                + self.coefficients[2 * harmonic] * np.sin(angle)
        return value


def fit_series(phases, values, harmonics):
    """Least-squares Fourier series of `harmonics` harmonics through samples
    of a periodic function (phase in cycles)."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values) or len(values) < 2 * harmonics + 2:
        raise ValueError(f"{len(values)} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for harmonic in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * harmonic * phases),
                    np.sin(2 * np.pi * harmonic * phases)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the phases do not cover the cycle")
    return np.linalg.lstsq(matrix, values, rcond=None)[0]


def kick_times(start, spacing, partner, pairs):
    """Times of the positive and of the negative kicks, pair by pair."""
    index = np.arange(pairs)
    return start + index * spacing, partner + index * spacing


def phase_steps(crossings, period, reference, kicks, stop, window=3):
    """Phase (rad) of the oscillation just before each kick and at the end.

    The phase is read from the last `window` rising crossings before each
    time, against a grid of `period` through `reference` (a crossing before
    the first kick). A later edge is a negative phase."""
    crossings = np.asarray(crossings, dtype=float)
    phases = []
    for time in list(kicks) + [stop]:
        before = crossings[crossings < time - 0.25 * period][-window:]
        if len(before) < window:
            raise SimulationError("too few tank crossings between kicks")
        offset = before - reference
        cycles = np.rint(offset / period)
        phases.append(-2 * np.pi * np.mean(offset - cycles * period) / period)
    return np.array(phases)


def sensitivity_from_kicks(time, tank, period, start, spacing, partner,
                           pairs=KICK_PAIRS, charge=KICK_CHARGE, harmonics=6):
    """The ISF from a transient with pairs of opposite kicks (see
    oscillator_deck). Each pair gives h = (step+ - step-) / (2 charge) at
    its phase. The half-sum of the two steps (the term even in the charge,
    plus any drift) is kept as `common` for inspection."""
    crossings = measure.crossings(time, tank, 0.0, rising=True, minimum=20)
    positive, negative = kick_times(start, spacing, partner, pairs)
    early = crossings[(crossings > start - 12 * period) & (crossings < start - 0.25 * period)]
    if len(early) < 6:
        raise SimulationError("too few tank crossings before the first kick")
    period = np.polyfit(np.arange(len(early)), early, 1)[0]
    reference = early[-1]

    order = np.argsort(np.concatenate((positive, negative)))
    kicks = np.concatenate((positive, negative))[order]
    stop = kicks[-1] + (KICK_SPACING - 0.5) * period
    if crossings[-1] < stop:
        raise SimulationError("the record ends before the last kick has settled")
    before = phase_steps(crossings, period, reference, kicks, stop)
    steps = np.diff(before)
    at = ((kicks - reference) / period + before[:-1] / (2 * np.pi)) % 1.0

    step = np.empty(2 * pairs)
    phase = np.empty(2 * pairs)
    step[order], phase[order] = steps, at
    rising, falling = step[:pairs], step[pairs:]
    # The oscillator still drifts slowly (the varactor bias filter settles
    # over a microsecond), and a drift that changes from one segment to the
    # next does not cancel in the pair. The slope of the pairs' common term
    # against time gives that change, which is put back.
    common = 0.5 * (rising + falling)
    trend = np.polyder(np.polyfit(positive - start, common, 3))
    change = np.polyval(trend, positive - start) * (negative - positive)
    values = (rising - falling + change) / (2 * charge)
    phases = phase[:pairs]
    coefficients = fit_series(phases, values, harmonics)
    return Sensitivity(period, start, coefficients, phases, values, common)


# ----------------------------------------------------------------------------
# Bias nodes: frequency sensitivity and noise density
# ----------------------------------------------------------------------------

# Bias nodes that reach the tank. Each gets its own tones, all multiples of
# 2.5 MHz so that the 0.4 us record holds whole cycles of every one, and
# the three budget nodes get the lowest, where their lines weigh most.
# 22.5 and 30 MHz are left empty and read as the measurement's floor.
BIAS_NODES = {
    "feed_gate":     "xcore.feed_gate",
    "cascode_gate":  "xcore.cascode_gate",
    "mirror":        "xcore.mirror",
    "varactor_bias": "vbias_var",
}
BIAS_TONES = {
    "feed_gate":     (5.0e6, 12.5e6, 25.0e6),
    "cascode_gate":  (7.5e6, 20.0e6),
    "mirror":        (17.5e6, 27.5e6),
    "varactor_bias": (2.5e6, 15.0e6),
}
BIAS_SWING = {                      # aimed tone amplitude at the node (V)
    "feed_gate":     1e-3,
    "cascode_gate":  2e-3,
    "mirror":        3e-3,
    "varactor_bias": 2e-3,
}
QUIET_TONES = (22.5e6, 30.0e6)

# The mirror reaches the tank only through the feed gate's filter, whose
# .noise density already holds the mirror's noise, so it is no line of its own.
BIAS_LINES = {
    "feed_gate":     "osc_feed_gate",
    "cascode_gate":  "osc_cascode_gate",
    "varactor_bias": "osc_varactor_bias",
}

# Sine run. The tank and the varactor gates settle from the start-up kick
# for about 30 ns. After a 10 ns settle that transient put about 8 kHz of
# deviation into every tone (9 % on the varactor bias at 2.5 MHz), after
# 40 ns about 1.5 kHz.
RIPPLE_TONE = 10e6
RIPPLE_SIZE = 10e-3
TONE_SETTLE = 40e-9
TONE_RECORD = 0.4e-6
TONE_STEP = 1 / (50 * 2.96e9)
NODE_LEAST = 0.2e-3                 # a node whose tone is smaller has not moved

# DC offset runs
OFFSET_SIZE = 2e-3
OFFSET_SETTLE = 20e-9               # the varactor gates' 21 kohm settle in about 20 ns
OFFSET_STOP = 30e-9


def probe_deck(corner, code, control, name):
    """The oscillator at its operating point: each bias node's impedance
    (.ac with a unit current into that node alone) and its noise density
    (one .noise for each node's output)."""
    probes = "\n".join(f"iprobe_{node} 0 {net} dc 0 ac 0" for node, net in BIAS_NODES.items())
    lines = ["op"]
    for node, net in BIAS_NODES.items():
        lines += [f"alter @iprobe_{node}[acmag] = 1",
                  "ac dec 10 1 100meg",
                  f"wrdata {name}.impedance_{node} mag(v({net}))",
                  f"alter @iprobe_{node}[acmag] = 0",
                  "destroy all"]
    # ngspice names the k-th noise run's spectrum noise(2k - 1)
    for count, (node, net) in enumerate(BIAS_NODES.items()):
        lines += [f"noise v({net}) iprobe_{node} dec 10 1k 100meg",
                  f"wrdata {name}.density_{node} noise{2 * count + 1}.onoise_spectrum"]
    return f"""bias node impedance and noise code {code} control {control}
{corner.includes()}
{osc.circuit(code, control, kick=False)}
{probes}
.control
{chr(10).join(lines)}
echo "probe_done = 1"
.endc
.end
"""


def read_probes(folder, name):
    """Impedance magnitude (ohm) and noise density (V^2/Hz) of every bias
    node, each as (frequency, values)."""
    impedance, density = {}, {}
    for node in BIAS_NODES:
        table = read_table(Path(folder) / f"{name}.impedance_{node}", ["impedance"])
        if not (np.all(np.isfinite(table["impedance"])) and np.all(table["impedance"] > 0)):
            raise SimulationError(f"{name}: the impedance of {node} is not positive")
        impedance[node] = (table["time"], table["impedance"])
        density[node] = noise_table(Path(folder) / f"{name}.density_{node}")
    return impedance, density


def impedance_at(impedance, frequency):
    """|Z| (ohm) of one node at `frequency`, 0 for DC (the sweep's first point)."""
    points, values = impedance
    if frequency <= 0:
        return float(values[0])
    return float(np.exp(np.interp(np.log(frequency), np.log(points), np.log(values))))


def with_ripple(circuit, size=RIPPLE_SIZE, frequency=RIPPLE_TONE):
    """The oscillator circuit with a sine of `size` (V peak) on its supply
    and on every code source that is on. The register drives the code lines
    from its rail through the code_filter cell, and the enables ride with
    the supply too, as in the static pushing run."""
    ripple = f" sin({{vdd}} {size:.4g} {frequency:.6e})"
    circuit, count = re.subn(r"^(vsupply vdd 0 dc \{vdd\})$", r"\1" + ripple, circuit,
                             flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("ripple: the oscillator circuit has no vsupply line at {vdd}")
    circuit = re.sub(r"^(v(?:biasenable|enable) \S+ 0 dc \{vdd\})$", r"\1" + ripple, circuit,
                     flags=re.MULTILINE)
    return re.sub(r"^(vcode\d+ code_in\d+ 0 dc \{vdd\})$", r"\1" + ripple, circuit,
                  flags=re.MULTILINE)


def tone_deck(corner, code, control, impedance, name):
    """One transient of the oscillator with the supply ripple and the bias
    nodes' tones, each current sized from the node's impedance to give
    BIAS_SWING there. Writes the tank, the supply and every bias node."""
    sources = []
    for node, net in BIAS_NODES.items():
        for index, tone in enumerate(BIAS_TONES[node]):
            current = BIAS_SWING[node] / impedance_at(impedance[node], tone)
            sources.append(f"itone_{node}_{index} 0 {net} dc 0 sin(0 {current:.4e} {tone:.6e})")
    nets = " ".join(f"v({net})" for net in BIAS_NODES.values())
    stop = TONE_SETTLE + TONE_RECORD
    return f"""bias node tones code {code} control {control}
{corner.includes()}
{with_ripple(osc.circuit(code, control))}
{chr(10).join(sources)}
.options method=trap
.save v(open_p) v(open_n) v(vdd) {nets}
.control
tran 4p {stop:.4e} 0 {TONE_STEP:.4e}
wrdata {name}.tones v(open_p)-v(open_n) v(vdd) {nets}
echo "tones_done = 1"
.endc
.end
"""


def offset_deck(corner, code, control, impedance, name):
    """Point 0 at rest, then point k with a DC current into the k-th bias
    node alone, sized for OFFSET_SIZE there. Each point starts from its own
    operating point, so the filtered nodes begin at their new level."""
    sources = "\n".join(f"ioffset_{node} 0 {net} dc 0" for node, net in BIAS_NODES.items())
    nets = " ".join(f"v({net})" for net in BIAS_NODES.values())
    lines = []
    for index, node in enumerate((None,) + tuple(BIAS_NODES)):
        if node:
            current = OFFSET_SIZE / impedance_at(impedance[node], 0)
            lines.append(f"alter ioffset_{node} dc = {current:.4e}")
        lines += [f"tran 4p {OFFSET_STOP:.4e} 0 {TONE_STEP:.4e}",
                  f"wrdata {name}_{index}.offset v(open_p)-v(open_n) {nets}",
                  "destroy all"]
        if node:
            lines.append(f"alter ioffset_{node} dc = 0")
    return f"""bias node offsets code {code} control {control}
{corner.includes()}
{osc.circuit(code, control)}
{sources}
.options method=trap
.save v(open_p) v(open_n) {nets}
.control
{chr(10).join(lines)}
echo "offsets_done = 1"
.endc
.end
"""


@dataclass
class ToneReading:
    """One bias node at one of its tones: the node's complex amplitude (V),
    the tank's frequency deviation (Hz) and their ratio (Hz/V)."""
    swing: complex
    deviation: complex

    @property
    def sensitivity(self):
        return self.deviation / self.swing


def tone_sensitivities(time, tank, records, tones, quiet=(), least=NODE_LEAST):
    """Sensitivity of each node at each of its own tones.

    records maps each node to its voltage on `time`, tones each node to its
    tones (Hz). The tank's frequency, cycle by cycle, and every record are
    fitted to all the tones at once (and to the quiet ones, which no node
    carries). Returns ({node: {tone: ToneReading}}, {node: {tone: complex
    amplitude (V)}} at every tone, {quiet tone: deviation (Hz)}). Raises
    ValueError for garbled samples, a tone given twice, a node without a
    record, or a node whose own tone is below `least` (V)."""
    every = [float(tone) for node in tones for tone in tones[node]]
    everything = every + [float(tone) for tone in quiet]
    if not every:
        raise ValueError("no tones given")
    if len(set(everything)) != len(everything):
        raise ValueError("a tone is given twice")
    missing = [node for node in tones if node not in records]
    if missing:
        raise ValueError(f"no record of {', '.join(missing)}")

    middle, frequency = measure.cycle_frequencies(time, tank)
    deviation = measure.tone_amplitudes(middle, frequency, everything)
    readings, swings = {}, {}
    for node, own in tones.items():
        swings[node] = measure.tone_amplitudes(time, records[node], everything)
        readings[node] = {}
        for tone in own:
            swing = swings[node][float(tone)]
            if not abs(swing) >= least:
                raise ValueError(f"{node} does not move at {tone / 1e6:.2f} MHz "
                                 f"({abs(swing) * 1e3:.3g} mV)")
            readings[node][float(tone)] = ToneReading(swing, deviation[float(tone)])
    return readings, swings, {float(tone): deviation[float(tone)] for tone in quiet}


def offset_sensitivity(rest, moved, least=NODE_LEAST):
    """Sensitivity (Hz/V) from two settled points, each (frequency, node
    voltage). Raises ValueError when the node moved less than `least`."""
    (frequency_rest, voltage_rest), (frequency_moved, voltage_moved) = rest, moved
    values = np.array([frequency_rest, voltage_rest, frequency_moved, voltage_moved], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("an offset point holds NaN or infinite values")
    step = voltage_moved - voltage_rest
    if not abs(step) >= least:
        raise ValueError(f"the node moved {step * 1e3:.3g} mV")
    return float((frequency_moved - frequency_rest) / step)


def sensitivity_curve(dc, tones, low=GRID[0]):
    """|K(f)| (Hz/V) from the DC sensitivity and the tones' {tone: complex
    K}, interpolated in log frequency. The DC value stands at `low`, the
    budget's lowest frequency, and the highest tone's value holds above it."""
    if not np.isfinite(dc):
        raise ValueError("the DC sensitivity is not finite")
    if not tones:
        raise ValueError("no tone sensitivities")
    points = sorted((float(tone), abs(value)) for tone, value in tones.items())
    frequency = np.array([low] + [tone for tone, _ in points])
    magnitude = np.array([abs(dc)] + [value for _, value in points])
    if not (np.all(np.isfinite(magnitude)) and np.all(np.diff(frequency) > 0)):
        raise ValueError(f"tones must be finite and lie above {low:g} Hz")

    def curve(f):
        return np.interp(np.log(np.asarray(f, dtype=float)), np.log(frequency), magnitude)
    return curve


def bias_line(frequency, density, dc, tones):
    """Free-running phase noise (rad^2/Hz, one-sided) of one bias node of
    noise density `density` (V^2/Hz on `frequency`): a frequency deviation
    K v has phase 2 pi K v / (2 pi f), so S_phi(f) = S_v(f) |K(f)|^2 / f^2."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise ValueError("the noise density must be positive and finite")
    curve = sensitivity_curve(dc, tones)

    def line(f):
        f = np.asarray(f, dtype=float)
        psd = np.exp(np.interp(np.log(f), np.log(frequency), np.log(density)))
        return psd * curve(f) ** 2 / f ** 2
    return line


def read_tones(folder, name):
    """Sensitivities at every tone, node swings and the supply pushing from
    the tone run."""
    columns = ["tank", "supply"] + list(BIAS_NODES)
    table = increasing(read_table(Path(folder) / f"{name}.tones", columns))
    keep = table["time"] >= TONE_SETTLE
    time = table["time"][keep]
    records = {node: table[node][keep] for node in BIAS_NODES}
    records["supply"] = table["supply"][keep]
    tones = dict(BIAS_TONES, supply=(RIPPLE_TONE,))
    try:
        return tone_sensitivities(time, table["tank"][keep], records, tones, QUIET_TONES)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error


def read_offsets(folder, name):
    """DC sensitivity (Hz/V) of every bias node from the offset runs."""
    columns = ["tank"] + list(BIAS_NODES)
    points = []
    for index in range(len(BIAS_NODES) + 1):
        table = increasing(read_table(Path(folder) / f"{name}_{index}.offset", columns))
        keep = table["time"] >= OFFSET_SETTLE
        try:
            rises = measure.crossings(table["time"][keep], table["tank"][keep], 0.0,
                                      rising=True, minimum=10)
        except ValueError as error:
            raise SimulationError(f"{name}_{index}: {error}") from error
        frequency = (len(rises) - 1) / (rises[-1] - rises[0])
        points.append((frequency, {node: float(np.mean(table[node][keep])) for node in BIAS_NODES}))
    rest_frequency, rest = points[0]
    result = {}
    for (frequency, moved), node in zip(points[1:], BIAS_NODES):
        try:
            result[node] = offset_sensitivity((rest_frequency, rest[node]),
                                              (frequency, moved[node]))
        except ValueError as error:
            raise SimulationError(f"{name}: {node}: {error}") from error
    return result, rest_frequency


@dataclass
class BiasReadings:
    """Every bias node's sensitivity (Hz/V) at DC and at its tones, its
    noise density, and the supply pushing at RIPPLE_TONE from the same
    tone run."""
    dc: dict                        # node: Hz/V, signed
    tones: dict                     # node: {tone: ToneReading}
    swings: dict                    # node: {tone: complex V}, every tone
    density: dict                   # node: (frequency, V^2/Hz)
    pushing: complex                # Hz/V at RIPPLE_TONE
    floor: dict                     # quiet tone: deviation (Hz)
    kick: float = float("nan")      # feed gate, Hz/V, from the ISF

    def sensitivity(self, node, frequency):
        """|K| (Hz/V) at `frequency`, interpolated as in the budget."""
        tones = {tone: reading.sensitivity for tone, reading in self.tones[node].items()}
        return float(sensitivity_curve(self.dc[node], tones)(frequency))

    def highest(self, node):
        """|K| (Hz/V) at the node's highest tone."""
        return abs(self.tones[node][max(self.tones[node])].sensitivity)

    def filter_response(self, tone):
        """Feed gate over mirror at one of the mirror's tones (complex)."""
        return self.swings["feed_gate"][tone] / self.swings["mirror"][tone]

    def lines(self):
        result = {}
        for node, name in BIAS_LINES.items():
            tones = {tone: reading.sensitivity for tone, reading in self.tones[node].items()}
            result[name] = bias_line(*self.density[node], self.dc[node], tones)
        return result

    def table(self):
        rows = ["bias node sensitivity, |K| in MHz/V and phase at each tone (node swing)",
                f"{'node':<15}{'DC':>9}  tones"]
        for node in BIAS_NODES:
            cells = [f"{tone / 1e6:5.1f} MHz {abs(reading.sensitivity) / 1e6:7.1f} "
                     f"{np.degrees(np.angle(reading.sensitivity)):+5.0f} deg "
                     f"({abs(reading.swing) * 1e3:.2f} mV)"
                     for tone, reading in sorted(self.tones[node].items())]
            rows.append(f"{node:<15}{self.dc[node] / 1e6:+9.1f}  " + "   ".join(cells))
        rows.append(f"feed gate at 10 MHz {self.sensitivity('feed_gate', 10e6) / 1e6:.1f} MHz/V "
                    f"(interpolated), from the kicks {self.kick / 1e6:+.1f} MHz/V")
        for tone in sorted(self.tones["mirror"]):
            response = self.filter_response(tone)
            expected = self.sensitivity("feed_gate", tone) * abs(response)
            rows.append(f"mirror at {tone / 1e6:.1f} MHz: "
                        f"{abs(self.tones['mirror'][tone].sensitivity) / 1e6:.2f} MHz/V, "
                        f"feed gate x filter {expected / 1e6:.2f} MHz/V "
                        f"(filter {abs(response):.4f})")
        rows.append(f"supply at {RIPPLE_TONE / 1e6:.0f} MHz: {abs(self.pushing) / 1e6:.1f} MHz/V "
                    f"{np.degrees(np.angle(self.pushing)):+.0f} deg")
        rows.append("deviation floor (empty tones): " + ", ".join(
            f"{abs(value) / 1e3:.1f} kHz at {tone / 1e6:.1f} MHz"
            for tone, value in sorted(self.floor.items())))
        return "\n".join(rows)


# ----------------------------------------------------------------------------
# Pump, reference buffer and divider path
# ----------------------------------------------------------------------------

PUMP_STATES = {"idle": (0, 0), "up": (1, 0), "down": (0, 1)}
PUSH_STEP = 0.03                    # supply steps of the delay runs (V)
DELAY_STOP = 20e-9
DELAY_STEP = 10e-12                 # 5 ps moved the delay slopes by 0.1 %
DELAY_AFTER = 5e-9                  # edges before this are start-up


def subckt_ports(path, name):
    """Port names of subcircuit `name` in a netlist file."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise SimulationError(f"{path}: no subcircuit {name}")


def instance(label, name, path, nets):
    """An instance line whose nets are given by port name. Every port must
    be named."""
    ports = subckt_ports(path, name)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise SimulationError(f"{name}: no net for {' '.join(missing)}")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {name}"


def path_blocks(corner, carrier):
    """Bias, reference buffer and PFD, and the CML buffer into the divider
    at modulus 24, all on the IP's supply. The reference and the tank
    drive come from sources that do not follow that supply."""
    supply = corner.vdd
    modulus = 24
    divider = {"in_p": "cml_p", "in_n": "cml_n", "feedback": "feedback",
               "ibias": "ibias_div", "vdd": "vdd", "vss": "0"}
    for bit in range(5):
        divider[f"modulus{bit}"] = f"modulus{bit}"
    for bit in range(4):
        divider[f"clock{bit + 2}"] = f"state{bit}"
    bits = "\n".join(f"vmod{bit} modulus_source{bit} 0 dc {supply if (modulus >> bit) & 1 else 0}"
                     f"\nrmod{bit} modulus_source{bit} modulus{bit} 1k" for bit in range(5))
    width = 0.5 / REFERENCE - 50e-12
    return f"""vsupply vdd 0 dc {supply}
{osc.bias_block("vdd", ("ibias_out", "ibias_window"))}

* reference through 50 ohm, buffer and PFD
vref ref_source 0 dc 0 ac 1 pulse(0 {supply} 2n 50p 50p {width:.4e} {1 / REFERENCE:.4e})
rref ref_source ref_in 50
xref ref_in ref_clock vdd 0 ref_buffer
xpfd ref_clock feedback up_pfd down_pfd vdd 0 pfd
cup up_pfd 0 70f
cdown down_pfd 0 35f

* tank drive, CML buffer and divider at modulus {modulus}
vtank_p drive_p 0 dc 0 ac 1 sin(0 0.3 {carrier:.6e})
vtank_n drive_n 0 dc 0 sin(0 -0.3 {carrier:.6e})
rtank_p drive_p tank_p 150
rtank_n drive_n tank_n 150
xcml tank_p tank_n cml_p cml_n ibias_cml vdd 0 cml_buffer
cout_p cml_p 0 16f
cout_n cml_n 0 16f
{bits}
{instance("xdiv", "divider", ROOT / "cells" / "divider.sp", divider)}
"""


def path_deck(corner, carrier, trim, name):
    """.noise at the operating points of the pump (idle, up, down), of the
    reference buffer's first stage and of the CML buffer into the divider.
    The core loads ibias_vco with its coil ends tied to ground, which is
    what the coil is at DC."""
    supply = corner.vdd
    trim_lines = "\n".join(f"vtrim{bit} trim_source{bit} 0 dc {supply if (trim >> bit) & 1 else 0}"
                           f"\nrtrim{bit} trim_source{bit} trim{bit} 1k" for bit in range(4))

    # ngspice names the k-th noise run's spectrum noise(2k - 1)
    analyses = []
    for state, (up, down) in PUMP_STATES.items():
        analyses.append((f"alter vup dc = {supply * up}\nalter vdown dc = {supply * down}",
                         "v(vctrl) itest dec 10 1k 100meg", f"pump_{state}", "inoise_spectrum"))
    analyses += [("", "v(xref.stage1) vref dec 10 1k 100g", "reference", "onoise_spectrum"),
                 ("", "v(cml_p, cml_n) vtank_p dec 10 1k 100g", "buffer", "onoise_spectrum")]
    lines = []
    for count, (setup, analysis, suffix, vector) in enumerate(analyses):
        lines += [setup, f"noise {analysis}",
                  f"wrdata {name}.{suffix} noise{2 * count + 1}.{vector}"]
    control = "\n".join(lines)
    return f"""pump, reference and divider path noise
{corner.includes()}
.include {ROOT}/cells/divider.sp
{path_blocks(corner, carrier)}

* pump, vctrl held at mid by a bias tee that is open above 1 kHz
vup up_source 0 dc 0
vdown down_source 0 dc 0
rup up_source up 1k
rdown down_source down 1k
{trim_lines}
xpump up down trim0 trim1 trim2 trim3 0 0 vctrl iref
+ vpreset_low vpreset_mid vpreset_high vdd 0 charge_pump
vhold hold 0 dc {osc.CONTROL_MID}
lhold hold vctrl 1k
cload vctrl 0 10p
itest 0 vctrl dc 0 ac 1

* core as the load of ibias_vco
xcore 0 0 ibias_vco vdd vdd 0 vco_core

* rshunt puts 10 Gohm on every node: the dynamic divider has no DC state
* of its own. Plain Newton never finds the operating point, so every op
* goes straight to gmin stepping.
.options method=trap rshunt=1e10 noopiter
.control
save all
op
{control}
echo "path_done = 1"
.endc
.end
"""


def delay_deck(corner, carrier, name):
    """Reference buffer, PFD, CML buffer and divider at the corner's supply
    and PUSH_STEP above and below it, for the delays' supply sensitivity."""
    supply = corner.vdd
    lines = []
    for index, level in enumerate((supply - PUSH_STEP, supply, supply + PUSH_STEP)):
        lines += [f"alter vsupply dc = {level:.4f}",
                  f"tran 5p {DELAY_STOP} 0 {DELAY_STEP}",
                  f"wrdata {name}.edges_{index} v(xref.stage1) v(ref_clock) v(cml_p)-v(cml_n)"
                  " v(feedback) v(up_pfd) v(down_pfd)",
                  "destroy all"]
    control = "\n".join(lines)
    return f"""reference and divider path delays against supply
{corner.includes()}
.include {ROOT}/cells/divider.sp
{path_blocks(corner, carrier)}
xload_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u ng=2
xload_iref iref iref 0 0 sg13_lv_nmos w=4u l=1u ng=2
.options method=trap rshunt=1e10 noopiter
.control
{control}
echo "delay_done = 1"
.endc
.end
"""


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def noise_table(path):
    """Frequency and one-sided PSD of an ngspice noise spectrum, which
    ngspice writes as a root density (V or A per root Hz)."""
    table = read_table(path, ["density"])
    frequency, density = table["time"], table["density"]
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise SimulationError(f"{path}: the noise density is negative or not finite")
    return frequency, density ** 2


def cycle_record(time, values, reference, period, points=256):
    """One cycle of a record from `reference`, on an even phase grid."""
    phase = np.arange(points) / points
    return phase, np.interp(reference + phase * period, time, values)


def device_cycle(folder, name, isf, tank_time, tank):
    """Noise terms of the pair and the feed device on the p side over the
    last undisturbed cycle before the first kick."""
    columns = [f"{device}_{value}" for device in ("pair", "feed")
               for value in ("sid", "sfl", "gm")]
    table = read_table(Path(folder) / f"{name}.devices", columns)
    crossings = measure.crossings(tank_time, tank, 0.0, rising=True, minimum=20)
    early = crossings[crossings < isf.start - 1.25 * isf.period]
    if len(early) < 2:
        raise SimulationError("no undisturbed cycle before the first kick")
    reference = early[-1]
    cycle = {}
    for column in columns:
        phase, cycle[column] = cycle_record(table["time"], table[column], reference, isf.period)
    if np.any(cycle["pair_sid"] < 0) or np.any(cycle["feed_sid"] < 0):
        raise SimulationError("a device's thermal noise term is negative")
    return phase, cycle


def oscillator_lines(isf, phase, cycle, tank_current_psd):
    """Free-running phase noise (rad^2/Hz, one-sided) of each source that
    enters at the tank, as functions of offset frequency.

    A white current of one-sided density S(x) at a node of ISF h(x) gives
    S_phi(f) = <h^2 S> / (2 pi f)^2. The slow (flicker) part of a
    modulated source sqrt(S(x)) n(t) enters through the cycle average of
    h sqrt(S), the ISF's DC term weighted by the device's own noise
    modulation. The n side is the p side half a cycle later, so every
    device line counts twice. The tank's noise, from .noise with the core
    off, is a differential current with ISF h(x) - h(x + 1/2). It enters
    at the coil ends, which the blocking capacitors tie to the drains
    (about 5 ohm at the carrier), so the drain's ISF stands for theirs, and
    it is taken at rest, not over the swing. The bias nodes' lines come
    from BiasReadings.lines."""
    h = isf(phase)
    h_other = isf(phase + 0.5)
    omega = lambda f: (2 * np.pi * np.asarray(f, dtype=float)) ** 2     # noqa: E731
    pair_white = 2 * np.mean(h ** 2 * cycle["pair_sid"])
    feed_white = 2 * np.mean(h ** 2 * cycle["feed_sid"])
    pair_flicker = 2 * np.mean(h * np.sqrt(np.maximum(cycle["pair_sfl"], 0))) ** 2
    feed_flicker = 2 * np.mean(h * np.sqrt(np.maximum(cycle["feed_sfl"], 0))) ** 2
    tank_white = np.mean((h - h_other) ** 2) * tank_current_psd
    return {
        "osc_tank": lambda f: tank_white / omega(f),
        "osc_pair": lambda f: pair_white / omega(f),
        "osc_feed": lambda f: feed_white / omega(f),
        "osc_flicker": lambda f: (pair_flicker + feed_flicker) / np.asarray(f) / omega(f),
    }


def kick_sensitivity(isf, phase, cycle):
    """Feed gate sensitivity (Hz/V) that the kicks imply.

    A rise dv of the feed gate takes gm dv from each feed's drain current,
    which the ISF turns into phase within the cycle. Both feeds count, the
    n side being the p side half a cycle later. This misses whatever acts
    through the amplitude over many cycles, and is printed only beside the
    measured sensitivity."""
    return float(-2 * np.mean(isf(phase) * cycle["feed_gm"]) / (2 * np.pi))


def edge_timing_psd(frequency, voltage_psd, slew, rate=REFERENCE, grid=GRID):
    """Timing noise (s^2/Hz, one-sided) of edges taken once a cycle at
    `rate` from a node of voltage noise voltage_psd (V^2/Hz) crossing its
    threshold at `slew` (V/s).

    Below rate / 2 the node's noise moves the crossing directly,
    S_t = S_v / slew^2. What lies above rate / 2 is sampled once a cycle
    and folds down as white noise of the same variance."""
    frequency = np.asarray(frequency, dtype=float)
    voltage_psd = np.asarray(voltage_psd, dtype=float)
    if not slew > 0:
        raise SimulationError("an edge's slew must be positive")
    if frequency[-1] <= rate:
        raise SimulationError("the noise sweep must reach beyond the sampling rate")
    baseband = np.exp(np.interp(np.log(grid), np.log(frequency),
                                np.log(np.maximum(voltage_psd, 1e-300)))) / slew ** 2
    folded = measure.integrate_psd(frequency, voltage_psd, rate / 2, frequency[-1]) / slew ** 2
    return baseband + 2 * folded / rate


def slew_at(time, value, level, rising, after):
    """Mean |dv/dt| at the crossings of `level` after time `after`."""
    keep = time >= after
    time, value = time[keep], value[keep]
    times = measure.crossings(time, value, level, rising=rising, minimum=2)
    slope = np.gradient(value, time)
    return float(np.mean(np.abs(np.interp(times, time, slope))))


def shifted_edges(reference, edges, period=None):
    """Mean shift of each run's edges from the reference run's, edge by
    edge. With a period, each shift is wrapped into +-period / 2 (a divider
    that starts on another input cycle)."""
    count = min(len(reference), *(len(run) for run in edges))
    if count < 2:
        raise SimulationError("too few edges in a delay run")
    shifts = []
    for run in edges:
        shift = np.asarray(run[:count]) - np.asarray(reference[:count])
        if period is not None:
            shift = (shift + period / 2) % period - period / 2
        shifts.append(float(np.mean(shift)))
    return np.array(shifts)


@dataclass
class PathReadings:
    """Noise densities of the pump, reference buffer and CML buffer, and
    the edges' slews, delays and the PFD's reset width."""
    pump_psd: dict
    pump_frequency: np.ndarray
    reference_timing: np.ndarray
    divider_timing: np.ndarray
    reset_width: float
    supplies: np.ndarray
    delays: dict = field(default_factory=dict)
    slews: dict = field(default_factory=dict)

    @property
    def delay_pushing(self):
        """Delay pushing (s/V) of the reference side less the feedback side,
        as the pump sees the two edges: the up and the down pulse's start."""
        return self.delays["up"] - self.delays["down"]


def increasing(table):
    """A transient table with repeated time points (breakpoints) dropped."""
    keep = np.concatenate((np.diff(table["time"]) > 0, [True]))
    return {key: value[keep] for key, value in table.items()}


def read_delays(folder, name, supplies, carrier):
    """Slews, delay slopes against supply and the PFD's reset width from the
    delay runs (index 1 is the corner's own supply)."""
    columns = ["stage1", "ref_clock", "buffer", "feedback", "up", "down"]
    runs = [increasing(read_table(Path(folder) / f"{name}.edges_{index}", columns))
            for index in range(len(supplies))]
    middle, supply = runs[1], supplies[1]
    time = middle["time"]

    # slews at the first stage's own threshold and at the buffer's zero crossing
    slews = {"reference": slew_at(time, middle["stage1"], middle["stage1"][0], False,
                                  DELAY_AFTER),
             "buffer": slew_at(time, middle["buffer"], 0.0, True, DELAY_AFTER)}

    # reset width: the shorter of every up and down pulse
    widths = []
    for pin in ("up", "down"):
        rises = measure.crossings(time, middle[pin], supply / 2, rising=True)
        falls = measure.crossings(time, middle[pin], supply / 2, rising=False)
        for rise in rises[rises > DELAY_AFTER]:
            later = falls[falls > rise]
            if len(later):
                widths.append(later[0] - rise)
    if not widths:
        raise SimulationError("no PFD pulse in the delay runs")

    edges = {}
    for pin in ("ref_clock", "feedback", "up", "down"):
        found = [measure.crossings(run["time"], run[pin], level / 2, rising=True)
                 for run, level in zip(runs, supplies)]
        edges[pin] = [times[times > DELAY_AFTER] for times in found]
    period = 1 / carrier
    delays = {}
    for pin in edges:
        wrap = period if pin in ("feedback", "down") else None
        shifts = shifted_edges(edges[pin][1], edges[pin], wrap)
        delays[pin] = measure.pushing_slope(supplies, shifts)
    return slews, delays, float(min(widths))


def read_path(folder, name, supplies, carrier):
    """Readings of the path and delay decks.

    The reference line is the noise of the reference buffer's first stage,
    whose slow self-biased edge dominates that buffer. The divider line is
    the CML buffer's noise at the edge that clocks the first cell. The PFD's
    flip-flops, the TSPC cells and the retiming flop switch from dynamic
    states that have no operating point at their threshold for .noise, so
    they are left out of these two lines."""
    folder = Path(folder)
    pump = {}
    for state in PUMP_STATES:
        frequency, pump[state] = noise_table(folder / f"{name}_path.pump_{state}")
    reference_frequency, reference_psd = noise_table(folder / f"{name}_path.reference")
    buffer_frequency, buffer_psd = noise_table(folder / f"{name}_path.buffer")
    slews, delays, reset_width = read_delays(folder, f"{name}_delay", supplies, carrier)
    return PathReadings(
        pump_psd=pump, pump_frequency=frequency,
        reference_timing=edge_timing_psd(reference_frequency, reference_psd,
                                         slews["reference"]),
        divider_timing=edge_timing_psd(buffer_frequency, buffer_psd, slews["buffer"]),
        reset_width=reset_width, supplies=np.asarray(supplies), delays=delays, slews=slews)


# ----------------------------------------------------------------------------
# Sources at a corner
# ----------------------------------------------------------------------------

@dataclass
class Sources:
    """Every noise source of the loop at one corner, on GRID."""
    corner: str
    temperature: float
    carrier: float
    frequency: np.ndarray
    oscillator: dict                # free-running phase PSD of each line
    pump_psd: np.ndarray            # pump output current, averaged over a cycle
    reference_timing: np.ndarray    # reference edge timing noise (s^2/Hz)
    divider_timing: np.ndarray      # feedback edge timing noise (s^2/Hz)
    pump_current: float
    mismatch: float
    bleed: float
    reset_width: float
    isf: Sensitivity
    path: PathReadings
    bias: BiasReadings = None
    notes: dict = field(default_factory=dict)


def pump_average(path, bleed, reset_width, grid=GRID):
    """Pump output noise averaged over a reference cycle (A^2/Hz).

    A source's noise reaches vctrl only while its switch is on: the up
    source for the reset width plus the offset that the bleed sets (bleed
    times the period), the down source for the reset width, the bleed all
    the time. White noise gated at duty d has d times the density below
    the reference rate. For the sources' flicker the factor is d squared,
    so d is the upper of the two."""
    def on_grid(psd):
        return np.exp(np.interp(np.log(grid), np.log(path.pump_frequency),
                                np.log(np.maximum(psd, 1e-300))))
    idle = on_grid(path.pump_psd["idle"])
    up = np.maximum(on_grid(path.pump_psd["up"]) - idle, 0)
    down = np.maximum(on_grid(path.pump_psd["down"]) - idle, 0)
    period = 1 / REFERENCE
    duty_up = min((reset_width + bleed * period) / period, 1.0)
    duty_down = min(reset_width / period, 1.0)
    return idle + duty_up * up + duty_down * down


def measure_sources(corner, code, control, pump_current, mismatch, bleed, trim=8,
                    name="noise"):
    """Run the oscillator, bias node and path decks in corner.folder and
    gather the sources. code and control pick the band and tuning voltage
    (V), pump_current (A), mismatch (signed up-down difference over their
    mean) and bleed (offset over pump current, both fractions) come from the
    pump bench at the same corner, and trim is the pump's trim code.

    Six ngspice runs on DIETAPLINE_JOBS workers: the kicked oscillator
    (about 1.9 CPU-minutes), the bias nodes' impedance and noise (a few
    seconds), their tone run (about 2.2) and offset runs (about 0.8), then
    the path's noise and delays (0.15 and 0.5), which need the carrier. The delay
    runs have a netlist of their own, because the pump and the core in the
    path's netlist made each transient five to nine times slower."""
    folder = corner.folder
    workers = int(os.environ.get("DIETAPLINE_JOBS", "1"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        oscillator_job = pool.submit(
            run_deck, oscillator_deck(corner, code, control, f"{name}_osc"), folder,
            f"{name}_osc", ["osc_period", "osc_start", "osc_spacing", "osc_partner",
                            "osc_noise_done"])
        pool.submit(run_deck, probe_deck(corner, code, control, f"{name}_probe"), folder,
                    f"{name}_probe", ["probe_done"]).result()
        impedance, density = read_probes(folder, f"{name}_probe")
        bias_jobs = [
            pool.submit(run_deck, tone_deck(corner, code, control, impedance, f"{name}_tones"),
                        folder, f"{name}_tones", ["tones_done"]),
            pool.submit(run_deck, offset_deck(corner, code, control, impedance,
                                              f"{name}_offsets"),
                        folder, f"{name}_offsets", ["offsets_done"])]

        figures = oscillator_job.result()
        table = read_table(folder / f"{name}_osc.tank", ["tank"])
        isf = sensitivity_from_kicks(table["time"], table["tank"], figures["osc_period"],
                                     figures["osc_start"], figures["osc_spacing"],
                                     figures["osc_partner"])
        carrier = 1 / isf.period
        path_jobs = [
            pool.submit(run_deck, path_deck(corner, carrier, trim, f"{name}_path"), folder,
                        f"{name}_path", ["path_done"]),
            pool.submit(run_deck, delay_deck(corner, carrier, f"{name}_delay"), folder,
                        f"{name}_delay", ["delay_done"])]
        for job in bias_jobs + path_jobs:
            job.result()

    phase, cycle = device_cycle(folder, f"{name}_osc", isf, table["time"], table["tank"])
    tank_frequency, tank_psd = noise_table(folder / f"{name}_osc.tanknoise")
    tank_current = float(np.interp(carrier, tank_frequency, tank_psd))
    supplies = [corner.vdd - PUSH_STEP, corner.vdd, corner.vdd + PUSH_STEP]
    path = read_path(folder, name, supplies, carrier)

    readings, swings, floor = read_tones(folder, f"{name}_tones")
    dc, rest_frequency = read_offsets(folder, f"{name}_offsets")
    supply = readings.pop("supply")
    swings.pop("supply")
    bias = BiasReadings(dc=dc, tones=readings, swings=swings, density=density,
                        pushing=supply[RIPPLE_TONE].sensitivity, floor=floor,
                        kick=kick_sensitivity(isf, phase, cycle))

    lines = oscillator_lines(isf, phase, cycle, tank_current)
    lines.update(bias.lines())
    h = isf(phase)
    notes = {"isf_rms": float(np.sqrt(np.mean(h ** 2))), "isf_mean": float(np.mean(h)),
             "tank_current_psd": tank_current,
             "pair_sid_mean": float(np.mean(cycle["pair_sid"])),
             "feed_sid_mean": float(np.mean(cycle["feed_sid"])),
             "reset_width": path.reset_width,
             "offset_rest_frequency": rest_frequency}
    notes.update({f"slew_{key}": value for key, value in path.slews.items()})
    notes.update({f"delay_{key}": value for key, value in path.delays.items()})
    return Sources(corner=corner.name, temperature=corner.temp, carrier=carrier,
                   frequency=GRID, oscillator={key: line(GRID) for key, line in lines.items()},
                   pump_psd=pump_average(path, bleed, path.reset_width),
                   reference_timing=path.reference_timing,
                   divider_timing=path.divider_timing,
                   pump_current=pump_current, mismatch=mismatch, bleed=bleed,
                   reset_width=path.reset_width, isf=isf, path=path, bias=bias, notes=notes)


# ----------------------------------------------------------------------------
# Modulator noise and the pump's charge, cycle by cycle
# ----------------------------------------------------------------------------

def mash_phase_psd(frequency, loop):
    """Output phase PSD (rad^2/Hz, one-sided) of the MASH 1-1-1 quantization
    through the loop, in closed form.

    The third-order modulator shapes a uniform quantization error (variance
    1/12, one-sided density 1 / (6 f_ref)) by (1 - z^-1)^3 into the
    modulus. One count of modulus moves the feedback edge by one
    oscillator period, 2 pi / N of reference phase, and the edge sums the
    moduli, which takes one difference off. Through N G / (1 + G) the
    output phase density is
    (2 pi)^2 / (6 f_ref) |2 sin(pi f / f_ref)|^4 |G / (1 + G)|^2.
    The PFD's sampling and hold are left out: they matter only near f_ref."""
    frequency = np.asarray(frequency, dtype=float)
    shaping = (2 * np.sin(np.pi * frequency / loop.reference)) ** 4
    closed = np.abs(loop.reference_transfer(frequency) / loop.modulus) ** 2
    return (2 * np.pi) ** 2 / (6 * loop.reference) * shaping * closed


def loop_matrices(loop):
    """Discrete loop from one reference edge to the next: states C1, vctrl,
    vtune and output phase. The pump's charge lands on vctrl at the edge."""
    from scipy.linalg import expm

    values = loop.filter
    if not (values.c2 > 0 and values.c3 > 0 and values.r3 > 0):
        raise ValueError("the cycle model needs C2, R3 and C3")
    g1, g3 = 1 / values.r1, 1 / values.r3
    rates = np.array([
        [-g1 / values.c1, g1 / values.c1, 0, 0],
        [g1 / values.c2, -(g1 + g3) / values.c2, g3 / values.c2, 0],
        [0, g3 / values.c3, -g3 / values.c3, 0],
        [0, 0, 2 * np.pi * loop.gain, 0],
    ])
    step = expm(rates / loop.reference)
    kick = np.array([0, 1 / values.c2, 0, 0])
    return step, kick


@dataclass
class CycleRun:
    phase: np.ndarray
    late: np.ndarray


def cycle_run(loop, mismatch, bleed, reset_width, cycles, linear=False, settle=4000,
              frac=FRAC, int_part=INT_PART, sign=None):
    """Output phase (rad) at each reference edge of the loop driven by the
    modulator, with the pump's charge taken cycle by cycle.

    With feedback late by d, the PFD's up is on for d + reset_width and its
    down for reset_width, and the other way round when d < 0. The pump's up
    and down currents are I (1 + mismatch / 2) and I (1 - mismatch / 2),
    and the bleed sinks bleed x I x T each cycle. The state runs in
    frequency order, so with a falling tuning curve (sign -1, None:
    osc.GAIN_SIGN) the PFD's up drives the pump's down current and the
    bleed raises the frequency, which settles the feedback early. linear
    replaces the charge by I d, its slope with no mismatch, which keeps the
    modulator's own noise and leaves out whatever the pump adds to it. The
    first `settle` cycles are dropped. Returns the phase and the feedback's
    lateness d (s) at each edge."""
    sign = osc.gain_sign(sign)
    step, kick = loop_matrices(loop)
    current = loop.pump_current
    period = 1 / loop.reference
    oscillator_period = period / loop.modulus
    words = measure.mash111_sequence(frac, int_part, cycles + settle)
    mean = int_part + frac / 2 ** 20
    modulator = oscillator_period * np.concatenate(([0.0], np.cumsum(words - mean)))[:-1]
    modulator -= np.mean(modulator)

    up, down = osc.frequency_order(current * (1 + mismatch / 2), current * (1 - mismatch / 2),
                                   sign)
    held = sign * bleed * current * period
    if held >= 0:
        offset = (held + (down - up) * reset_width) / up
    else:
        offset = (held + (down - up) * reset_width) / down
    if linear:
        offset = sign * bleed * period
    state = np.zeros(4)
    phase = np.empty(cycles + settle)
    lateness = np.empty(cycles + settle)
    to_time = 1 / (2 * np.pi * loop.modulus * loop.reference)
    for k in range(cycles + settle):
        phase[k] = state[3]
        late = modulator[k] - state[3] * to_time + offset
        lateness[k] = late
        if linear:
            charge = current * (late - offset)
        elif late >= 0:
            charge = up * (late + reset_width) - down * reset_width - held
        else:
            charge = up * reset_width - down * (reset_width - late) - held
        state = step @ (state + kick * charge)
    return CycleRun(phase[settle:] - np.mean(phase[settle:]), lateness[settle:])


@dataclass
class Spur:
    dbc: float
    offset: float
    sign_changes: int


def frac_spur_dbc(loop, mismatch, bleed, reset_width=0.43e-9, cycles=1 << 16,
                  low=100e3, high=None):
    """Largest spur of the output phase between low and high (default: half
    the reference rate), in dBc, read with an FFT of the cycle-by-cycle run.
    low must lie six bins or more above zero, outside the flat-top window's
    main lobe around DC.

    The run holds the modulator's own noise, so when no tone stands above
    it the figure is the largest noise bin of the flat-top spectrum (bins of
    f_ref / cycles), an upper bound for any spur. sign_changes counts the
    cycles in which the phase error changed sign, which is where the
    mismatch folds noise and makes tones."""
    if low < 6 * loop.reference / cycles:
        raise ValueError("low lies inside the window's main lobe around DC")
    run = cycle_run(loop, mismatch, bleed, reset_width, cycles)
    time = np.arange(cycles) / loop.reference
    high = high or 0.49 * loop.reference
    dbc, offset = measure.spur_dbc(time, run.phase, low, high)
    return Spur(dbc, offset, int(np.count_nonzero(np.diff(np.sign(run.late)) != 0)))


def folding_psd(loop, mismatch, bleed, reset_width, grid=GRID, cycles=1 << 16):
    """Output phase PSD that the pump's mismatch and offset add to the
    modulator noise: the run with the pump's charge law less the linear
    run, by Welch's method."""
    from scipy.signal import welch

    folded = (cycle_run(loop, mismatch, bleed, reset_width, cycles).phase
              - cycle_run(loop, mismatch, bleed, reset_width, cycles, linear=True).phase)
    frequency, psd = welch(folded, fs=loop.reference, nperseg=8192, detrend="linear")
    keep = frequency > 0
    return np.interp(grid, frequency[keep], psd[keep])


# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------

# Lines of the architecture's jitter budget, and the sources in each
GROUPS = {
    "oscillator": ("osc_tank", "osc_pair", "osc_feed", "osc_flicker",
                   "osc_feed_gate", "osc_cascode_gate", "osc_varactor_bias"),
    "mash": ("mash",),
    "pump": ("pump", "pump_folding"),
    "filter": ("R1", "R3"),
    "reference": ("reference",),
    "divider": ("divider",),
}
BUDGET_PS = {"oscillator": 0.30, "mash": 0.75, "pump": 0.40, "filter": 0.35,
             "reference": 0.25, "divider": 0.20}


@dataclass
class Budget:
    """Output phase PSD (rad^2/Hz, one-sided) of every source in the closed
    loop, and its jitter from LOW to HIGH."""
    carrier: float
    frequency: np.ndarray
    psd: dict
    jitter_ps: dict

    @property
    def total_ps(self):
        return float(np.sqrt(sum(value ** 2 for value in self.jitter_ps.values())))

    def group_ps(self, group):
        return float(np.sqrt(sum(self.jitter_ps[name] ** 2 for name in GROUPS[group])))

    def table(self):
        rows = [f"{'source':<21}{'jitter ps':>10}"]
        for group, names in GROUPS.items():
            rows.append(f"{group:<21}{self.group_ps(group):10.4f}   budget {BUDGET_PS[group]:.2f}")
            rows += [f"  {name:<19}{self.jitter_ps[name]:10.4f}" for name in names]
        rows.append(f"{'total':<21}{self.total_ps:10.4f}   limit 1.50")
        return "\n".join(rows)


def jitter_budget(sources, loop, folding=True):
    """Every source through the loop, and its jitter from 10 kHz to 30 MHz.

    Free-running oscillator noise goes through 1 / (1 + G). The pump's
    current through 2 pi N / I_cp G / (1 + G). Edge timing noise of the
    reference and of the feedback becomes reference phase 2 pi f_ref t and
    goes through N G / (1 + G). R1 and R3 are the loop's filter values with
    4 k T R at the corner's temperature. The MASH line is the closed form,
    the folding line the cycle-by-cycle run with the measured mismatch,
    offset and reset width less its linear twin."""
    frequency = sources.frequency
    closed = np.abs(loop.reference_transfer(frequency)) ** 2
    free = np.abs(loop.oscillator_transfer(frequency)) ** 2
    timing = closed * (2 * np.pi * loop.reference) ** 2

    psd = {name: free * line for name, line in sources.oscillator.items()}
    psd["mash"] = mash_phase_psd(frequency, loop)
    psd["pump"] = np.abs(loop.pump_transfer(frequency)) ** 2 * sources.pump_psd
    psd["pump_folding"] = (folding_psd(loop, sources.mismatch, sources.bleed,
                                       sources.reset_width, frequency)
                           if folding else np.zeros_like(frequency))
    psd.update(loop.resistor_psd(frequency, sources.temperature))
    psd["reference"] = timing * sources.reference_timing
    psd["divider"] = timing * sources.divider_timing

    jitter = {name: 1e12 * measure.jitter_rms(frequency, value, sources.carrier, LOW, HIGH)
              for name, value in psd.items()}
    return Budget(sources.carrier, frequency, psd, jitter)


# ----------------------------------------------------------------------------
# Supply-induced deterministic jitter
# ----------------------------------------------------------------------------

RIPPLE = np.logspace(5, 8, 31)


@dataclass
class SupplyJitter:
    frequency: np.ndarray
    oscillator_ps: np.ndarray
    delay_ps: np.ndarray

    @property
    def total_ps(self):
        return self.oscillator_ps + self.delay_ps

    def at(self, frequency):
        return float(np.interp(np.log(frequency), np.log(self.frequency), self.total_ps))

    @property
    def worst_ps(self):
        return float(np.max(self.total_ps))


def supply_dj(loop, pushing_hz_per_v, delay_pushing_s_per_v, carrier,
              ripple_frequencies=RIPPLE, amplitude=10e-3):
    """Peak-to-peak output timing deviation (ps) for a sine of `amplitude`
    (V peak) on the supply at each ripple frequency.

    The oscillator's pushing makes a frequency tone of K A, a phase of
    K A / f that the loop passes through 1 / (1 + G). The delay pushing of
    the reference side less the feedback side shifts the edges that the
    pump compares by D A, which the output follows through G / (1 + G).
    The two are added in magnitude, since their relative sign depends on
    the block that dominates each."""
    frequency = np.asarray(ripple_frequencies, dtype=float)
    if not (carrier > 0 and amplitude > 0):
        raise ValueError("carrier and amplitude must be positive")
    phase = abs(pushing_hz_per_v) * amplitude / frequency \
        * np.abs(loop.oscillator_transfer(frequency))
    oscillator = 2 * phase / (2 * np.pi * carrier)
    closed = np.abs(loop.reference_transfer(frequency)) / loop.modulus
    delay = 2 * abs(delay_pushing_s_per_v) * amplitude * closed
    return SupplyJitter(frequency, 1e12 * oscillator, 1e12 * delay)
