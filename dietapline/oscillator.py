# ----------------------------------------------------------------------------
# oscillator.py  Oscillator bench circuit and its readings
# ----------------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import measure
from .spice import SimulationError, read_table, run_deck

TAPS = 12
CODES = range(TAPS + 1)
CONTROL_LOW = 0.40
CONTROL_HIGH = 0.75
CONTROL_MID = 0.575
CONTROL_STEPS = tuple(round(CONTROL_LOW + 0.05 * k, 3) for k in range(8))
GAIN_SIGN = 1                       # the NMOS varactor's capacitance falls as vtune rises

SUPPLY_LOW = 1.14
SUPPLY_HIGH = 1.26
SUPPLY_STEP = 0.02                  # static pushing step

# Presets as shares of the supply, as the bias deck measures the ladder.
# Low and high sit near the ends of the control range at 1.2 V, so the
# logic's gain count reads the half-range gains inside the lock range.
LOW_RATIO = 0.3326
MID_RATIO = 0.479
HIGH_RATIO = 0.6228

# Band search error, one count of about 0.98 MHz
SEARCH_ERROR = 1.0e6

# Next-stage loads on the CML buffer outputs (divider cell and output buffer
# inputs, with 20 um of wire each)
BUFFER_LOAD = 32e-15

# Batch runs: the kick starts the tank near its final swing, so 2.5 ns
# settle it to about 1 MHz, and 4 ns hold 10 cycles or more
BATCH_STOP = 6.5e-9
BATCH_SETTLE = 2.5e-9
POINTS_PER_PROCESS = 6

# Settled runs: away from a corner's own temperature the kick leaves the
# envelope 20 to 100 ns from its own swing, and the frequency follows the
# swing. Their frequency is read over the last SETTLED_WINDOW only where the
# cycle amplitude moves by less than ENVELOPE_TOLERANCE, and a run that has
# not settled is run again at twice its length, at most twice.
SETTLED_STOP = 80e-9
SETTLED_WINDOW = 10e-9
SETTLED_RETRIES = 2
ENVELOPE_TOLERANCE = measure.ENVELOPE_TOLERANCE

# Coil loss against temperature: the specification's Q of 10 to 12 sits
# at the hot and cold ends of the range.
TEMP_COLD = -40.0
TEMP_HOT = 105.0
COIL_Q = {TEMP_COLD: 12.0, TEMP_HOT: 10.0}

# Start-up from rest: the feed gate slews in about 0.2 us at the sign-off
# corners and 0.45 us at slow and -40 C, which gets the longer run
STARTUP_STOP = 300e-9
STARTUP_LONG_STOP = 900e-9
STARTUP_TOLERANCE = 0.02
# At slow and -40 C the envelope swings from 0.65 to 0.24 V after the start,
# and trap at 15 ps steps stops on a time step near 0.42 us, so the longer
# run takes 6 ps (output and largest step below)
STARTUP_STEPS = (10e-12, 15e-12)
STARTUP_LONG_STEPS = (5e-12, 6e-12)

# Core current step of the swing sensitivity, a share of the bias block's
# output
CURRENT_STEP = 0.10


def stepped_supply(vdd, step=SUPPLY_STEP, high=SUPPLY_HIGH):
    """Supply of the static pushing step: up by `step`, or down where up
    would pass the top of the supply range."""
    if not (np.isfinite(vdd) and vdd > 0 and step > 0):
        raise ValueError("supply and step must be positive")
    return round(vdd + step if vdd + step <= high + 1e-9 else vdd - step, 4)


def thermometer(code):
    """Tap gate levels for a band code: taps 0 .. code-1 are on."""
    if not 0 <= code <= TAPS:
        raise ValueError(f"band code {code} outside 0 .. {TAPS}")
    return [1 if tap < code else 0 for tap in range(TAPS)]


def gain_sign(sign=None):
    """sign, or GAIN_SIGN when it is None; ValueError unless +1 or -1."""
    sign = GAIN_SIGN if sign is None else sign
    if sign not in (1, -1):
        raise ValueError(f"gain sign {sign} is neither +1 nor -1")
    return sign


def frequency_order(first, second, sign=None):
    """The pair unchanged for a rising tuning curve and swapped for a
    falling one (sign None: GAIN_SIGN).

    A pair held in voltage order, such as the two ends of the control
    range or the pump's up and down pins, comes back in frequency order,
    and a pair in frequency order comes back in voltage order."""
    return (first, second) if gain_sign(sign) > 0 else (second, first)


