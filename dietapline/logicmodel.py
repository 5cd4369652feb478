# ----------------------------------------------------------------------------
# logicmodel.py  Real-number model around the logic in Icarus
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import numpy as np

from . import oscillator
from .spice import ROOT, SimulationError

REFERENCE = 125e6
WINDOW = 128                        # reference cycles a count
COUNT_HZ = REFERENCE / WINDOW       # oscillator frequency a count, 976.5625 kHz
CODES = 13
VOLTAGES = np.round(np.arange(0.30, 0.90 + 1e-9, 0.05), 2)

# Presets as shares of the supply, and their voltages at 1.2 V
SUPPLY = 1.2
RATIOS = (oscillator.LOW_RATIO, oscillator.MID_RATIO, oscillator.HIGH_RATIO)
PRESETS = tuple(round(ratio * SUPPLY, 4) for ratio in RATIOS)
HALVES = (PRESETS[1] - PRESETS[0], PRESETS[2] - PRESETS[1])

# Pump units of each trim code: coarse factors 5, 7, 10 and 14 times a fine
# mirror of 10 to 13 units. Code 8 (100 units) gives 213 uA at typ.
PUMP_UNITS = np.array([5, 7, 10, 14]).repeat(4) * np.tile([10, 11, 12, 13], 4)
PUMP_UNIT = 2.13e-6
PRODUCT_CENTRE = 220e6 * 200e-6     # gain times pump current, Hz/V x A

RTL = [ROOT / "rtl" / name for name in
       ("mash111.sv", "frequency_counter.sv", "lock_detect.sv", "sequencer.sv",
        "dietapline_logic.sv")]
MODEL = [ROOT / "tb" / "model" / name for name in
         ("oscillator_model.sv", "divider_model.sv", "pfd_model.sv",
          "pump_filter_model.sv", "loop_model.sv")]
BENCH = ROOT / "tb" / "logic_tb.sv"
SNAPSHOT_BENCH = ROOT / "tb" / "snapshot_tb.sv"
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" \
    / "sg13g2_stdcell" / "verilog"
CELL_PREFIX = "sg13g2_"
TYPICAL_LIBERTY = CELL_MODELS.parent / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

# Sequencer waits in reference cycles and the steps that the bench logs
WAITS = {"START_CYCLES": 125, "PRESET_CYCLES": 250, "RETURN_CYCLES": 125,
         "BAND_CYCLES": 16, "LOCK_DEADLINE": 375}
STEPS = ("start", "preset", "search", "gain", "return", "lock_wait", "locked")


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def centre_gain(code):
    """Oscillator gain (Hz/V) that puts a trim code exactly on the centre."""
    return PRODUCT_CENTRE / (PUMP_UNIT * PUMP_UNITS[code])


def trim_steps(half):
    """Thresholds of the RTL trim table for one half of the control range.

    Entry i is 16 times the count rise over `half` volts at which the code
    steps from i to i + 1, the geometric mean of the rises that put codes i
    and i + 1 exactly on the centre."""
    return [round(16 * half / COUNT_HZ * math.sqrt(centre_gain(i) * centre_gain(i + 1)))
            for i in range(15)]


def trim_for(low, mid, high, target):
    """Trim code that the RTL picks from its counts, bit exact.

    low, mid and high are the chosen band's counts (oscillator cycles in 128
    reference cycles) at the low, mid and high presets, and target is
    the target's count, 128 times the division ratio rounded to an integer.
    The half of the range that holds the target gives the rise."""
    values = [low, mid, high, target]
    if any(not float(v).is_integer() or v < 0 or v > 4095 for v in values):
        raise ValueError("counts must be integers from 0 to 4095")
    low, mid, high, target = (int(v) for v in values)
    upper = target > mid
    rise = max(high - mid, 0) if upper else max(mid - low, 0)
    steps = trim_steps(HALVES[1] if upper else HALVES[0])
    return sum(1 for step in steps if 16 * rise < step)


def count_of(frequency):
    """Count that a 128-cycle window reads at an oscillator frequency in Hz,
    without the window's error of up to one count either way."""
    return int(round(frequency / COUNT_HZ))


def target_count(ratio):
    """Count the RTL compares with: 128 N, rounded as the logic does."""
    integer, fraction = ratio_words(ratio)
    return ((integer << 20) + fraction + 4096) >> 13


