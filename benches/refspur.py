#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# refspur.py  Reference spur in lock at 3.000 GHz
# ----------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

# the bench writes into its run folder alone
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np                                                  # noqa: E402

from dietapline import logicmodel, loop, measure, refspur           # noqa: E402
from dietapline import oscillator as osc                            # noqa: E402
from dietapline.spice import (Corner, SimulationError,              # noqa: E402
                              print_figures, read_table, run_deck)

GAIN_STEP = 0.02                # V either side of the lock estimate
FIRST_EDGE = 3e-9               # first reference edge, after a feedback that leads
START_READ = 0.5e-9             # PFD levels read here, before any edge
START_PULSE = 0.2e-9            # time of the feedback pulse that clears a set up flop
# Feedback source after the reference source, first two runs. The bleed
# holds the feedback late on a rising curve and early on a falling one.
DELAYS = tuple(osc.GAIN_SIGN * delay for delay in (1.3e-9, 1.6e-9))
SEARCH_CYCLES = 6               # each search run; its drift is read past SKIP_CYCLES
FINAL_CYCLES = 14               # the run whose ripple is read
SKIP_CYCLES = 2                 # R1 with C2 settles in about 10 ns
RIPPLE_CYCLES = 10              # the last cycles of the final run, past five R3 C3
RUNS = 8                        # search runs at most
BALANCE = 5e-12                 # residual drift as feedback delay, 0.3 % of an up pulse


# ----------------------------------------------------------------------------
# Oscillator: band, trim and gain at the channel
# ----------------------------------------------------------------------------

def oscillator_gain(corner):
    """Band code and trim that the logic picks for the channel, the lock
    voltage and the local gain there, from oscillator runs on this corner's
    netlist."""
    vdd = corner.vdd
    low, mid, high = (round(ratio * vdd, 4) for ratio in
                      (osc.LOW_RATIO, osc.MID_RATIO, osc.HIGH_RATIO))
    at_mid = {}

    def count(code):
        point = (code, mid, None, None)
        at_mid[code] = osc.run_points(corner, [point], name=f"search{code}")[point][0]
        return logicmodel.count_of(at_mid[code])

    target = logicmodel.target_count(refspur.RATIO)
    code, probed = refspur.band_search(count, target)
    if code not in at_mid:
        count(code)

    points = [(code, control, None, None) for control in (low, high)]
    ends = osc.run_points(corner, points, name="presets")
    curve = {low: ends[points[0]][0], mid: at_mid[code], high: ends[points[1]][0]}
    trim = refspur.trim_pick_at(curve, low, mid, high)
    try:
        estimate, _ = refspur.crossing(curve, refspur.CHANNEL)
    except ValueError as error:
        raise SimulationError(f"band {code} at the presets: {error}") from error

    points = [(code, round(estimate + step, 4), None, None) for step in (-GAIN_STEP, GAIN_STEP)]
    near = osc.run_points(corner, points, name="gain")
    curve.update({point[1]: near[point][0] for point in points})
    try:
        v_lock, gain = refspur.crossing(curve, refspur.CHANNEL)
    except ValueError as error:
        raise SimulationError(f"band {code} near the lock: {error}") from error

    for control in sorted(curve):
        print(f"band {code} at {control:.4f} V: {curve[control] / 1e9:.5f} GHz")
    print(f"band search counted {probed} at {mid:.4f} V, picked {code}, trim {trim}")
    return code, trim, v_lock, gain


# ----------------------------------------------------------------------------
# Pump balance
# ----------------------------------------------------------------------------

def record(folder, name):
    edges = read_table(folder / f"{name}.edges", ["ref", "feedback", "up", "down"])
    state = read_table(folder / f"{name}.filter", ["c1", "vctrl", "vtune", "gate_p", "gate_n"])
    for table in (edges, state):
        keep = np.concatenate(([True], np.diff(table["time"]) > 0))
        for key in table:
            table[key] = table[key][keep]
    return edges, state


def tail(table, column, start):
    """A column from `start` to the end, its first sample at `start`."""
    time = table["time"]
    keep = time > start
    return (np.concatenate(([start], time[keep])),
            np.concatenate(([np.interp(start, time, table[column])], table[column][keep])))