def loop_nets(sign=None):
    """Nets on the pins that carry the gain's sign where the blocks close
    the loop, keyed by pin name.

    The logic and the PFD work in frequency order (up raises the
    frequency, PRESET_LOW gives the low-frequency end, below flags the
    low-frequency end), the pump, its ladder and the window comparator in
    voltage order. A falling curve therefore crosses the pump's up and
    down inputs, its vpreset_low and vpreset_high inputs, and the window
    comparator's below and above outputs."""
    up, down = frequency_order("up", "down", sign)
    low, high = frequency_order("vpreset_low", "vpreset_high", sign)
    below, above = frequency_order("below", "above", sign)
    return {"up": up, "down": down, "vpreset_low": low, "vpreset_high": high,
            "below": below, "above": above}


def pump_instance(trim, preset0, preset1, vss="0", sign=None):
    """The charge pump of a loop deck, driven by the PFD's up and down and
    fed by the bias block's ladder, crossed as loop_nets gives."""
    nets = loop_nets(sign)
    return (f"xpump {nets['up']} {nets['down']} {trim} {preset0} {preset1} vctrl iref\n"
            f"+ {nets['vpreset_low']} vpreset_mid {nets['vpreset_high']} vdd {vss} charge_pump")


def window_instance(vss="0", sign=None):
    """The window comparator of a loop deck, its flags on the logic's
    below and above nets, crossed as loop_nets gives."""
    nets = loop_nets(sign)
    return (f"xwindow vctrl vwindow_low vwindow_high {nets['below']} {nets['above']} "
            f"ibias_window vdd {vss} window_comparator")


def supply_value(vdd):
    """Deck text for the supply: the corner's parameter or a number."""
    return "{vdd}" if vdd is None else f"{float(vdd):.4f}"


# ----------------------------------------------------------------------------
# Circuit
# ----------------------------------------------------------------------------

def bias_block(enable, loads):
    """The bias block, with a diode-connected NMOS, as its receivers hold,
    on each output named in `loads` (ibias_vco, ibias_cml, ibias_div,
    ibias_out, ibias_window, iref).

    Ports in order: enable ibias_vco ibias_cml ibias_div ibias_out
    ibias_window iref vbias_var vpreset_low vpreset_mid vpreset_high
    vwindow_low vwindow_high vdd vss. Outputs not in `loads` are left open,
    and the supply node is vdd."""
    lines = [f"xbias {enable} ibias_vco ibias_cml ibias_div ibias_out ibias_window iref",
             "+ vbias_var vpreset_low vpreset_mid vpreset_high vwindow_low vwindow_high",
             "+ vdd 0 bias"]
    lines += [f"xload_{pin} {pin} {pin} 0 0 sg13_lv_nmos w=4u l=1u ng=2" for pin in loads]
    return "\n".join(lines)


def resonator(code, tune, vdd=None):
    """Coil and tap array, the band code from ideal levels (the logic's
    static register) at the supply `vdd` (None: the corner's) through the
    code lines' filters, the varactors
    on node `tune`. The open ends carry the estimated wire loads to the core,
    80 um each, which the tap array's subcircuit leaves out."""
    taps = " ".join(f"tap_p{k}" for k in range(TAPS)) + " " + \
        " ".join(f"tap_n{k}" for k in range(TAPS))
    codes = " ".join(f"code{k}" for k in range(TAPS))
    inputs = " ".join(f"code_in{k}" for k in range(TAPS))
    lines = [f"xcoil open_p open_n {taps} 0 coil",
             f"xtaps {taps}",
             f"+ {codes} open_p open_n {tune} vbias_var vdd 0 tap_array",
             f"xcodes {inputs}",
             f"+ {codes} 0 code_filter",
             "cw_open_p open_p 0 8f",
             "cw_open_n open_n 0 8f"]
    for tap, level in enumerate(thermometer(code)):
        lines.append(f"vcode{tap} code_in{tap} 0 dc {supply_value(vdd) if level else 0}")
    return "\n".join(lines)