def ratio_words(ratio):
    """Integer part and 20-bit fraction of a division ratio."""
    if not 16 <= ratio < 31:
        raise ValueError(f"division ratio {ratio} outside 16 to 31")
    integer = int(math.floor(ratio))
    fraction = int(round((ratio - integer) * 2**20))
    if fraction == 2**20:
        integer, fraction = integer + 1, 0
    return integer, fraction


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, cold_tuning, pump_current, bleed, mismatch, filter,
                     preset_tau, divider_delay, cell_delay, pushing,
                     hot_tuning=None, supply_offset=0.0, temperature=(0.0, 0.0, 0.0, 0.0),
                     preset_voltages=PRESETS, window=(0.40, 0.75),
                     compliance=(0.25, 0.95), step=100e-12, gain_sign=None):
    """Write the model's parameter file (plain text, one key a line).

    cold_tuning    13 x 13 oscillator frequencies in Hz, band code by control
                   voltage 0.30, 0.35 .. 0.90 V
    gain_sign      +1 when the frequency rises with the control voltage, -1
                   when it falls (None: oscillator.GAIN_SIGN); every band of
                   both tables must run that way from 0.30 to 0.90 V. The
                   model crosses its pump, ladder and window by it, as the
                   decks do
    hot_tuning     the same at the other temperature fit (default: cold)
    temperature    (weight before, weight after, ramp start s, ramp end s);
                   weight 0 is the cold fit, 1 the hot fit
    pump_current   16 pump currents in A, by trim code
    bleed          offset current as a fraction of the pump current
    mismatch       (up - down) / mean of the pump currents
    filter         (R1, C1, C2, R3, C3) in ohm and F; C3 includes the varactors
    preset_voltages the ladder's (low, mid, high) in V; preset_tau in s
    divider_delay  oscillator edge to feedback edge, s, cells included
    cell_delay     one cell of the ripple, s
    pushing        Hz/V, times supply_offset in V
    window         window comparator thresholds, V
    compliance     control voltages beyond which the pump stops driving, V
    step           integration step of the filter, s
    """
    cold = np.asarray(cold_tuning, dtype=float)
    hot = cold if hot_tuning is None else np.asarray(hot_tuning, dtype=float)
    current = np.asarray(pump_current, dtype=float)
    if cold.shape != (CODES, len(VOLTAGES)) or hot.shape != cold.shape:
        raise ValueError(f"tuning tables must be {CODES} x {len(VOLTAGES)}")
    if not (np.all(np.isfinite(cold)) and np.all(cold > 0)
            and np.all(np.isfinite(hot)) and np.all(hot > 0)):
        raise ValueError("tuning tables must hold positive frequencies")
    if current.shape != (16,) or not np.all(current > 0):
        raise ValueError("pump_current must hold 16 positive currents")
    if len(filter) != 5 or not all(v > 0 for v in filter):
        raise ValueError("filter must be five positive values R1 C1 C2 R3 C3")
    if not (preset_tau > 0 and divider_delay > 0 and cell_delay > 0 and step > 0):
        raise ValueError("preset_tau, delays and step must be positive")
    if not 0 <= bleed < 1 or not -1 < mismatch < 1:
        raise ValueError("bleed and mismatch must be fractions")
    if len(temperature) != 4 or len(preset_voltages) != 3 or len(window) != 2:
        raise ValueError("temperature, preset_voltages or window malformed")
    gain_sign = oscillator.gain_sign(gain_sign)
    for name, table in (("cold_tuning", cold), ("hot_tuning", hot)):
        wrong = np.nonzero(np.sign(table[:, -1] - table[:, 0]) != gain_sign)[0]
        if len(wrong):
            raise ValueError(f"{name}: band {wrong[0]} does not run with the gain sign "
                             f"{gain_sign:+d}")

    lines = []
    for name, table in (("cold_tuning", cold), ("hot_tuning", hot)):
        for code in range(CODES):
            lines.append(f"{name} {code} " + " ".join(f"{f:.6e}" for f in table[code]))
    lines += [
        "pump_current " + " ".join(f"{i:.6e}" for i in current),
        f"pump_mismatch {mismatch:.6e}",
        f"bleed {bleed:.6e}",
        "filter " + " ".join(f"{v:.6e}" for v in filter),
        "preset " + " ".join(f"{v:.6e}" for v in preset_voltages) + f" {preset_tau:.6e}",
        f"window {window[0]:.6e} {window[1]:.6e}",
        f"compliance {compliance[0]:.6e} {compliance[1]:.6e}",
        f"step {step:.6e}",
        f"divider_delay {divider_delay:.6e}",
        f"cell_delay {cell_delay:.6e}",
        f"pushing {pushing:.6e} {supply_offset:.6e}",
        "temperature " + " ".join(f"{v:.6e}" for v in temperature),
        f"gain_sign {gain_sign:d}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

def compile_bench(folder, waits=None, name="logic_tb.vvp"):
    """Compile the logic, the model and the bench into folder/name.

    waits overrides entries of WAITS (reference cycles)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    chosen = dict(WAITS)
    for key, value in (waits or {}).items():
        if key not in WAITS:
            raise ValueError(f"unknown wait {key}")
        chosen[key] = int(value)
    output = folder / name
    command = ["iverilog", "-g2012", "-o", str(output)]
    command += [f"-Plogic_tb.{key}={value}" for key, value in chosen.items()]
    command += [str(p) for p in RTL + MODEL + [BENCH]]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise SimulationError("iverilog: " + (result.stderr.strip() or "no output"))
    return output


def run_bench(vvp, parameters, case, arguments=(), timeout=600):
    """Run one case of the bench; returns its output lines.

    Raises SimulationError when vvp fails, reports a fatal error or does not
    print its failure count."""
    command = ["vvp", "-n", str(vvp), f"+parameters={parameters}", f"+case={case}"]
    command += list(arguments)
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "failures = " not in text:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise SimulationError(f"vvp {case} failed: {tail}")
    return text.splitlines()


# ----------------------------------------------------------------------------
# Gate-level netlist
# ----------------------------------------------------------------------------

INSTANCE = re.compile(r"^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(",
                      re.MULTILINE)
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "always",
            "initial", "function", "task"}


def netlist_cells(text, top="dietapline_logic"):
    """Cell counts of the top module of a gate-level netlist, by cell name.

    Raises ValueError when the module is missing or unterminated, carries
    parameters, or instantiates anything but kit cells and modules of the
    same netlist."""
    start = re.search(rf"^\s*module\s+{top}\s*[(;#]", text, re.MULTILINE)
    if not start:
        raise ValueError(f"no module {top} in the netlist")
    end = re.search(r"^\s*endmodule\b", text[start.end():], re.MULTILINE)
    if not end:
        raise ValueError(f"module {top} has no endmodule")
    body = text[start.end():start.end() + end.start()]
    if re.search(r"\bparameter\b|#\s*\(", text[start.start():start.end() + end.start()]):
        raise ValueError(f"module {top} has parameters, not a gate-level netlist")
    cells = Counter(name for name, _ in INSTANCE.findall(body) if name not in KEYWORDS)
    modules = set(re.findall(r"^\s*module\s+(\S+?)\s*[(;#]", text, re.MULTILINE))
    foreign = sorted(name for name in cells
                     if not name.startswith(CELL_PREFIX) and name not in modules)
    if foreign:
        raise ValueError("cells outside the kit library: " + " ".join(foreign[:5]))
    if not cells:
        raise ValueError(f"module {top} instantiates no cells")
    return cells


def compile_netlist_bench(folder, netlist, waits=None, name="logic_netlist_tb.vvp"):
    """Compile a gate-level netlist of dietapline_logic, the kit's cell
    models, the model and the bench into folder/name.

    A netlist has no parameters, so waits must equal the RTL defaults."""
    if any(WAITS.get(key) != int(value) for key, value in (waits or {}).items()):
        raise ValueError("a netlist runs only with the RTL default waits")
    netlist = Path(netlist)
    cells = netlist_cells(netlist.read_text())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    libraries = [CELL_MODELS / "sg13g2_udp.v", CELL_MODELS / "sg13g2_stdcell.v"]
    for library in libraries:
        if not library.exists():
            raise SimulationError(f"cell models not found: {library}")
    command = ["iverilog", "-g2012", "-DNETLIST", "-o", str(output)]
    command += [str(p) for p in libraries + [netlist] + MODEL + [BENCH]]
    result = subprocess.run(command, capture_output=True, text=True)
    # Icarus declines the cells' edge paths with ifnone and goes on without
    # them, which loses nothing here because the bench runs without delays.
    errors = [line for line in result.stderr.splitlines()
              if "ifnone with an edge-sensitive path" not in line]
    if result.returncode != 0 or not output.exists():
        raise SimulationError("iverilog: " + ("\n".join(errors[-5:]) or "no output"))
    (folder / "compile.log").write_text(result.stderr)
    return output, cells


def synthesize(folder, name="dietapline_logic_netlist.v"):
    """Synthesize the RTL into a flat netlist on the typical library with yosys,
    for tests and development; the flow makes the signed-off one."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / name
    script = "\n".join([
        "read_slang " + " ".join(str(p) for p in RTL) + " --top dietapline_logic",
        "synth -top dietapline_logic -flatten",
        f"dfflibmap -liberty {TYPICAL_LIBERTY}",
        f"abc -liberty {TYPICAL_LIBERTY}",
        "opt_clean -purge",
        f"write_verilog -noattr {output}",
    ])
    (folder / "synth.ys").write_text(script + "\n")
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "synth.log"),
                             str(folder / "synth.ys")], capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise SimulationError("yosys: " + (result.stderr.strip()[-300:] or "no netlist"))
    return output


