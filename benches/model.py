#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py  Block measurements, loop model, lock time and noise
# ----------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import logicmodel, loopmodel, measure, noise         # noqa: E402
from dietapline import oscillator as osc                           # noqa: E402
from dietapline.spice import (ROOT, Corner, SimulationError,       # noqa: E402
                              child_seconds, print_figures, read_table, run_deck)

REFERENCE = 125e6
COUNT_HZ = logicmodel.COUNT_HZ
TRIM_CODES = range(16)
STEPS = osc.CONTROL_STEPS                       # 0.40 .. 0.75 V in 50 mV
TABLE = tuple(float(v) for v in logicmodel.VOLTAGES)   # 0.30 .. 0.90 V
TARGETS = (2.90e9, 2.96e9, 3.04e9)
CENTRE = 2.96e9
SWEEP = "ac dec 40 10e3 300e6"
FIT_RANGE = (100e3, 30e6)
CHANNELS = (2.90e9, 3.04e9)

# Staircase of the control voltage, one band a run
STAIR_LEVELS = (0.25,) + TABLE + (1.05,)
STAIR_START = 14e-9
STAIR_DWELL = 2e-9
STAIR_WINDOW = 1.2e-9

# Preset run
PRESET_START = 0.2e-6
PRESET_PHASE = 5e-6
PRESET_TOLERANCE = 1e-3
PRESET_ORDER = (("mid", 0b10), ("low", 0b01), ("high", 0b11), ("mid", 0b10))

# Pushing runs
PUSH_STOP = 20e-9
PUSH_SETTLE = 8e-9

# Nominal filter, the starting point of the fit (C3 with the varactors)
FILTER_GUESS = loopmodel.Filter(4.72e3, 156.3e-12, 2.2e-12, 39.3e3, 0.87e-12)


# ============================================================================
# Tuning curves
# ============================================================================

def staircase_deck(corner, codes, name):
    """Each band code in turn from its operating point, the control voltage
    stepped through STAIR_LEVELS. The varactor gates and their bias are
    written beside the tank."""
    edges = [(0.0, STAIR_LEVELS[0])]
    time = STAIR_START
    for level in STAIR_LEVELS[1:]:
        edges += [(time, edges[-1][1]), (time + 20e-12, level)]
        time += STAIR_DWELL
    stop = time
    ramp = " ".join(f"{t:.6g} {v:.4f}" for t, v in edges)

    circuit, count = re.subn(r"^vcontrol vctrl 0 .*$", f"vcontrol vctrl 0 pwl({ramp})",
                             osc.circuit(codes[0], STAIR_LEVELS[0]), flags=re.MULTILINE)
    if count != 1:
        raise SimulationError("staircase: the oscillator circuit has no vcontrol line")

    body = []
    for code in codes:
        body += [f"alter vcode{tap} dc={corner.vdd if level else 0}"
                 for tap, level in enumerate(osc.thermometer(code))]
        body += [f"tran 4p {stop:.6g} 0 6p",
                 "let tank = v(open_p) - v(open_n)",
                 f"wrdata {name}_{code}.stair tank v(xtaps.vargate_p) "
                 "v(xtaps.vargate_n) v(vbias_var)",
                 "destroy all"]
    return f"""oscillator staircase {name}
{corner.includes()}
{circuit}
.options method=trap
.save v(open_p) v(open_n) v(xtaps.vargate_p) v(xtaps.vargate_n) v(vbias_var)
.control
{chr(10).join(body)}
.endc
.end
"""


