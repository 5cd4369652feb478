#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# supply.py  Supply pushing and supply-induced jitter of the oscillator
# ----------------------------------------------------------------------------

import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from dietapline import oscillator as osc                           # noqa: E402
from dietapline import supply                                      # noqa: E402
from dietapline.spice import (Corner, SimulationError,             # noqa: E402
                              child_seconds, print_figures, run_many)
from model import FILTER_GUESS                                     # noqa: E402

CENTRE_CONTROLS = (0.40, 0.50, 0.65, 0.75)
GAIN_CONTROLS = (0.525, 0.625)



def workers():
    return max(1, min(2, int(os.environ.get("DIETAPLINE_JOBS", "1"))))


def static_step(corner, codes, extra=(), name="static"):
    """Frequency at the mid control and the corner's supply, pushing from
    the 20 mV step, and any `extra` (code, control, vdd, temp) points."""
    stepped = osc.stepped_supply(corner.vdd)
    points = [(code, osc.CONTROL_MID, level, None) for code in codes for level in (None, stepped)]
    result = osc.run_points(corner, points + list(extra), name=name,
                            stop=supply.STATIC_STOP, settle=supply.STATIC_SETTLE)
    mid = {code: result[code, osc.CONTROL_MID, None, None][0] for code in codes}
    push = {code: osc.pushing(mid[code], result[code, osc.CONTROL_MID, stepped, None][0],
                              corner.vdd, stepped) for code in codes}
    return mid, push, stepped, result


def channel_static_step(corner):
    """Bands that can carry a channel, with their frequency at the mid
    control and their pushing from the 20 mV step. The band search reads
    each probe from a static-step run, in the window of the plain batch
    runs, so no band near the channels runs twice."""
    stepped = osc.stepped_supply(corner.vdd)
    windows = [(osc.BATCH_SETTLE, osc.BATCH_STOP), (supply.STATIC_SETTLE, None)]
    nominal = {}
    rounds = itertools.count()

    def run(points, name):
        return osc.run_windows(corner, points, windows, name=name, stop=supply.STATIC_STOP)

    def probe(codes):
        result = run([(code, osc.CONTROL_MID, None, None) for code in codes],
                     f"search{next(rounds)}")
        nominal.update((point[0], reading) for point, reading in result.items())
        return {point[0]: reading[0][0] for point, reading in result.items()}

    channel_codes, _ = supply.search_channel_bands(probe, osc.CODES)
    points = [(code, osc.CONTROL_MID, level, None) for code in channel_codes
              for level in (None, stepped) if level is not None or code not in nominal]
    result = run(points, "static")
    nominal.update((point[0], reading) for point, reading in result.items()
                   if point[2] is None)
    mid = {code: nominal[code][1][0] for code in channel_codes}
    push = {code: osc.pushing(mid[code], result[code, osc.CONTROL_MID, stepped, None][1][0],
                              corner.vdd, stepped) for code in channel_codes}
    return channel_codes, mid, push, stepped


def ripple_runs(corner, runs, record):
    """One supply-sine transient a (code, control, ripple), longest first so
    that the workers end together; returns {(code, control, ripple):
    (pushing, mean frequency)}."""
    folder = corner.folder
    runs = sorted(runs, key=lambda run: -supply.ripple_stop(run[2], record=record))
    names = {run: f"ripple_{run[0]}_{run[1]:.3f}_{run[2] / 1e6:g}mhz" for run in runs}
    jobs = [(supply.ripple_deck(corner, code, control, ripple, names[code, control, ripple],
                                record=record), folder, names[code, control, ripple], ())
            for code, control, ripple in runs]
    run_many(jobs, workers())
    return {run: supply.read_ripple(folder, names[run], run[2]) for run in runs}


# ============================================================================
# Bench
# ============================================================================

