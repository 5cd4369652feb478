#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  Logic bench around the real-number loop model
# ----------------------------------------------------------------------------

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import logicmodel as lm                           # noqa: E402
from dietapline import oscillator as osc                          # noqa: E402
from dietapline.spice import ROOT, SimulationError                # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

# ----------------------------------------------------------------------------
# Synthetic tuning curves
# ----------------------------------------------------------------------------

# S-shaped curves of 150 MHz/V at the ends rising to 300 MHz/V (band 0) or
# 240 MHz/V (band 12) near 0.60 V, bands in geometric steps, band 0 at its
# low-frequency end on 2.78 GHz and band 12 at its high-frequency end on
# 3.26 GHz, the schematic's band edges. On a falling curve each band is the
# rising one mirrored about the mid preset, which maps 0.40 V onto 0.75 V.
LOWEST = 2.78e9
HIGHEST = 3.26e9
MID = lm.PRESETS[1]
HOT_SHIFT = (30e6, 44e6)            # hot fit below cold at mid-control, band 0 and 12


def curve_shape(code):
    fine = np.linspace(0.20, 1.00, 801)
    peak = 300e6 - 5e6 * code
    slope = 150e6 + (peak - 150e6) * np.exp(-((fine - 0.60) / 0.17) ** 2)
    rise = np.concatenate([[0.0], np.cumsum(0.5 * (slope[1:] + slope[:-1]) * np.diff(fine))])
    rise -= np.interp(MID, fine, rise)
    controls = lm.VOLTAGES if osc.GAIN_SIGN > 0 else 2 * MID - lm.VOLTAGES
    return np.interp(controls, fine, rise)


def cold_tuning():
    shapes = np.array([curve_shape(code) for code in range(lm.CODES)])
    bottom, top = osc.frequency_order(0.40, 0.75)
    first = LOWEST - np.interp(bottom, lm.VOLTAGES, shapes[0])
    last = HIGHEST - np.interp(top, lm.VOLTAGES, shapes[-1])
    ratio = (last / first) ** (1 / (lm.CODES - 1))
    centres = first * ratio ** np.arange(lm.CODES)
    return shapes + centres[:, None]


def hot_tuning(cold):
    shift = np.linspace(*HOT_SHIFT, lm.CODES)
    return cold - shift[:, None]


def centres(table):
    return np.array([np.interp(MID, lm.VOLTAGES, row) for row in table])


# ----------------------------------------------------------------------------
# Model parameters
# ----------------------------------------------------------------------------

# Slow-corner divider delays (190 ps a cell, 875 ps to feedback) throughout,
# so every count of the bench also exercises the snapshot at its worst skew.
MODEL = dict(
    pump_current=lm.PUMP_UNIT * lm.PUMP_UNITS,
    bleed=0.15,
    mismatch=0.05,
    filter=(4720.0, 156.3e-12, 2.2e-12, 39.3e3, 0.87e-12),
    preset_tau=0.5e-6,
    divider_delay=875e-12,
    cell_delay=190e-12,
    pushing=15e6,
    supply_offset=-0.06,
    step=200e-12,
)

# Snapshot delays beyond the slow corner's, for margin
MARGIN_DELAYS = dict(cell_delay=260e-12, divider_delay=1150e-12)


def write(name, cold, hot=None, temperature=(0.0, 0.0, 0.0, 0.0), **changes):
    path = FOLDER / f"{name}.par"
    lm.write_parameters(path, cold, hot_tuning=hot, temperature=temperature,
                        **{**MODEL, **changes})
    return path


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

failed = []


def fail(name, detail):
    failed.append(name)
    print(f"FAIL {name}: {detail}")