def read_staircase(path):
    """Frequency, varactor bias and amplitude in the window at the end of
    every staircase level.

    The varactor gates hang on 21 kohm and follow a control step only
    through their coupling, so a step moves the frequency at once by most of
    its settled amount and the rest follows over some 20 ns. Each reading is therefore paired with the mean gate-to-control
    voltage of its window. Returns (bias, frequency, gate bias at the
    operating point, amplitude)."""
    table = read_table(path, ["tank", "gate_p", "gate_n", "bias"])
    time = table["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    time = time[keep]
    tank = table["tank"][keep]
    gate = 0.5 * (table["gate_p"][keep] + table["gate_n"][keep])
    ends = STAIR_START + STAIR_DWELL * np.arange(len(STAIR_LEVELS))
    if time[-1] < ends[-1] - 1e-12:
        raise SimulationError(f"{path}: the run stopped at {time[-1]:.3g} s")
    rises = measure.crossings(time, tank, 0.0, rising=True, minimum=20)

    bias, frequency = [], []
    for level, end in zip(STAIR_LEVELS, ends):
        inside = rises[(rises >= end - STAIR_WINDOW) & (rises <= end)]
        if len(inside) < 3:
            raise SimulationError(f"{path}: {len(inside)} tank cycles at {level} V")
        span = (time >= inside[0]) & (time <= inside[-1])
        mean_gate = np.trapezoid(gate[span], time[span]) / np.ptp(time[span])
        bias.append(mean_gate - level)
        frequency.append((len(inside) - 1) / (inside[-1] - inside[0]))
    last = time >= ends[-1] - STAIR_WINDOW
    amplitude = 0.25 * (np.max(tank[last]) - np.min(tank[last]))
    return np.array(bias), np.array(frequency), table["bias"][0], amplitude


def settled_curve(bias, frequency, gate_bias, controls, slack=0.01):
    """Settled frequency at each control voltage.

    Settled, the gates sit at their bias (no DC flows in 21 kohm), so a
    control voltage v stands at gate bias v_b - v. The readings are
    interpolated (monotone cubic) in that bias. A control whose bias lies
    more than `slack` volts beyond the readings raises ValueError."""
    from scipy.interpolate import PchipInterpolator

    bias, frequency = measure.paired("bias", bias, "frequency", frequency, least=4)
    order = np.argsort(bias)
    bias, frequency = bias[order], frequency[order]
    steps = np.diff(frequency)
    if np.any(np.diff(bias) <= 0) or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("frequency must rise or fall at every step of the gate bias")
    wanted = gate_bias - np.asarray(controls, dtype=float)
    if np.any(wanted < bias[0] - slack) or np.any(wanted > bias[-1] + slack):
        raise ValueError(f"control outside the readings ({gate_bias - bias[-1]:.3f} "
                         f"to {gate_bias - bias[0]:.3f} V)")
    return PchipInterpolator(bias, frequency, extrapolate=True)(wanted)


class Curve:
    """One band's settled tuning curve, a callable of the control voltage."""

    def __init__(self, bias, frequency, gate_bias):
        self.bias, self.frequency, self.gate_bias = bias, frequency, gate_bias

    def __call__(self, control):
        return settled_curve(self.bias, self.frequency, self.gate_bias, control)

    def gain(self, control, half=0.025):
        """Local gain (Hz/V, signed) over control +- half."""
        return float((self(control + half) - self(control - half)) / (2 * half))

    def control_for(self, frequency):
        """Control voltage at which the band reaches `frequency`."""
        grid = np.linspace(STAIR_LEVELS[0], TABLE[-1], 1201)
        return osc.control_for(grid, self(grid), frequency)

    def at_presets(self, presets):
        """Frequencies at the logic's low, mid and high presets, from the
        ladder voltages {"low", "mid", "high"} that the pump block gives.
        The logic's low preset is the band's low-frequency end."""
        low, high = osc.frequency_order(presets["low"], presets["high"])
        return self([low, presets["mid"], high])


def tuning_curves(corner, workers):
    codes = list(osc.CODES)
    parts = [codes[index::workers] for index in range(workers)]
    jobs = [(staircase_deck(corner, part, f"stair{index}"), corner.folder,
             f"stair{index}") for index, part in enumerate(parts) if part]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_deck(*job), jobs))
    curves, amplitude = {}, {}
    for index, part in enumerate(parts):
        for code in part:
            bias, frequency, gate_bias, level = read_staircase(
                corner.folder / f"stair{index}_{code}.stair")
            curves[code] = Curve(bias, frequency, gate_bias)
            amplitude[code] = level
    return curves, amplitude


# ============================================================================
# Pump and filter
# ============================================================================

def bias_and_pump(up, down, preset0="0", preset1="0"):
    return f"""vsupply vdd 0 dc {{vdd}}
{osc.bias_block("vdd", ("ibias_vco", "ibias_cml", "ibias_div", "ibias_out", "ibias_window"))}
vup up 0 dc {up}
vdown down 0 dc {down}
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc 0
xpump up down trim0 trim1 trim2 trim3 {preset0} {preset1} vctrl iref
+ vpreset_low vpreset_mid vpreset_high vdd 0 charge_pump
"""


def trim_lines(code, vdd):
    return [f"alter vtrim{bit} dc={vdd if (code >> bit) & 1 else 0}" for bit in range(4)]