def circuit(code, control, enable=None, kick=True, vdd=None, current_step=False):
    """The oscillator with its real bias, tap array, coil and CML buffer.

    control is the tuning voltage in volts. enable is a source
    specification for the core's enable pin (None: on at the supply), the
    bias block stays enabled. kick starts the tank from a small
    differential charge instead of waiting for numerical noise. vdd sets
    the supply in volts for every source here (None: the corner's
    parameter vdd). current_step puts a current-controlled source beside
    the core's bias input, fcore, whose gain (0 here) adds that share of
    the bias block's current."""
    supply = supply_value(vdd)
    enable = enable or f"dc {supply}"
    lines = [
        f"vsupply vdd 0 dc {supply}",
        f"vbiasenable bias_enable 0 dc {supply}",
        f"venable enable 0 {enable}",
        f"vcontrol vctrl 0 dc {control}",
        bias_block("bias_enable", ("ibias_div", "ibias_out", "ibias_window", "iref")),
        resonator(code, "vctrl", vdd),
        f"xcore open_p open_n {'ibias_core' if current_step else 'ibias_vco'} enable vdd 0 vco_core",
        "xbuffer open_p open_n cml_p cml_n ibias_cml vdd 0 cml_buffer",
        f"cload_p cml_p 0 {BUFFER_LOAD}",
        f"cload_n cml_n 0 {BUFFER_LOAD}",
    ]
    if current_step:
        lines += ["vcore ibias_vco ibias_core dc 0",
                  "fcore vdd ibias_core vcore 0"]
    if kick:
        # A differential charge of 0.7 pC puts the tank near its final swing
        # without moving the drains' common mode, which settles slowly.
        lines.append("ikick open_n open_p pulse(0 8m 0.1n 10p 10p 80p)")
    return "\n".join(lines)


def tran_deck(corner, code, control, stop, name, temp=None, vdd=None):
    """Transient deck that writes the tank's differential voltage to
    name.tank. temp (C) and vdd (V) override the corner's."""
    return f"""oscillator code {code} control {control}
{corner.includes(temp)}
{circuit(code, control, vdd=vdd)}
.options method=trap
.control
tran 4p {stop} 0 6p
let tank = v(open_p) - v(open_n)
wrdata {name}.tank tank
.endc
.end
"""


def read_settled(folder, name, window=SETTLED_WINDOW, tolerance=ENVELOPE_TOLERANCE,
                 minimum=12):
    """Frequency and envelope of a run over its last `window` seconds.

    Returns a dict: frequency (Hz), amplitude (single-ended, V, the mean
    of the window's cycles), motion (spread of the cycle amplitudes over
    their mean across the window), settling (s, the start of the first
    cycle from which the envelope stays within half of `tolerance` of the
    window's mean) and early (Hz, the frequency in the batch runs' window
    of BATCH_SETTLE to BATCH_STOP, for comparison). Raises ValueError where the envelope moves by more than
    `tolerance` across the window, or the window holds fewer than
    `minimum` rising zero crossings."""
    table = read_table(f"{folder}/{name}.tank", ["tank"])
    time, tank = table["time"], table["tank"]
    start = time[-1] - window
    starts, amplitudes = measure.cycle_amplitudes(time, tank)
    inside = starts >= start
    if np.count_nonzero(inside) < minimum - 1:
        raise ValueError(f"{np.count_nonzero(inside)} whole cycles in the window, "
                         f"{minimum - 1} needed")
    motion = measure.envelope_motion(amplitudes[inside])
    if motion > tolerance:
        raise ValueError(f"envelope moves {100 * motion:.2f} % across the last "
                         f"{window * 1e9:.0f} ns, more than {100 * tolerance:.2f} %")
    final = float(np.mean(amplitudes[inside]))
    frequency, _ = read_tank(folder, name, start, minimum=minimum)
    early, _ = read_tank(folder, name, BATCH_SETTLE, minimum=10, stop=BATCH_STOP)
    return {"frequency": frequency, "amplitude": final / 2, "motion": motion,
            "settling": measure.settling_time(starts, amplitudes, final, tolerance),
            "early": early}


def coil_q_at(corner, temp):
    """Coil Q at an end of the temperature range (COIL_Q), or the corner's
    own at its temperature. Raises ValueError elsewhere."""
    for end, value in COIL_Q.items():
        if abs(temp - end) < 1e-6:
            return value
    if abs(temp - corner.temp) < 1e-6:
        return corner.coil_q
    raise ValueError(f"no coil Q for {temp} C: neither an end of the range nor the corner's")