def detector_start(edges, vdd, at=START_READ):
    """Levels of the PFD's up and down before the first edge of a run."""
    return tuple(bool(np.interp(at, edges["time"], edges[pin]) > vdd / 2)
                 for pin in ("up", "down"))


def run(corner, code, trim, v_lock, delay, cycles, name, early=None):
    """One run at a feedback delay; returns its tables and the drift of C1
    (V/s) after the first SKIP_CYCLES."""
    stop = FIRST_EDGE + cycles * loop.PERIOD
    run_deck(refspur.deck(corner, code, trim, v_lock, delay, stop, name, FIRST_EDGE, early),
             corner.folder, name)
    edges, state = record(corner.folder, name)
    if state["time"][-1] < stop - 1e-12:
        raise SimulationError(f"{name}: the run stopped at {state['time'][-1] * 1e9:.2f} ns")
    start = FIRST_EDGE + SKIP_CYCLES * loop.PERIOD
    try:
        _, drift = measure.periodic_tones(*tail(state, "c1", start), loop.PERIOD, harmonics=1)
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error
    return edges, state, drift


def pairing_pulse(edges, vdd, delay):
    """Time of the extra feedback pulse that the runs need, or None.

    The PFD pairs edges by its own history, and its flops can leave the
    operating point set (the reference buffer's output can sit high
    there). A set flop of the edge that trails in lock makes every pair
    the wrong way round. An up flop is cleared by one feedback pulse
    before the first edges, which costs only the charge until it. A down
    flop would need a reference pulse, which the deck does not have, so
    it fails the bench."""
    up, down = detector_start(edges, vdd)
    if delay < 0 and up:
        return START_PULSE
    if delay >= 0 and down:
        raise SimulationError("the PFD starts with down set and the reference leads: "
                              "every pair would open on the feedback")
    return None


def balance(corner, code, trim, v_lock):
    """Secant search on the feedback delay until C1 holds still, on short
    runs whose drift is read past the first SKIP_CYCLES; then one run of
    FINAL_CYCLES at the balanced delay, whose ripple is read. The drift
    falls faster than linearly with the delay, so the secant may take a
    few steps more than two. Returns the final run's tables, its delay, its
    residual as feedback delay (its own drift over the last slope) and the
    number of runs."""
    trials = []
    delay = DELAYS[0]
    early = None
    for attempt in range(RUNS):
        name = f"balance{attempt}"
        edges, _, drift = run(corner, code, trim, v_lock, delay, SEARCH_CYCLES, name, early)
        if attempt == 0:
            early = pairing_pulse(edges, corner.vdd, delay)
            if early is not None:
                print(f"{name}: the PFD starts with up set, every run repeated with a "
                      f"feedback pulse at {early * 1e9:.2f} ns")
                edges, _, drift = run(corner, code, trim, v_lock, delay, SEARCH_CYCLES,
                                      name, early)
        trials.append((delay, drift))
        print(f"{name}: delay {delay * 1e12:.1f} ps, C1 drift {drift:+.2f} uV/us")
        if len(trials) >= 2:
            (delay_a, drift_a), (delay_b, drift_b) = trials[-2:]
            slope = (drift_b - drift_a) / (delay_b - delay_a)
            # Later feedback draws more of the charge that raises the
            # frequency, which lowers vtune on a falling curve.
            if not slope * osc.GAIN_SIGN > 0:
                raise SimulationError(f"{name}: the drift moves the wrong way with the "
                                      "feedback delay")
            if abs(drift / slope) < BALANCE:
                break
        if attempt + 1 < len(DELAYS):
            delay = DELAYS[attempt + 1]
        else:
            delay = refspur.secant_step(*trials[-2:])
    else:
        raise SimulationError(f"the pump does not balance within {RUNS} runs")

    edges, state, drift = run(corner, code, trim, v_lock, delay, FINAL_CYCLES, "final", early)
    print(f"final: delay {delay * 1e12:.1f} ps, C1 drift {drift:+.2f} uV/us")
    return edges, state, delay, drift / slope, len(trials) + 1