def pump_currents(corner):
    """Pump current and bleed into vctrl at every trim code and control step.

    Returns (current, bleed, up, down), each an array of trim code by
    control step in A: current is the mean of the up and down steps,
    bleed the idle sink."""
    lines = []
    states = (("up", corner.vdd, 0), ("down", 0, corner.vdd), ("idle", 0, 0))
    for name, up, down in states:
        lines += [f"alter vup dc={up}", f"alter vdown dc={down}"]
        for code in TRIM_CODES:
            lines += trim_lines(code, corner.vdd)
            lines += [f"dc vctrl {STEPS[0]} {STEPS[-1] + 1e-3} 0.05",
                      f"wrdata pump_{name}_{code}.dc i(vctrl)", "destroy all"]
    deck = f"""pump current
{corner.includes()}
{bias_and_pump(0, 0)}
vctrl vctrl 0 dc {osc.CONTROL_MID}
* Plain Newton fails at every sweep's first point and gmin stepping finds
* it, so the plain attempt is skipped.
.options noopiter
.control
{chr(10).join(lines)}
.endc
.end
"""
    run_deck(deck, corner.folder, "pump")
    into = {}
    for name, _, _ in states:
        rows = []
        for code in TRIM_CODES:
            table = read_table(corner.folder / f"pump_{name}_{code}.dc", ["current"])
            if not np.allclose(table["time"], STEPS, atol=1e-6):
                raise SimulationError(f"pump_{name}_{code}: sweep points {table['time']}")
            rows.append(table["current"])
        into[name] = np.array(rows)
    up = into["up"] - into["idle"]
    down = into["idle"] - into["down"]
    if np.any(up <= 0) or np.any(down <= 0):
        raise SimulationError("pump: an up or down step does not move the current")
    return 0.5 * (up + down), -into["idle"], up, down


def filter_response(corner, code=6):
    """Transimpedance from pump current to vtune, and the tuning transfer
    from vtune to the varactors' gate-to-channel voltage, at each control
    step, with the pump idle and the tap array loading vtune.

    The second is one at DC and falls above a few hundred kHz, because the
    gates follow vtune through the varactors and their bias filter. Returns
    (frequency, {step: impedance}, {step: tuning transfer})."""
    blocks = []
    for index, control in enumerate(STEPS):
        blocks += [f"alter vhold dc={control}", SWEEP,
                   f"wrdata filter_{index}.ac real(v(vtune)) imag(v(vtune)) "
                   "real(v(xtaps.vargate_p)) imag(v(xtaps.vargate_p)) "
                   "real(v(xtaps.vargate_n)) imag(v(xtaps.vargate_n))",
                   "destroy all"]
    deck = f"""filter transimpedance
{corner.includes()}
{bias_and_pump(0, 0)}
xfilter vctrl vtune 0 loop_filter
{osc.resonator(code, "vtune")}
ipump 0 vctrl dc 0 ac 1
* bias tee: holds vctrl at a step against the bleed, open above 1 kHz
vhold hold 0 dc {osc.CONTROL_MID}
lhold hold vctrl 1k
.control
{chr(10).join(blocks)}
.endc
.end
"""
    run_deck(deck, corner.folder, "filter")
    impedance, tuning = {}, {}
    for index, control in enumerate(STEPS):
        table = read_table(corner.folder / f"filter_{index}.ac",
                           ["tune_re", "tune_im", "gp_re", "gp_im", "gn_re", "gn_im"])
        tune = table["tune_re"] + 1j * table["tune_im"]
        gate = 0.5 * (table["gp_re"] + table["gn_re"] + 1j * (table["gp_im"] + table["gn_im"]))
        impedance[control] = tune
        tuning[control] = 1 - gate / tune
        frequency = table["time"]
    return frequency, impedance, tuning


# ============================================================================
# Preset settling
# ============================================================================

def preset_deck(corner, code=6):
    """From a discharged filter the preset goes to mid, low, high and mid
    again, each held PRESET_PHASE. The preset pins come from sources with
    50 ps edges through 1 kohm."""
    def pin(bit):
        points = ["0 0"]
        level = 0
        for index, (_, word) in enumerate(PRESET_ORDER):
            start = PRESET_START + index * PRESET_PHASE
            new = (word >> bit) & 1
            if new != level:
                points += [f"{start:.6g} {level * corner.vdd}",
                           f"{start + 50e-12:.6g} {new * corner.vdd}"]
                level = new
        return " ".join(points)

    stop = PRESET_START + len(PRESET_ORDER) * PRESET_PHASE
    return f"""pump preset settling
{corner.includes()}
{bias_and_pump(0, 0, "preset0", "preset1")}
vpreset0 source0 0 pwl({pin(0)})
vpreset1 source1 0 pwl({pin(1)})
rpreset0 source0 preset0 1k
rpreset1 source1 preset1 1k
xfilter vctrl vtune 0 loop_filter
{osc.resonator(code, "vtune")}
.options method=trap
.save v(vtune) v(vpreset_low) v(vpreset_mid) v(vpreset_high)
.control
tran 1n {stop:.6g} 0 5n
wrdata preset.tran v(vtune) v(vpreset_low) v(vpreset_mid) v(vpreset_high)
.endc
.end
"""