def compile_snapshot(output):
    """Compile the frequency counter's snapshot bench into output."""
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-o", str(output),
               str(ROOT / "rtl" / "frequency_counter.sv"),
               str(ROOT / "tb" / "model" / "divider_model.sv"), str(SNAPSHOT_BENCH)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not output.exists():
        raise SimulationError("iverilog: " + (result.stderr.strip() or "no output"))
    return output


def run_snapshot(vvp, parameters, windows=1000, seed=1, timeout=600):
    """Count windows at random phase; returns the snapshot figures.

    The divider delays come from the parameter file."""
    command = ["vvp", "-n", str(vvp), f"+parameters={parameters}",
               f"+windows={windows}", f"+seed={seed}"]
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    text = result.stdout + result.stderr
    figures = parse_figures(text)
    needed = ("snapshot_windows", "snapshot_worst_error", "snapshot_failures")
    if result.returncode != 0 or "FATAL" in text or any(k not in figures for k in needed):
        raise SimulationError("snapshot bench failed: " + text.strip()[-300:])
    if figures["snapshot_windows"] != windows:
        raise SimulationError("snapshot bench ran the wrong number of windows")
    return figures


def read_results(lines):
    """Results, step times, checks and figures from a bench run."""
    results, steps, checks = {}, [], []
    for line in lines:
        fields = line.split()
        if len(fields) >= 3 and fields[0] == "result":
            results[fields[1]] = [float(v) for v in fields[2:]]
        elif len(fields) == 3 and fields[0] == "step":
            steps.append((fields[1], float(fields[2]) * 1e-6))
        elif len(fields) >= 3 and fields[0] == "check":
            checks.append((fields[1], fields[2] == "pass", " ".join(fields[3:])))
    return results, steps, checks