def run_settled(corner, points, name="settled", stop=SETTLED_STOP, chunks=None,
                retries=SETTLED_RETRIES):
    """read_settled at every point of `points`, (code, control, temp,
    current_step) tuples: band code, tuning voltage (V), temperature (C,
    with the coil Q that coil_q_at gives) and share of core current added. Points of one temperature run in one ngspice process, split into
    up to `chunks` (default DIETAPLINE_JOBS). A point whose envelope has not
    settled is run again at twice the length, up to `retries` times.
    Returns a dict from each point to its reading and a dict from each
    point to the length it needed (s)."""
    points = list(dict.fromkeys(points))
    workers = chunks or int(os.environ.get("DIETAPLINE_JOBS", "1"))
    readings, lengths, errors = {}, {}, {}
    coil_q = {temp: coil_q_at(corner, temp) for temp in {point[2] for point in points}}
    pending = points
    for attempt in range(retries + 1):
        length = stop * 2 ** attempt
        groups = {}
        for point in pending:
            groups.setdefault(point[2], []).append(point)
        jobs = []
        for temp, members in groups.items():
            count = max(1, min(workers, len(members)))
            for chunk in range(count):
                part = members[chunk::count]
                deck_name = f"{name}_{attempt}_{temp:+.0f}_{chunk}".replace("+", "p").replace("-", "m")
                deck = batch_deck(corner, [(code, control, corner.vdd) for code, control, _, _ in part],
                                  deck_name, temp=temp, stop=length, coil_q=coil_q[temp],
                                  current_steps=[step for *_, step in part])
                jobs.append((deck, deck_name, part))
        with ThreadPoolExecutor(max_workers=workers) as pool:
            list(pool.map(lambda job: run_deck(job[0], corner.folder, job[1]), jobs))
        pending = []
        for _, deck_name, part in jobs:
            for index, point in enumerate(part):
                try:
                    readings[point] = read_settled(corner.folder, f"{deck_name}_{index}")
                    lengths[point] = length
                except ValueError as error:
                    errors[point] = f"{deck_name}_{index}: {error}"
                    pending.append(point)
        if not pending:
            return readings, lengths
    raise SimulationError("; ".join(errors[point] for point in pending))


def read_tank(folder, name, settle, minimum=12, stop=None):
    """Frequency and amplitude of the tank from `settle` to `stop` seconds
    (None: the end of the run), from at least `minimum` rising zero
    crossings."""
    table = read_table(f"{folder}/{name}.tank", ["tank"])
    keep = table["time"] >= settle
    if stop is not None:
        # One sample past the window, so that a crossing in the step that
        # passes `stop` counts as it would in a run that ends there
        keep &= np.arange(len(keep)) <= np.searchsorted(table["time"], stop)
    time, tank = table["time"][keep], table["tank"][keep]
    rises = measure.crossings(time, tank, 0.0, rising=True)
    if stop is not None:
        rises = rises[rises <= stop]
    if len(rises) < minimum:
        raise ValueError(f"{len(rises)} crossings found, {minimum} needed")
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])
    amplitude = 0.25 * (np.max(tank) - np.min(tank))
    return frequency, amplitude


# ----------------------------------------------------------------------------
# Batch runs
# ----------------------------------------------------------------------------

def batch_deck(corner, points, name, temp=None, stop=BATCH_STOP, coil_q=None,
               current_steps=None):
    """One ngspice deck that runs every (code, control, vdd) point of
    `points` in turn, at temperature temp and coil Q coil_q (None: the
    corner's), and writes point k's tank to name_k.tank. The sources are
    altered between points, so the models load once. current_steps, one a
    point, adds that share of the bias block's current to the core's."""
    if not points:
        raise ValueError("no points to run")
    if current_steps is not None and len(current_steps) != len(points):
        raise ValueError("one current step a point is needed")
    first_code, first_control, first_vdd = points[0]
    body = []
    for index, (code, control, vdd) in enumerate(points):
        supply = f"{float(vdd):.4f}"
        body += [f"alter vsupply dc={supply}",
                 f"alter vbiasenable dc={supply}",
                 f"alter venable dc={supply}",
                 f"alter vcontrol dc={float(control):.4f}"]
        body += [f"alter vcode{tap} dc={supply if level else 0}"
                 for tap, level in enumerate(thermometer(code))]
        if current_steps is not None:
            body.append(f"alter fcore gain={float(current_steps[index]):.4f}")
        body += [f"tran 4p {stop} 0 6p",
                 "let tank = v(open_p) - v(open_n)",
                 f"wrdata {name}_{index}.tank tank",
                 "destroy all"]
    return f"""oscillator batch {name}
{corner.includes(temp, coil_q)}
{circuit(first_code, first_control, vdd=first_vdd, current_step=current_steps is not None)}
.options method=trap
.save v(open_p) v(open_n)
.control
{chr(10).join(body)}
.endc
.end
"""