def settle_times(time, value, starts, stop, tolerance):
    """For each phase from starts[k] to the next start (or stop): the final
    value (mean of the phase's last tenth), the time from the phase start
    until the value stays within tolerance of it, and the step size.

    Raises ValueError when a phase's last tenth is not within tolerance,
    when a phase is empty, or when the samples are garbled."""
    time, value = measure.paired("time", time, "value", value, least=4)
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    bounds = list(starts) + [stop]
    results = []
    before = None
    for start, end in zip(bounds, bounds[1:]):
        inside = (time >= start) & (time <= end)
        tail = inside & (time >= end - 0.1 * (end - start))
        if np.count_nonzero(tail) < 2:
            raise ValueError(f"phase at {start:.3g} s holds too few samples")
        final = float(np.mean(value[tail]))
        if np.max(np.abs(value[tail] - final)) > tolerance:
            raise ValueError(f"phase at {start:.3g} s does not settle within "
                             f"{tolerance * 1e3:.2g} mV")
        outside = np.nonzero(inside & (np.abs(value - final) > tolerance))[0]
        settle = time[outside[-1]] - start if len(outside) else 0.0
        initial = value[np.nonzero(inside)[0][0]] if before is None else before
        results.append((final, settle, final - initial))
        before = final
    return results


def preset_settling(corner):
    """Settled voltages and settling times of the preset steps."""
    run_deck(preset_deck(corner), corner.folder, "preset")
    table = read_table(corner.folder / "preset.tran", ["vtune", "low", "mid", "high"])
    starts = [PRESET_START + index * PRESET_PHASE for index in range(len(PRESET_ORDER))]
    stop = starts[-1] + PRESET_PHASE
    phases = settle_times(table["time"], table["vtune"], starts, stop, PRESET_TOLERANCE)
    finals = {name: final for (name, _), (final, _, _) in zip(PRESET_ORDER, phases)}
    return finals, phases, table["time"], table["vtune"]


def preset_fit(time, value, phases, wait=None):
    """Time constant of the model's exponential preset, and the worst error
    left when the logic's wait ends.

    The preset slews first and then settles with the tail of R1 and C1
    (about 0.8 us), which no single exponential follows. The time constant is chosen so that the
    model leaves the simulated error at the end of the wait, when the logic
    starts counting, taking the worst of the preset steps."""
    wait = wait or logicmodel.WAITS["PRESET_CYCLES"] / REFERENCE
    starts = [PRESET_START + index * PRESET_PHASE for index in range(len(phases))]
    taus, errors = [], []
    for start, (final, _, step) in zip(starts, phases):
        error = abs(float(np.interp(start + wait, time, value)) - final)
        error = max(error, PRESET_TOLERANCE / 10)
        taus.append(wait / np.log(abs(step) / error))
        errors.append(error)
    return max(taus), max(errors)


# ============================================================================
# Divider delay
# ============================================================================

def divider_deck(corner, amplitude, frequency=CENTRE):
    """CML buffer and divider at modulus 16, from a tank-like sine through
    100 ohm on each side, feedback into the PFD."""
    return f"""divider delay
{corner.includes()}
.include {ROOT}/cells/divider.sp
vsupply vdd 0 dc {{vdd}}
{osc.bias_block("vdd", ("ibias_vco", "ibias_out", "ibias_window", "iref"))}
vtank_p tank_p 0 sin(0 {amplitude:.4f} {frequency:.6g} 0 0 0)
vtank_n tank_n 0 sin(0 {amplitude:.4f} {frequency:.6g} 0 0 180)
rtank_p tank_p open_p 100
rtank_n tank_n open_n 100
xbuffer open_p open_n cml_p cml_n ibias_cml vdd 0 cml_buffer
cload_p cml_p 0 16f
cload_n cml_n 0 16f
xdivider cml_p cml_n 0 0 0 0 vdd feedback state0 state1 state2 state3 ibias_div vdd 0 divider
* snapshot register inputs
cstate0 state0 0 2f
cstate1 state1 0 2f
cstate2 state2 0 2f
cstate3 state3 0 2f
xpfd 0 feedback up down vdd 0 pfd
* 10 Gohm on every node: the dynamic cells have no DC state of their own
.options method=trap rshunt=1e10 noopiter
.save v(tank_p) v(tank_n) v(state0) v(state1) v(state2) v(state3) v(feedback)
.control
tran 2p 16n 0 10p
let tank = v(tank_p) - v(tank_n)
wrdata divider.tran tank v(state0) v(state1) v(state2) v(state3) v(feedback)
.endc
.end
"""