# ----------------------------------------------------------------------------
# Ripple and spur
# ----------------------------------------------------------------------------

def ripple(corner, edges, state):
    """Edge offset, pulse widths and the ripple tones over the last
    RIPPLE_CYCLES of the balanced run."""
    stop = state["time"][-1]
    start = stop - RIPPLE_CYCLES * loop.PERIOD
    level = corner.vdd / 2
    ref = measure.crossings(edges["time"], edges["ref"], level, rising=True, minimum=2)
    feedback = measure.crossings(edges["time"], edges["feedback"], level, rising=True, minimum=2)
    ref = ref[(ref >= start) & (ref < stop - 2e-9)]
    if len(ref) < RIPPLE_CYCLES - 1:
        raise SimulationError(f"{len(ref)} reference edges in the ripple window")
    try:
        paired = feedback[measure.pair_edges(ref, feedback)]
    except ValueError as error:
        raise SimulationError(f"edges: {error}") from error
    offset = float(np.mean(paired - ref))

    up = refspur.pulse_widths(edges["time"], edges["up"], level, start, stop)
    down = refspur.pulse_widths(edges["time"], edges["down"], level, start, stop)
    # the PFD output on the pump's up input must be the longer, against the bleed
    sourcing, sinking = osc.frequency_order(up, down)
    if not sinking < sourcing:
        raise SimulationError(f"up {up * 1e12:.0f} ps against down {down * 1e12:.0f} ps a "
                              "cycle: the PFD pairs each edge with the wrong one of the other")

    tones = {}
    gate = {"time": state["time"],
            "gate": state["vtune"] - 0.5 * (state["gate_p"] + state["gate_n"])}
    for table, column in ((state, "vtune"), (state, "vctrl"), (gate, "gate")):
        time, values = tail(table, column, start)
        amplitudes, drift = measure.periodic_tones(time, values, loop.PERIOD, harmonics=2)
        tones[column] = (amplitudes, drift, np.ptp(values - drift * (time - start)))
    return offset, up, down, tones


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main():
    corner = Corner.from_environment()
    code, trim, v_lock, gain = oscillator_gain(corner)
    oscillator_cpu = cpu_minutes()

    edges, state, delay, residual, runs = balance(corner, code, trim, v_lock)
    offset, up, down, tones = ripple(corner, edges, state)

    (first, second), drift, peak_to_peak = tones["vtune"]
    reference = loop.REFERENCE
    try:
        spur = measure.tone_dbc(first, reference, abs(gain))
        spur2 = measure.tone_dbc(second, 2 * reference, abs(gain))
        varactor = measure.tone_dbc(tones["gate"][0][0], reference, abs(gain))
    except ValueError as error:
        raise SimulationError(f"spur: {error}") from error

    print("spur_dbc is read from vtune with the oscillator's static gain; "
          "spur_varactor_dbc from the varactors' gate-to-channel voltage, with the tank at rest")
    print(f"ngspice CPU time: {oscillator_cpu:.2f} min oscillator, "
          f"{cpu_minutes() - oscillator_cpu:.2f} min pump balance and ripple")
    print_figures("refspur", {
        "spur_dbc": spur,
        "spur2_dbc": spur2,
        "spur_varactor_dbc": varactor,
        "kvco_mhz_per_v": gain / 1e6,
        "band_code": code,
        "trim_code": trim,
        "vtune_lock_v": v_lock,
        "ripple_uv": first * 1e6,
        "ripple2_uv": second * 1e6,
        "ripple_pp_uv": peak_to_peak * 1e6,
        "vctrl_ripple_mv": tones["vctrl"][0][0] * 1e3,
        "offset_ps": offset * 1e12,
        "feedback_delay_ps": delay * 1e12,
        "up_width_ps": up * 1e12,
        "down_width_ps": down * 1e12,
        "balance_error_ps": residual * 1e12,
        "vtune_drift_mv_per_us": drift * 1e-3,
        "balance_runs": runs,
    })


if __name__ == "__main__":
    main()