def run_points(corner, points, name="batch", chunks=None, stop=BATCH_STOP,
               settle=BATCH_SETTLE):
    """Frequency and amplitude of the tank at every point.

    points is a sequence of (code, control, vdd, temp) tuples: band code,
    tuning voltage (V), supply (V, None for the corner's) and temperature
    (C, None for the corner's). Points that share a temperature run in one
    ngspice process, split into up to `chunks` processes (default
    DIETAPLINE_JOBS) of at least six points that run side by side. Returns a dict from each point
    tuple to (frequency in Hz, single-ended amplitude in V). Raises
    SimulationError when a run fails or a tank does not oscillate."""
    readings = run_windows(corner, points, [(settle, None)], name, chunks, stop)
    return {point: windows[0] for point, windows in readings.items()}


def run_windows(corner, points, windows, name="batch", chunks=None, stop=BATCH_STOP):
    """As run_points, read in each (start, stop) window of `windows` (stop
    None: the end of the run). Returns a dict from each point to a list of
    (frequency, amplitude), one a window."""
    points = list(dict.fromkeys(points))
    workers = chunks or int(os.environ.get("DIETAPLINE_JOBS", "1"))
    groups = {}
    for point in points:
        code, control, vdd, temp = point
        vdd = corner.vdd if vdd is None else vdd
        groups.setdefault(temp, []).append((point, (code, control, vdd)))

    jobs = []
    for group_index, (temp, members) in enumerate(groups.items()):
        count = max(1, min(workers, len(members) // POINTS_PER_PROCESS))
        for chunk in range(count):
            part = members[chunk::count]
            deck_name = f"{name}_{group_index}_{chunk}"
            deck = batch_deck(corner, [settings for _, settings in part], deck_name,
                              temp=temp, stop=stop)
            jobs.append((deck, deck_name, part))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(lambda job: run_deck(job[0], corner.folder, job[1]), jobs))

    results = {}
    for _, deck_name, part in jobs:
        for index, (point, _) in enumerate(part):
            try:
                results[point] = [read_tank(corner.folder, f"{deck_name}_{index}", start,
                                            minimum=10, stop=end) for start, end in windows]
            except ValueError as error:
                raise SimulationError(f"{deck_name}_{index} {point}: {error}") from error
    return results


def nearest_code(frequency_of, target, codes=CODES):
    """Band code whose frequency lies nearest `target`, found by bisection
    over `codes`, and every frequency measured on the way, {code: Hz}.

    frequency_of(code) measures one band. The frequency must rise with
    the code. Measured bands that do not raise ValueError, because the
    bisection would then not find the nearest band."""
    codes = sorted(codes)
    measured = {}

    def at(index):
        code = codes[index]
        if code not in measured:
            measured[code] = float(frequency_of(code))
        return measured[code]

    low, high = 0, len(codes) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle) < target:
            low = middle
        else:
            high = middle
    at(low)
    at(high)
    order = sorted(measured)
    values = [measured[code] for code in order]
    if any(after <= before for before, after in zip(values, values[1:])):
        raise ValueError("band frequencies do not rise with the code: " + ", ".join(
            f"{code} {measured[code] / 1e9:.4f} GHz" for code in order))
    code = min((codes[low], codes[high]), key=lambda c: abs(measured[c] - target))
    return code, measured


# ----------------------------------------------------------------------------
# Tank Q and start-up
# ----------------------------------------------------------------------------

def ac_deck(corner, code, name):
    """Small-signal deck of the disabled oscillator's tank impedance."""
    return f"""tank impedance code {code}
{corner.includes()}
{circuit(code, CONTROL_MID, enable="dc 0", kick=False)}
idrive open_p open_n dc 0 ac 1
.control
ac lin 801 2.2e9 3.8e9
let impedance = mag(v(open_p) - v(open_n))
wrdata {name}.impedance impedance
.endc
.end
"""