def stage_delays(stages, settle):
    """Delay of each stage from the nearest preceding edge of its input.

    stages lists the edge times of each node in order (input first), any
    polarity. For each edge of a stage after `settle`, the delay is the
    time since the last edge of the stage before it. Returns the median
    delay of each stage after the first."""
    delays = []
    for before, after in zip(stages, stages[1:]):
        before, after = np.asarray(before, dtype=float), np.asarray(after, dtype=float)
        values = []
        for edge in after[after > settle]:
            earlier = before[before < edge]
            if len(earlier):
                values.append(edge - earlier[-1])
        if len(values) < 2:
            raise ValueError(f"stage {len(delays) + 1}: fewer than two edges after settling")
        delays.append(float(np.median(values)))
    return delays


def divider_delays(corner, amplitude):
    """Oscillator edge to feedback edge, and one divider cell's delay."""
    run_deck(divider_deck(corner, amplitude), corner.folder, "divider")
    names = ["tank", "state0", "state1", "state2", "state3", "feedback"]
    table = read_table(corner.folder / "divider.tran", names)
    time = table["time"]
    keep = np.concatenate(([True], np.diff(time) > 0))
    stages = []
    for name in names:
        level = 0.0 if name == "tank" else corner.vdd / 2
        value = table[name][keep]
        stages.append(np.sort(np.concatenate((
            measure.crossings(time[keep], value, level, rising=True, minimum=2),
            measure.crossings(time[keep], value, level, rising=False, minimum=2)))))
    delays = stage_delays(stages, settle=6e-9)
    return sum(delays), float(np.mean(delays[1:4])), delays


# ============================================================================
# Trim and loop
# ============================================================================

def count_readings(frequency):
    """Counts within one count of the true count of `frequency`."""
    true = frequency / COUNT_HZ
    return sorted({int(np.floor(true)), int(np.ceil(true))})


def trim_picks(low, mid, high, target):
    """Every trim code the logic can pick for a band whose frequencies at the
    three presets are low, mid and high (Hz), for the target (Hz), with each
    count off by up to one either way."""
    goal = logicmodel.target_count(target / REFERENCE)
    picks = set()
    for count_low in count_readings(low):
        for count_mid in count_readings(mid):
            for count_high in count_readings(high):
                picks.add(logicmodel.trim_for(count_low, count_mid, count_high, goal))
    return sorted(picks)


def loop_figures(frequency, impedance, tuning, pump_current, gain, modulus):
    """Crossover and margin with the varactor tuning transfer in the loop."""
    loop_gain = loopmodel.open_loop(frequency, impedance, pump_current, gain, modulus) * tuning
    return loopmodel.crossover(frequency, loop_gain)


def sweep_loop(curves, presets, currents, frequency, impedance, tuning):
    """Crossover and margin at every band, control step and picked trim.

    Only lock points inside the channel range count: the modulator's ratio
    spans 23.20 to 24.32, so a band can never lock outside 2.90 to 3.04 GHz."""
    rows = []
    for code, curve in curves.items():
        at_presets = curve.at_presets(presets)
        for index, control in enumerate(STEPS):
            lock = float(curve(control))
            if not CHANNELS[0] <= lock <= CHANNELS[1]:
                continue
            gain = abs(curve.gain(control))
            for trim in trim_picks(*at_presets, lock):
                unity, margin = loop_figures(frequency, impedance[control], tuning[control],
                                             currents[trim, index], gain, lock / REFERENCE)
                rows.append({"code": code, "control": control, "trim": trim, "gain": gain,
                             "frequency": lock, "bandwidth": unity, "margin": margin})
    return rows


def extremes(rows):
    """Rows of the lowest and highest crossover and of the least margin."""
    if not rows:
        raise ValueError("no loop rows")
    return (min(rows, key=lambda row: row["bandwidth"]),
            max(rows, key=lambda row: row["bandwidth"]),
            min(rows, key=lambda row: row["margin"]))


# ============================================================================
# Pushing, noise and lock time
# ============================================================================

def nearest_band(curves, presets, target=CENTRE):
    """The band whose mid-preset frequency is nearest the target."""
    return min(curves, key=lambda code: abs(float(curves[code](presets["mid"])) - target))