def run(vvp, parameters, case, ratio, *arguments, seed=1, label=None):
    """One case; a failed check is listed as label.check (label: the case)."""
    label = label or case
    integer, fraction = lm.ratio_words(ratio)
    lines = lm.run_bench(vvp, parameters, case,
                         [f"+integer={integer}", f"+fraction={fraction}", f"+seed={seed}",
                          *arguments])
    log = FOLDER / f"{label}_{Path(parameters).stem}_{ratio:.6f}_{seed}.log"
    log.write_text("\n".join(lines) + "\n")
    results, _, checks = lm.read_results(lines)
    for name, passed, detail in checks:
        if not passed:
            fail(f"{label}.{name}", detail)
    return results, lines


def check_choice(label, results, prefix, ratio, table):
    """Trim as the replica picks it, and the band whose centre is nearest.

    A netlist run prints no counts, so its trim goes unchecked."""
    band = int(results[f"{prefix}_band"][0])
    trim = int(results[f"{prefix}_trim"][0])
    if f"{prefix}_counts" in results:
        low, mid, high = (int(v) for v in results[f"{prefix}_counts"])
        target = lm.target_count(ratio)
        replica = lm.trim_for(low, mid, high, target)
        if trim != replica:
            fail(f"{label}_trim",
                 f"trim {trim}, replica {replica} from {low} {mid} {high} {target}")
    if results[f"{prefix}_retried"][0]:
        return
    distance = np.abs(centres(table) / lm.COUNT_HZ - ratio * lm.WINDOW)
    nearest = int(np.argmin(distance))
    if band != nearest and distance[band] - distance[nearest] > 2.0:
        fail(f"{label}_nearest", f"band {band} chosen, band {nearest} is "
             f"{distance[band] - distance[nearest]:.2f} counts nearer")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def scenario_cases(vvp, cold_file, cold, hot):
    """Retune, reference loss, relock, slip, override, both impossible
    targets, the near misses and drift; returns the number of runs."""
    # Retune from 2.90 to 3.04 GHz and back
    integer, fraction = lm.ratio_words(24.32)
    run(vvp, cold_file, "retune", 23.20, f"+other_integer={integer}",
        f"+other_fraction={fraction}", seed=11)

    # Reference lost after lock
    run(vvp, cold_file, "reference_loss", 23.68, seed=12)

    # Automatic relock once the reference returns, and loss of lock on a slip
    run(vvp, cold_file, "relock", 23.20, seed=16)
    run(vvp, cold_file, "slip", 23.68, seed=17)

    # Manual band and trim
    run(vvp, cold_file, "override", 23.20, "+band=2", "+trim=5", seed=18)

    # Targets beyond every band
    impossible = (21.60, 27.20)
    for ratio in impossible:
        run(vvp, cold_file, "impossible", ratio, seed=13, label=f"impossible_{ratio:.2f}")

    # A band that tops out short of the target
    middle = centres(cold)
    short_band = 5
    target = middle[short_band] + 0.35 * (middle[short_band + 1] - middle[short_band])
    shortfalls = (2e6, 6e6, 11e6)
    for shortfall in shortfalls:
        table = cold.copy()
        table[short_band] = np.minimum(table[short_band], target - shortfall)
        parameters = write(f"short_{shortfall / 1e6:.0f}", table)
        run(vvp, parameters, "near_miss", target / lm.REFERENCE, f"+short_band={short_band}",
            seed=14, label=f"near_miss_{shortfall / 1e6:.0f}")

    # Lock calibrated cold, held while the model warms to the hot fit
    parameters = write("drift", cold, hot, temperature=(0.0, 1.0, 30e-6, 60e-6))
    run(vvp, parameters, "drift", 23.68, "+hold_us=75", "+limit_us=28", seed=15)
    return 5 + len(impossible) + len(shortfalls) + 1


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    cold = cold_tuning()
    hot = hot_tuning(cold)
    steps = np.diff(centres(cold)) / centres(cold)[:-1]
    preset_low, preset_high = osc.frequency_order(lm.PRESETS[0], lm.PRESETS[2])
    print(f"tuning curves: synthetic S-shaped fits, not simulated, gain sign "
          f"{osc.GAIN_SIGN:+d}; {LOWEST / 1e9:.3f} to {HIGHEST / 1e9:.3f} GHz over 0.40 to 0.75 V "
          f"({np.interp(preset_low, lm.VOLTAGES, cold[0]) / 1e9:.3f} to "
          f"{np.interp(preset_high, lm.VOLTAGES, cold[-1]) / 1e9:.3f} GHz at the presets), steps "
          f"{100 * steps.min():.2f} to {100 * steps.max():.2f} %, hot fit "
          f"{HOT_SHIFT[0] / 1e6:.0f} to {HOT_SHIFT[1] / 1e6:.0f} MHz below cold")

    cold_file = write("cold", cold)
    hot_file = write("hot", hot)
    vvp = lm.compile_bench(FOLDER)
    snapshot = FOLDER / "snapshot_tb.vvp"
    lm.compile_snapshot(snapshot)

    # Reset
    lines = lm.run_bench(vvp, cold_file, "reset")
    figures = lm.parse_figures("\n".join(lines))
    if "reset_unknowns" not in figures:
        raise SimulationError("reset test printed no count")
    for name, passed, detail in lm.read_results(lines)[2]:
        if not passed:
            fail(f"reset.{name}", detail)
    reset_unknowns = int(figures["reset_unknowns"])

    # Snapshot at slow-corner cell delays and beyond
    margin_file = write("margin", cold, **MARGIN_DELAYS)
    for label, parameters, delays in (("slow", cold_file, MODEL),
                                      ("margin", margin_file, MARGIN_DELAYS)):
        figures = lm.run_snapshot(snapshot, parameters, windows=1000, seed=7)
        print(f"snapshot {label}: worst error {figures['snapshot_worst_error']:.3f} counts "
              f"over 1000 windows at {delays['cell_delay'] * 1e12:.0f} ps a cell, "
              f"{delays['divider_delay'] * 1e12:.0f} ps to feedback")
        if figures["snapshot_failures"] > 0:
            fail(f"snapshot_{label}_within_one_count",
                 f"{figures['snapshot_failures']:.0f} of 1000 windows off by a count or "
                 f"more, worst {figures['snapshot_worst_error']:.2f}")

    # Every overlap, 0.9 count apart across each decision boundary
    seed = 100
    retries = 0
    slowest = 0.0
    for label, table, parameters in (("cold", cold, cold_file), ("hot", hot, hot_file)):
        middle = centres(table)
        for code in range(lm.CODES - 1):
            boundary = 0.5 * (middle[code] + middle[code + 1])
            for offset in (-0.9, 0.0, 0.9):
                ratio = (boundary + offset * lm.COUNT_HZ) / lm.REFERENCE
                seed += 1
                name = f"sweep_{label}_{code}_{code + 1}_{offset:+.1f}"
                results, _ = run(vvp, parameters, "cold", ratio, seed=seed, label=name)
                check_choice(name, results, "cold", ratio, table)
                retries += int(results["cold_retried"][0])
                slowest = max(slowest, results["cold_lock_us"][0])

    # Range ends and the nominal channel
    lock_times = {}
    for ratio in (23.20, 23.68, 24.32):
        name = f"channel_{ratio:.2f}"
        results, _ = run(vvp, cold_file, "cold", ratio, seed=int(ratio * 100), label=name)
        check_choice(name, results, "cold", ratio, cold)
        lock_times[ratio] = results["cold_lock_us"][0]

    scenario_cases(vvp, cold_file, cold, hot)

    print(f"sweep: {retries} of {2 * 3 * (lm.CODES - 1)} cases retried, "
          f"slowest settled {slowest:.2f} us after the commit")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("lock times on the synthetic curves: " + ", ".join(
        f"{lm.REFERENCE * ratio / 1e9:.2f} GHz {time:.2f} us" for ratio, time in lock_times.items()))
    print(f"simulation CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    if failed:
        print("failed checks: " + " ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"reset_unknowns = {reset_unknowns}")


# ----------------------------------------------------------------------------
# Gate-level netlist
# ----------------------------------------------------------------------------

# Boundaries of the sweep that run on the netlist, each at all three offsets.
# The rest are left out for CPU time, about 7 s a case against 3 s on the RTL.
NETLIST_SWEEP = (("cold", 0), ("cold", 3), ("cold", 6), ("cold", 11), ("hot", 5), ("hot", 11))


def netlist_main(netlist):
    global FOLDER
    folder = FOLDER / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    cold = cold_tuning()
    hot = hot_tuning(cold)
    vvp, cells = lm.compile_netlist_bench(folder, netlist)
    print(f"netlist: {netlist}, {sum(cells.values())} kit cells of {len(cells)} kinds, "
          f"sequencer waits at the RTL defaults (the only ones a netlist carries)")
    for reason in (
            "snapshot: left out, its bench drives the frequency counter alone, which the "
            "flat netlist does not hold as a module",
            "trim replica: left out, the chosen counts are internal and the netlist keeps no "
            "internal names",
            f"sweep: {2 * 3 * (lm.CODES - 1) - 3 * len(NETLIST_SWEEP)} of "
            f"{2 * 3 * (lm.CODES - 1)} cases left out for CPU time, boundaries run: "
            + ", ".join(f"{label} {code}-{code + 1}" for label, code in NETLIST_SWEEP)):
        print(reason)

    FOLDER = folder
    cold_file = write("cold", cold)
    hot_file = write("hot", hot)
    cases = 0

    # Reset
    lines = lm.run_bench(vvp, cold_file, "reset")
    (folder / "reset.log").write_text("\n".join(lines) + "\n")
    figures = lm.parse_figures("\n".join(lines))
    if "reset_unknowns" not in figures:
        raise SimulationError("reset test printed no count")
    for name, passed, detail in lm.read_results(lines)[2]:
        if not passed:
            fail(f"reset.{name}", detail)
    reset_unknowns = int(figures["reset_unknowns"])
    cases += 1

    # Sweep boundaries, with the seeds of the RTL run
    tables = {"cold": (cold, cold_file), "hot": (hot, hot_file)}
    for label, code in NETLIST_SWEEP:
        table, parameters = tables[label]
        middle = centres(table)
        boundary = 0.5 * (middle[code] + middle[code + 1])
        for index, offset in enumerate((-0.9, 0.0, 0.9)):
            seed = 101 + 3 * (code + (lm.CODES - 1) * (label == "hot")) + index
            ratio = (boundary + offset * lm.COUNT_HZ) / lm.REFERENCE
            name = f"sweep_{label}_{code}_{code + 1}_{offset:+.1f}"
            results, _ = run(vvp, parameters, "cold", ratio, seed=seed, label=name)
            check_choice(name, results, "cold", ratio, table)
            cases += 1

    # Range ends and the nominal channel
    for ratio in (23.20, 23.68, 24.32):
        name = f"channel_{ratio:.2f}"
        results, _ = run(vvp, cold_file, "cold", ratio, seed=int(ratio * 100), label=name)
        check_choice(name, results, "cold", ratio, cold)
        cases += 1

    cases += scenario_cases(vvp, cold_file, cold, hot)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"netlist simulation CPU time: {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    if failed:
        print("failed checks on the netlist: " + " ".join(failed))
    print(f"netlist_cases = {cases}")
    print(f"netlist_failures = {len(failed)}")
    print(f"netlist_reset_unknowns = {reset_unknowns}")
    return 1 if failed or reset_unknowns else 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="logic bench around the loop model")
    parser.add_argument("--netlist", type=Path, metavar="PATH",
                        help="gate-level netlist of dietapline_logic to run in place of the RTL")
    options = parser.parse_args()
    try:
        if options.netlist:
            sys.exit(netlist_main(options.netlist))
        main()
    except (SimulationError, OSError, ValueError, KeyError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