def cold_start(folder, parameters, ratio, seed=1, waits=None, vvp=None, limit_us=40.0):
    """Cold start of the model around the real logic for one division ratio.

    folder      run folder (created), parameters a file from write_parameters
    ratio       division ratio, e.g. 23.68 for 2.96 GHz
    seed        sets the oscillator's start phase against the count windows
    waits       sequencer waits in reference cycles (see WAITS)
    vvp         a bench already built by compile_bench, to skip compiling

    Returns a dict: lock_time (s, from the commit until the output stays
    within 20 ppm over every 1 us window, read from the model's phase),
    flag_time (s, when the lock flag rose, or None), steps (list of (state,
    time s after the commit) in order), band, trim, counts (low, mid, high)
    and checks (name, passed, detail). Raises SimulationError when the run
    fails or the output never settles."""
    folder = Path(folder)
    vvp = vvp or compile_bench(folder, waits)
    integer, fraction = ratio_words(ratio)
    lines = run_bench(vvp, parameters, "cold",
                      [f"+integer={integer}", f"+fraction={fraction}", f"+seed={seed}",
                       f"+limit_us={limit_us}"])
    (folder / f"cold_{ratio:.6f}.log").write_text("\n".join(lines) + "\n")
    results, steps, checks = read_results(lines)
    for key in ("cold_lock_us", "cold_flag_us", "cold_band", "cold_trim", "cold_counts"):
        if key not in results:
            raise SimulationError(f"cold start: no {key} in the output")
    commit = next((time for name, time in steps if name == "commit"), None)
    if commit is None:
        raise SimulationError("cold start: no commit in the output")
    lock_time = results["cold_lock_us"][0] * 1e-6
    if lock_time <= 0:
        raise SimulationError("cold start: the output never settled within 20 ppm")
    flag = results["cold_flag_us"][0]
    return {
        "lock_time": lock_time,
        "flag_time": flag * 1e-6 - commit if flag > 0 else None,
        "steps": [(name, time - commit) for name, time in steps
                  if time >= commit and name != "commit"],
        "band": int(results["cold_band"][0]),
        "trim": int(results["cold_trim"][0]),
        "counts": tuple(int(v) for v in results["cold_counts"]),
        "checks": checks,
    }


def parse_figures(text):
    """name = value lines of a run, as floats."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^([a-z_]+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