def pushing(corner, code, control):
    """Static pushing (Hz/V) of one band at one control voltage."""
    stepped = osc.stepped_supply(corner.vdd)
    points = [(code, control, corner.vdd, None), (code, control, stepped, None)]
    result = osc.run_points(corner, points, name="push", chunks=1,
                            stop=PUSH_STOP, settle=PUSH_SETTLE)
    return osc.pushing(result[points[0]][0], result[points[1]][0], corner.vdd, stepped)


def cold_starts(corner, curves, presets, preset_tau, currents, bleed, mismatch,
                filter_values, delays, push):
    """Cold start of the model around the real logic at each target, and
    at one just beyond the reach of the band chosen for 2.96 GHz."""
    table = np.array([[float(curves[code](control)) for control in TABLE]
                      for code in osc.CODES])
    middle = STEPS.index(0.55)
    parameters = corner.folder / "model_parameters.txt"
    logicmodel.write_parameters(
        parameters, table, currents[:, middle], float(bleed), float(mismatch),
        (filter_values.r1, filter_values.c1, filter_values.c2, filter_values.r3,
         filter_values.c3),
        preset_tau, delays[0], delays[1], push,
        preset_voltages=(presets["low"], presets["mid"], presets["high"]))
    folder = corner.folder / "cold"
    vvp = logicmodel.compile_bench(folder)

    beyond = beyond_target(curves, presets)
    runs = {}
    for target in TARGETS + (beyond,):
        runs[target] = logicmodel.cold_start(folder, parameters, target / REFERENCE, vvp=vvp)
    return runs, beyond


def beyond_target(curves, presets, margin=1e6):
    """A channel 1 MHz past the end of the control range of a band that the
    search still picks for it, so that lock needs the retry, the one nearest
    2.96 GHz."""
    def ends(curve):
        return sorted(float(value) for value in curve([osc.CONTROL_LOW, osc.CONTROL_HIGH]))

    found = []
    for code, curve in curves.items():
        bottom, top = ends(curve)
        for target in (top + margin, bottom - margin):
            if CHANNELS[0] <= target <= CHANNELS[1] and nearest_band(
                    curves, presets, target) == code:
                found.append(target)
    if not found:
        # every band reaches the channels it is picked for: take the channel
        # just past the band that 2.96 GHz picks
        bottom, top = ends(curves[nearest_band(curves, presets)])
        return top + margin if top + margin <= CHANNELS[1] else bottom - margin
    return min(found, key=lambda target: abs(target - CENTRE))


def check_trim(run, curves, presets, target):
    """The trim of a cold start must be the logic's pick from its own
    counts, and one of the picks that the loop sweep took for that band."""
    goal = logicmodel.target_count(target / REFERENCE)
    exact = logicmodel.trim_for(*run["counts"], goal)
    band = curves[run["band"]]
    expected = trim_picks(*band.at_presets(presets), target)
    if run["trim"] != exact or run["trim"] not in expected:
        raise SimulationError(
            f"cold start at {target / 1e9:.4f} GHz: band {run['band']} trim {run['trim']}, "
            f"counts {run['counts']} give {exact}, the curves give {expected}")