def ac_batch_deck(corner, codes, name):
    """ac_deck for several band codes in one ngspice process; code k's
    impedance goes to name_k.impedance."""
    codes = list(codes)
    if not codes:
        raise ValueError("no codes to run")
    body = []
    for code in codes:
        body += [f"alter vcode{tap} dc={corner.vdd if level else 0}"
                 for tap, level in enumerate(thermometer(code))]
        body += ["ac lin 801 2.2e9 3.8e9",
                 "let impedance = mag(v(open_p) - v(open_n))",
                 f"wrdata {name}_{code}.impedance impedance",
                 "destroy all"]
    return f"""tank impedance codes {codes[0]} to {codes[-1]}
{corner.includes()}
{circuit(codes[0], CONTROL_MID, enable="dc 0", kick=False)}
idrive open_p open_n dc 0 ac 1
.control
{chr(10).join(body)}
.endc
.end
"""


def read_q(folder, name):
    """Resonant frequency and Q (centre over -3 dB width) of a tank."""
    table = read_table(f"{folder}/{name}.impedance", ["impedance"])
    frequency, impedance = table["time"], table["impedance"]
    peak = int(np.argmax(impedance))
    if peak in (0, len(impedance) - 1):
        raise SimulationError(f"{name}: resonance outside the sweep")
    half = impedance[peak] / np.sqrt(2)
    lower = measure.crossings(frequency[:peak + 1], impedance[:peak + 1], half,
                              rising=True, minimum=1)[-1]
    upper = measure.crossings(frequency[peak:], impedance[peak:], half,
                              rising=False, minimum=1)[0]
    return frequency[peak], frequency[peak] / (upper - lower)


def startup_deck(corner, code, name, stop=STARTUP_STOP, steps=STARTUP_STEPS):
    """The core's enable steps at 2 ns from rest. The mirror slews the
    feed gate's filter in about 0.2 us, so the run lasts 0.3 us. A seeded
    random current of 1 uA rms in 50 ps steps across the tank, a little
    above the thermal noise of its 1 kohm over 10 GHz, stands for the
    device noise that starts a real oscillator. The envelope is all that is
    read, so 20 steps a cycle do. steps holds the output step and the
    largest step (s)."""
    return f"""oscillator start-up code {code}
{corner.includes()}
{circuit(code, CONTROL_MID, enable="pwl(0 0 2n 0 2.1n {vdd})", kick=False)}
inoise open_p open_n dc 0 trrandom(2 50p 0 1u 0)
.options method=trap
.save v(open_p) v(open_n)
.control
tran {steps[0]:.3g} {stop:.4g} 0 {steps[1]:.3g}
let tank = v(open_p) - v(open_n)
wrdata {name}.tank tank
.endc
.end
"""


def read_startup(folder, name, enable_at=2.1e-9, tolerance=STARTUP_TOLERANCE):
    """Time from enable until the envelope holds 90 % of its final value.

    The final value is the peak of the last 3 ns, and it must lie within
    `tolerance` of the peak of the 3 ns that end 20 ns earlier, or the
    start-up has not ended inside the run (SimulationError)."""
    table = read_table(f"{folder}/{name}.tank", ["tank"])
    time, tank = table["time"], np.abs(table["tank"])
    final = np.max(tank[time > time[-1] - 3e-9])
    if final < 0.05:
        raise SimulationError(f"{name}: the tank did not start")
    earlier = tank[(time > time[-1] - 23e-9) & (time <= time[-1] - 20e-9)]
    if len(earlier) == 0 or abs(np.max(earlier) / final - 1) > tolerance:
        raise SimulationError(f"{name}: the envelope still grows at the end of the run")
    above = np.nonzero(tank >= 0.9 * final)[0]
    return time[above[0]] - enable_at


# ----------------------------------------------------------------------------
# Band plan readings
# ----------------------------------------------------------------------------

def _curve(curve, name):
    """Check a tuning curve given as {control: frequency}."""
    if len(curve) < 2:
        raise ValueError(f"{name}: at least two control points are needed")
    controls = np.array(sorted(curve), dtype=float)
    frequencies = np.array([curve[c] for c in sorted(curve)], dtype=float)
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise ValueError(f"{name}: NaN or infinite values")
    if np.any(frequencies <= 0):
        raise ValueError(f"{name}: frequencies must be positive")
    return controls, frequencies