def bench(corner):
    # ---- static step on the bands that carry a channel -----------------------------
    # Only the bands that the search can pick for 2.90 to 3.04 GHz, or a
    # retry can reach, carry the output, so only they get the static step.
    channel_codes, mid, push, stepped = channel_static_step(corner)
    static_seconds = child_seconds()

    worst = supply.worst_bands(push, 2)
    centre = supply.centre_band(mid)

    # ---- lock controls ------------------------------------------------------------
    ends = (osc.CONTROL_LOW, osc.CONTROL_HIGH)
    points = [(code, control, level, None) for code in worst for control in ends
              for level in (None, stepped)]
    shape = [(centre, control, None, None) for control in CENTRE_CONTROLS]
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        ends_job = pool.submit(osc.run_points, corner, points, name="ends", chunks=1,
                               stop=supply.STATIC_STOP, settle=supply.STATIC_SETTLE)
        shape_job = pool.submit(osc.run_points, corner, shape, name="shape", chunks=1)
        result = {**ends_job.result(), **shape_job.result()}

    def frequency(code, control, level=None):
        return result[code, control, level, None][0]

    curve = {control: frequency(centre, control) for control in CENTRE_CONTROLS}
    curve[osc.CONTROL_MID] = mid[centre]
    centre_control = supply.lock_control(curve)
    picks = {centre: ("2.96 GHz", centre_control, push[centre], osc.CONTROL_MID,
                      supply.local_gain(curve, centre_control))}
    # A band that is both worst and nearest 2.96 GHz runs once, at 2.96 GHz.
    for code in worst:
        if code in picks:
            continue
        end, value = supply.worse_end(
            *(osc.pushing(frequency(code, control), frequency(code, control, stepped),
                          corner.vdd, stepped) for control in ends))
        band = {control: frequency(code, control) for control in ends}
        band[osc.CONTROL_MID] = mid[code]
        picks[code] = ("worst static", end, value, end, supply.local_gain(band, end))
    point_seconds = child_seconds()

    # ---- supply sine at 10 MHz ------------------------------------------------------
    runs = [(code, pick[1], supply.RIPPLE) for code, pick in picks.items()]
    readings = ripple_runs(corner, runs, supply.RECORD)
    sine_seconds = child_seconds() - point_seconds

    rows = {}
    for code, (role, control, static, static_control, gain) in picks.items():
        pushing, carrier = readings[code, control, supply.RIPPLE]
        jitter, by_crossover = supply.loop_dj(pushing, gain, FILTER_GUESS)
        rows[code] = (pushing, jitter)
        print(f"band {code:2d} ({role}, {control:.3f} V): {carrier / 1e9:.4f} GHz, "
              f"gain {gain / 1e6:.1f} MHz/V, static {static / 1e6:+.1f} MHz/V "
              f"at {static_control:.3f} V, "
              f"10 MHz pushing {abs(pushing) / 1e6:.1f} MHz/V at "
              f"{np.degrees(np.angle(pushing)):+.1f} deg, supply jitter {jitter:.2f} ps p-p ("
              + ", ".join(f"{value:.2f} at {crossover / 1e6:.1f} MHz crossover"
                          for crossover, value in by_crossover.items()) + ")")

    print(f"bands that carry a channel: {channel_codes[0]} to {channel_codes[-1]}")
    for code in channel_codes:
        print(f"static step band {code:2d}: {mid[code] / 1e9:.4f} GHz, "
              f"{push[code] / 1e6:+.1f} MHz/V from {corner.vdd:.2f} to {stepped:.2f} V")
    print(f"CPU: {static_seconds / 60:.2f} min in the mid points and the static step, "
          f"{(point_seconds - static_seconds) / 60:.2f} min in the lock points, "
          f"{sine_seconds / 60:.2f} min in {len(picks)} sine runs, "
          f"{child_seconds() / 60:.2f} min in all")

    worst_static = worst[0]
    print_figures("supply", {
        "supply_dj_ps": max(jitter for _, jitter in rows.values()),
        "supply_dj_centre_ps": rows[centre][1],
        "pushing_10mhz_max_mhz_per_v": max(abs(pushing) for pushing, _ in rows.values()) / 1e6,
        "pushing_static_max_mhz_per_v": abs(push[worst_static]) / 1e6,
        "worst_static_code": worst_static,
    })