# ============================================================================
# Main
# ============================================================================


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    workers = max(1, min(2, int(os.environ.get("DIETAPLINE_JOBS", "1"))))
    figures = {}

    # ---- block runs --------------------------------------------------------------
    curves, amplitude = tuning_curves(corner, workers)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pump_job = pool.submit(pump_currents, corner)
        filter_job = pool.submit(filter_response, corner)
        preset_job = pool.submit(preset_settling, corner)
        divider_job = pool.submit(divider_delays, corner, float(np.median(list(amplitude.values()))))
        currents, bleed, up, down = pump_job.result()
        frequency, impedance, tuning = filter_job.result()
        presets, phases, preset_time, preset_vtune = preset_job.result()
        divider_delay, cell_delay, _ = divider_job.result()

    with open(folder / "tuning.csv", "w") as stream:
        stream.write("code,control_v,frequency_hz\n")
        for code, curve in curves.items():
            for control in TABLE:
                stream.write(f"{code},{control:.3f},{float(curve(control)):.6e}\n")

    # ---- bandwidth and margin --------------------------------------------------
    rows = sweep_loop(curves, presets, currents, frequency, impedance, tuning)
    with open(folder / "loop.csv", "w") as stream:
        stream.write("code,control_v,trim,gain_mhz_per_v,frequency_ghz,bandwidth_mhz,margin_deg\n")
        for row in rows:
            stream.write(f"{row['code']},{row['control']:.2f},{row['trim']},"
                         f"{row['gain'] / 1e6:.2f},{row['frequency'] / 1e9:.5f},"
                         f"{row['bandwidth'] / 1e6:.4f},{row['margin']:.2f}\n")
    for code in sorted({row["code"] for row in rows}):
        mine = [row for row in rows if row["code"] == code]
        print(f"band {code:2d}: {min(r['frequency'] for r in mine) / 1e9:.4f} to "
              f"{max(r['frequency'] for r in mine) / 1e9:.4f} GHz, gain "
              f"{min(r['gain'] for r in mine) / 1e6:5.1f} to "
              f"{max(r['gain'] for r in mine) / 1e6:5.1f} MHz/V, trims "
              f"{sorted({r['trim'] for r in mine})}, crossover "
              f"{min(r['bandwidth'] for r in mine) / 1e6:.2f} to "
              f"{max(r['bandwidth'] for r in mine) / 1e6:.2f} MHz, margin from "
              f"{min(r['margin'] for r in mine):.1f} deg")

    lowest, highest, weakest = extremes(rows)
    figures.update({
        "bandwidth_min_mhz": lowest["bandwidth"] / 1e6,
        "bandwidth_max_mhz": highest["bandwidth"] / 1e6,
        "phase_margin_min_deg": weakest["margin"],
    })
    for name, row in (("bandwidth_min", lowest), ("bandwidth_max", highest),
                      ("phase_margin_min", weakest)):
        figures.update({f"{name}_band": row["code"], f"{name}_control_v": row["control"],
                        f"{name}_trim": row["trim"]})

    # ---- block figures -------------------------------------------------------------
    middle = STEPS.index(0.55)
    mismatch = (up - down) / currents
    figures.update({
        "pump_current_code0_ua": currents[0, middle] * 1e6,
        "pump_current_code15_ua": currents[15, middle] * 1e6,
        "pump_bleed_pct": 100 * bleed[8, middle] / currents[8, middle],
        "pump_mismatch_max_pct": 100 * np.max(np.abs(mismatch)),
        "preset_low_v": presets["low"],
        "preset_mid_v": presets["mid"],
        "preset_high_v": presets["high"],
        "divider_delay_ps": divider_delay * 1e12,
        "divider_cell_delay_ps": cell_delay * 1e12,
    })
    for (name, _), (_, settle, _) in zip(PRESET_ORDER, phases):
        print(f"preset to {name}: {settle * 1e6:.2f} us to {PRESET_TOLERANCE * 1e3:.0f} mV")
    figures["preset_settle_us"] = max(settle for _, settle, _ in phases) * 1e6
    preset_tau, preset_error = preset_fit(preset_time, preset_vtune, phases)
    figures["preset_error_at_wait_mv"] = preset_error * 1e3

    # ---- lock point at 2.96 GHz and pushing ------------------------------------
    code = nearest_band(curves, presets)
    control = curves[code].control_for(CENTRE)
    index = int(np.argmin(np.abs(np.array(STEPS) - control)))
    trim = logicmodel.trim_for(*(int(round(v / COUNT_HZ))
                                 for v in curves[code].at_presets(presets)),
                               logicmodel.target_count(CENTRE / REFERENCE))
    # The static pushing serves only the SystemVerilog model's parameters
    # (cold_starts) and the figure pushing_mhz_per_v. supply_dj takes the
    # pushing at 10 MHz from the supply tone of the noise runs, because the
    # bias filters pass part of the ripple (DR-27).
    push = pushing(corner, code, control)
    print(f"2.96 GHz: band {code} at {control:.3f} V, trim {trim}, "
          f"static pushing {push / 1e6:.1f} MHz/V")
    figures["pushing_mhz_per_v"] = push / 1e6
    # Below 100 kHz the idle pump's output resistance shows, and above
    # 30 MHz the tank and the varactor gates add poles. Neither fits the
    # five-element filter, and the loop works between them.
    fitted = (frequency >= FIT_RANGE[0]) & (frequency <= FIT_RANGE[1])
    filter_values = loopmodel.fit_filter(frequency[fitted], impedance[STEPS[index]][fitted],
                                         FILTER_GUESS)

    # ---- lock time ------------------------------------------------------------------
    runs, beyond = cold_starts(corner, curves, presets, preset_tau, currents,
                               bleed[trim, index] / currents[trim, index],
                               mismatch[trim, index], filter_values,
                               (divider_delay, cell_delay), push)
    mismatched = []
    for target, run in runs.items():
        try:
            check_trim(run, curves, presets, target)
        except SimulationError as error:
            mismatched.append(str(error))
        steps = ", ".join(f"{name} {time * 1e6:.2f}" for name, time in run["steps"])
        print(f"cold start {target / 1e9:.4f} GHz: band {run['band']}, trim {run['trim']}, "
              f"counts {run['counts']}, lock {run['lock_time'] * 1e6:.2f} us; steps (us): {steps}")
    figures["lock_time_us"] = max(run["lock_time"] for run in runs.values()) * 1e6
    for target, run in runs.items():
        name = "beyond" if target == beyond else f"{target / 1e6:.0f}"
        figures[f"lock_time_{name}_us"] = run["lock_time"] * 1e6

    # ---- noise, spur and supply jitter ------------------------------------------
    code, trim = runs[CENTRE]["band"], runs[CENTRE]["trim"]
    control = curves[code].control_for(CENTRE)
    index = int(np.argmin(np.abs(np.array(STEPS) - control)))
    blocks = child_seconds()
    figures.update(noise_figures(corner, code, control, trim, currents[trim, index],
                                 mismatch[trim, index],
                                 bleed[trim, index] / currents[trim, index],
                                 highest, currents, filter_values))

    print(f"CPU: {blocks / 60:.2f} min in block runs and the cold starts, "
          f"{(child_seconds() - blocks) / 60:.2f} min in the noise runs")
    print_figures("model", figures)
    if mismatched:
        raise SimulationError("; ".join(mismatched))