def frequency_at(curve, control):
    """Frequency at `control` by linear interpolation of {control: frequency};
    outside the measured controls raises ValueError."""
    controls, frequencies = _curve(curve, "curve")
    if not controls[0] - 1e-9 <= control <= controls[-1] + 1e-9:
        raise ValueError(f"control {control} outside {controls[0]} .. {controls[-1]}")
    return float(np.interp(control, controls, frequencies))


def control_for(controls, frequencies, target):
    """Control voltage at which a tuning curve, sampled at `controls`
    (increasing) with `frequencies`, reaches `target`, by linear
    interpolation. The curve may rise or fall but must do so at every step.

    Raises ValueError when it does not or when the target lies outside it."""
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.shape != frequencies.shape or controls.ndim != 1 or len(controls) < 2:
        raise ValueError("controls and frequencies must be 1-D, of one length, two or more")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))):
        raise ValueError("NaN or infinite values")
    if np.any(np.diff(controls) <= 0):
        raise ValueError("controls must increase")
    steps = np.diff(frequencies)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("the curve is not monotonic")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"{target / 1e9:.4f} GHz outside {frequencies.min() / 1e9:.4f} to "
                         f"{frequencies.max() / 1e9:.4f} GHz")
    # np.interp needs rising x and returns garbage for a falling curve
    order = np.argsort(frequencies)
    return float(np.interp(target, frequencies[order], controls[order]))


def local_gains(curve):
    """Gain (Hz/V) of every interval between adjacent controls."""
    controls, frequencies = _curve(curve, "curve")
    return np.diff(frequencies) / np.diff(controls)


def local_gain_ratio(curve):
    """Largest over smallest |local gain| of one tuning curve, which must
    rise at every step or fall at every step."""
    gains = local_gains(curve)
    if not (np.all(gains > 0) or np.all(gains < 0)):
        raise ValueError("the curve is not monotonic")
    gains = np.abs(gains)
    return float(np.max(gains) / np.min(gains))


def overlaps_pct(low, high):
    """Overlap of each band with the next, in percent of the larger span.

    low and high map each band code to its frequency at the two ends of the
    control range. The ends are taken in frequency order, so a band whose
    frequency falls with control counts the same as one that rises."""
    codes = sorted(low)
    if sorted(high) != codes or len(codes) < 2:
        raise ValueError("low and high must hold the same two or more codes")
    bottom = {code: min(low[code], high[code]) for code in codes}
    top = {code: max(low[code], high[code]) for code in codes}
    result = []
    for code, following in zip(codes, codes[1:]):
        span = max(top[code] - bottom[code], top[following] - bottom[following])
        if span <= 0:
            raise ValueError(f"band {code} or {following} does not move with control")
        result.append(100 * (top[code] - bottom[following]) / span)
    return result


def pushing(frequency_low, frequency_high, vdd_low, vdd_high):
    """Pushing in Hz/V between two supplies at fixed control."""
    if not vdd_high != vdd_low:
        raise ValueError("the two supplies must differ")
    if not (np.isfinite(frequency_low) and np.isfinite(frequency_high)):
        raise ValueError("frequencies must be finite")
    return (frequency_high - frequency_low) / (vdd_high - vdd_low)


def band_margin(curves, step, push, drift, search_error=SEARCH_ERROR,
                mid_ratio=MID_RATIO, low=CONTROL_LOW, high=CONTROL_HIGH):
    """What a band has left to hold lock after calibration, in Hz.

    curves maps each supply end (V) to the band's {control: frequency}. The
    band is searched at the mid preset, mid_ratio times the supply, so at
    each supply the room to either end of the control range is
    min(f(mid) - f_min, f_max - f(mid)), with f_min and f_max the band's
    ends in frequency order, whatever the sign of its gain. From the least
    of these the half band step, the search error, the DC pushing over the
    supply range and the drift over temperature are taken (all in Hz,
    counted by size)."""
    if len(curves) < 1:
        raise ValueError("no supply given")
    rooms = []
    for vdd, curve in curves.items():
        mid = mid_ratio * vdd
        if not low < mid < high:
            raise ValueError(f"mid preset {mid:.3f} V outside {low} .. {high} V")
        f_mid = frequency_at(curve, mid)
        ends = (frequency_at(curve, low), frequency_at(curve, high))
        rooms.append(min(f_mid - min(ends), max(ends) - f_mid))
    return min(rooms) - abs(step) / 2 - abs(search_error) - abs(push) - abs(drift)