# ============================================================================
# Sweep
# ============================================================================

def sweep(corner, codes):
    extra = [(code, control, None, None) for code in codes for control in GAIN_CONTROLS]
    mid, push, stepped, result = static_step(corner, codes, extra, name="sweep_static")
    gain = {code: supply.local_gain({control: result[code, control, None, None][0]
                                     for control in GAIN_CONTROLS}, osc.CONTROL_MID)
            for code in codes}
    static_seconds = child_seconds()

    runs = [(code, osc.CONTROL_MID, ripple) for code in codes for ripple in supply.SWEEP_RIPPLES]
    readings = {(code, ripple): reading[0] for (code, _, ripple), reading
                in ripple_runs(corner, runs, supply.SWEEP_RECORD).items()}

    rows, jitters = [], []
    for code in codes:
        for ripple in supply.STATIC_RIPPLES:
            rows.append((code, "step", ripple, push[code]))
        for ripple in supply.SWEEP_RIPPLES:
            rows.append((code, "sine", ripple, readings[code, ripple]))

    path = corner.folder / "supply_sweep.csv"
    others = [code for code in osc.CODES if code not in codes]
    with open(path, "w") as stream:
        stream.write(f"# corner {corner.name} at {corner.vdd:.2f} V, 10 mV peak on the supply and "
                     f"the code lines, mid control {osc.CONTROL_MID} V\n")
        if others:
            stream.write(f"# bands {' '.join(map(str, codes))} only, bands "
                         f"{' '.join(map(str, others))} not run\n")
        stream.write(f"# step rows: static pushing from {corner.vdd:.2f} to {stepped:.2f} V, "
                     f"standing for ripple below 1 MHz\n")
        stream.write("band,source,ripple_hz,pushing_mhz_per_v,angle_deg,"
                     "dj_1mhz_ps,dj_2mhz_ps,dj_ps\n")
        for code, source, ripple, pushing in rows:
            jitter, by_crossover = supply.loop_dj(pushing, gain[code], FILTER_GUESS,
                                                  ripple=ripple)
            jitters.append(jitter)
            stream.write(f"{code},{source},{ripple:.6g},{abs(pushing) / 1e6:.3f},"
                         f"{np.degrees(np.angle(pushing)):.1f},"
                         f"{by_crossover[1.0e6]:.4f},{by_crossover[2.0e6]:.4f},{jitter:.4f}\n")
            print(f"band {code:2d} {source} {ripple / 1e6:7.2f} MHz: "
                  f"{abs(pushing) / 1e6:6.1f} MHz/V at {np.degrees(np.angle(pushing)):+6.1f} deg, "
                  f"{jitter:.2f} ps p-p")
    print(f"CPU: {static_seconds / 60:.2f} min in the static step, "
          f"{child_seconds() / 60:.2f} min in all")
    print(f"wrote {path}")
    print_figures("supply_sweep", {"dj_max_ps": max(jitters), "bands_run": len(codes)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true",
                        help="every ripple frequency on the bands of DIETAPLINE_SWEEP_BANDS")
    options = parser.parse_args()
    corner = Corner.from_environment()
    if not options.sweep:
        bench(corner)
        return
    words = os.environ.get("DIETAPLINE_SWEEP_BANDS", "").split()
    codes = [int(word) for word in words] if words else list(osc.CODES)
    if not codes or any(code not in osc.CODES for code in codes):
        raise SimulationError(f"bad band list {words}")
    sweep(corner, codes)


if __name__ == "__main__":
    main()