def noise_figures(corner, code, control, trim, pump_current, mismatch, bleed,
                  highest, currents, filter_values):
    """Jitter by source at 2.96 GHz, supply jitter and fractional spur.

    The sources are measured at the band, control and trim that 2.96 GHz
    locks with, and they pass through the loop of the highest trimmed
    crossover, where the modulator's noise is largest. The supply jitter
    takes the pushing at 10 MHz from the same runs, at every ripple
    frequency of its sweep."""
    folder = corner.folder
    sources = noise.measure_sources(corner, code, control, pump_current, mismatch, bleed,
                                    trim)
    loop = loopmodel.Loop(currents[highest["trim"], STEPS.index(highest["control"])],
                          highest["gain"], highest["frequency"] / REFERENCE, filter_values)
    budget = noise.jitter_budget(sources, loop)
    bias = sources.bias
    supply = noise.supply_dj(loop, bias.pushing, sources.path.delay_pushing, sources.carrier)
    spur = noise.frac_spur_dbc(loop, mismatch, bleed, sources.reset_width)
    print("estimate: sensitivities from noiseless runs, device noise from .noise")
    print(bias.table())
    print(budget.table())

    with open(folder / "supply_dj.csv", "w") as stream:
        stream.write("ripple_hz,total_ps,oscillator_ps,delay_ps\n")
        for row in zip(supply.frequency, supply.total_ps, supply.oscillator_ps,
                       supply.delay_ps):
            stream.write(",".join(f"{value:.6e}" for value in row) + "\n")
    names = list(budget.psd)
    total = sum(budget.psd.values())
    with open(folder / "phase_noise.csv", "w") as stream:
        # one-sided phase density S(f) in rad^2/Hz as L(f) = S(f) / 2 in dBc/Hz
        stream.write("offset_hz,total_dbc_hz," + ",".join(f"{n}_dbc_hz" for n in names) + "\n")
        for index, offset in enumerate(budget.frequency):
            values = [total[index]] + [budget.psd[n][index] for n in names]
            stream.write(f"{offset:.6e}," + ",".join(
                f"{10 * np.log10(max(v / 2, 1e-300)):.3f}" for v in values) + "\n")

    figures = {"jitter_ps": budget.total_ps}
    figures.update({f"jitter_{name}_ps": value for name, value in budget.jitter_ps.items()})
    figures.update({
        "feed_gate_kick_mhz_per_v": bias.kick / 1e6,
        "feed_gate_dc_mhz_per_v": bias.dc["feed_gate"] / 1e6,
        "feed_gate_10mhz_mhz_per_v": bias.sensitivity("feed_gate", 10e6) / 1e6,
    })
    for node in noise.BIAS_NODES:
        figures[f"{node}_dc_mhz_per_v"] = bias.dc[node] / 1e6
        figures[f"{node}_highest_tone_mhz_per_v"] = bias.highest(node) / 1e6
    figures["pushing_10mhz_mhz_per_v"] = abs(bias.pushing) / 1e6
    figures["supply_dj_ps"] = supply.at(10e6)
    figures["supply_dj_worst_ps"] = supply.worst_ps
    figures["frac_spur_dbc"] = spur.dbc
    return figures


if __name__ == "__main__":
    main()
