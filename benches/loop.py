#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop.py  Settling run, transistor loop and model comparison
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import loop, loopmodel, measure                       # noqa: E402
from dietapline import oscillator as osc                               # noqa: E402
from dietapline.spice import (Corner, SimulationError, child_seconds,  # noqa: E402
                              print_figures, read_table, run_deck)

# The bleed sinks from vctrl and only the pump's up input sources. The PFD's
# up drives that input on a rising curve, so the feedback settles late, and
# its down on a falling curve, so the feedback settles early.
SETTLED_SIDE = osc.GAIN_SIGN

FIT_CONTROLS = (0.45, 0.50, 0.575, 0.65, 0.70)
NOMINAL_SETTLED = SETTLED_SIDE * 1.2e-9     # offset current / pump current x period
SETTLE_START = -SETTLED_SIDE * 1.5e-9       # aimed residual at the first compared edge
AIM_TOLERANCE = 0.3e-9

# The transistor runs start with the feedback early whatever the sign. Their
# first compared edge takes the reset word, about 0.7 ns late, so on a
# falling curve a late start puts it on the reference edge, where no
# reference delay gives the PFD a clean start.
CHECK_OFFSET = -0.6e-9         # run started near lock, feedback this much early
LONG_START = -1.2e-9           # run started off lock
ALIGN_TOLERANCE = 0.25e-9
ALIGN_TRIES = 4
AIM_STOP = 18e-9
PRELOAD_WINDOW = 8e-9          # end of the aim run, where the preload is read
PRELOAD_TOLERANCE = 1e6        # Hz, about 3 ps of phase a reference cycle
PRELOAD_TRIES = 3
SETTLE_WINDOW = 1e-6
STEP_WINDOW = 1.5e-6           # twice R1 C1, where the response has died
LOCK_CYCLES = 40
GUESS = loopmodel.Filter(4.72e3, 156.3e-12, 2.2e-12, 39.3e3, 0.75e-12)
# The pump's own output resistance (near 0.7 Mohm) bends Z below 30 kHz and
# the resistors' spread capacitance above 20 MHz, both far from crossover.
FIT_BAND = (50e3, 20e6)


# ----------------------------------------------------------------------------
# Blocks at this corner
# ----------------------------------------------------------------------------

def band_and_fit(corner):
    """Band whose mid-control frequency lies nearest the target, and a
    quadratic fit of its tuning curve about 0.575 V."""
    def frequency_of(code):
        point = (code, osc.CONTROL_MID, None, None)
        return osc.run_points(corner, [point], name=f"band{code}")[point][0]

    # one band a process, three to five of the 13
    try:
        code, mid = osc.nearest_code(frequency_of, loop.TARGET)
    except ValueError as error:
        raise SimulationError(f"band search: {error}") from error

    points = [(code, control, None, None) for control in FIT_CONTROLS]
    curve = osc.run_points(corner, [p for p in points if p[1] != osc.CONTROL_MID], name="fit")
    curve[code, osc.CONTROL_MID, None, None] = (mid[code], None)
    controls = np.array(FIT_CONTROLS)
    measured = np.array([curve[point][0] for point in points])
    fit = np.polyfit(controls - osc.CONTROL_MID, measured, 2)
    roots = np.roots(fit - np.array([0, 0, loop.TARGET]))
    roots = roots[np.isreal(roots)].real + osc.CONTROL_MID
    if not len(roots):
        raise SimulationError(f"band {code} never reaches {loop.TARGET / 1e9:.3f} GHz")
    v_lock = roots[np.argmin(np.abs(roots - osc.CONTROL_MID))]
    return code, fit, v_lock


def gain_at(fit, voltage):
    return np.polyval(np.polyder(fit), voltage - osc.CONTROL_MID)


def vtune_load(corner, code, v_lock):
    """Capacitance that the varactors put on the tuning node at lock."""
    deck = f"""tuning node load
{corner.includes()}
vsupply vdd 0 dc {{vdd}}
{osc.bias_block("vdd", ("iref",))}
{osc.resonator(code, "vtune")}
vtune vtune 0 dc {v_lock:.4f} ac 1
.control
ac lin 1 10e6 10e6
let load = -imag(i(vtune)) / (2 * 3.14159265 * 10e6)
print load
echo "vtune_load = $&load"
.endc
.end
"""
    return run_deck(deck, corner.folder, "vtune_load", expect=("vtune_load",))["vtune_load"]


def pump_and_filter(corner, code, v_lock):
    """Pump current at the loop's trim code with vctrl at the lock voltage,
    and the filter fitted to its transimpedance with the band's varactors
    on vtune."""
    trim = " ".join("trim_high" if (loop.TRIM >> bit) & 1 else "0" for bit in range(4))
    supply = f"{corner.vdd:.4f}"
    common = f"""{corner.includes()}
vsupply vdd 0 dc {{vdd}}
vtrim trim_high 0 dc {{vdd}}
{osc.bias_block("vdd", ("ibias_vco", "ibias_cml", "ibias_div", "ibias_out"))}
xpump up down {trim} 0 0 vctrl iref
+ vpreset_low vpreset_mid vpreset_high vdd 0 charge_pump"""

    pump = f"""pump current at the loop trim
{common}
vup up 0 dc 0
vdown down 0 dc 0
vhold vctrl 0 dc {v_lock:.4f}
.control
op
let idle = i(vhold)
echo "pump_idle = $&idle"
alter vup dc={supply}
op
let up = i(vhold)
echo "pump_up = $&up"
alter vup dc=0
alter vdown dc={supply}
op
let down = i(vhold)
echo "pump_down = $&down"
.endc
.end
"""
    into = run_deck(pump, corner.folder, "pump", expect=("pump_idle", "pump_up", "pump_down"))
    current = 0.5 * (into["pump_up"] - into["pump_down"])

    impedance_deck = f"""filter transimpedance
{common}
vup up 0 dc 0
vdown down 0 dc 0
xfilter vctrl vtune 0 loop_filter
cw_vtune vtune 0 20f
{osc.resonator(code, "vtune")}
ipump 0 vctrl dc 0 ac 1
* bias tee: holds vctrl at the lock voltage against the bleed, open above 1 kHz
vhold hold 0 dc {v_lock:.4f}
lhold hold vctrl 1k
.control
ac dec 40 10e3 300e6
wrdata filter.impedance real(v(vtune)) imag(v(vtune))
.endc
.end
"""
    run_deck(impedance_deck, corner.folder, "filter")
    table = read_table(corner.folder / "filter.impedance", ["real", "imag"])
    band = (table["time"] >= FIT_BAND[0]) & (table["time"] <= FIT_BAND[1])
    impedance = table["real"][band] + 1j * table["imag"][band]
    try:
        fitted = loopmodel.fit_filter(table["time"][band], impedance, GUESS)
    except ValueError as error:
        raise SimulationError(f"filter fit: {error}") from error
    return current, fitted


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def align(corner, make_deck, name, target):
    """Move the behavioural feedback's starting phase so that the edge pair
    after release starts `target` apart (feedback minus reference), with the
    PFD idle before that pair. The reference stays where it is, so the
    modulator's words do not move. It starts early so that the feedback can
    follow it while still low at time 0: the kit flip-flop that a high clock
    meets in the operating point starts set."""
    start = loop.Start(delay=loop.EARLIEST_DELAY)
    phase = -((start.delay + target) / loop.PERIOD % 1.0)
    for attempt in range(ALIGN_TRIES):
        stop = start.pair_edge + 1.5e-9
        run = f"{name}_align{attempt}"
        run_deck(make_deck(start, stop, run, False, phase), corner.folder, run)
        ref, feedback = loop.edges(corner.folder, run, corner.vdd)
        chosen = ref[np.argmin(np.abs(ref - start.pair_edge - 0.3e-9))]
        nearest = feedback[np.argmin(np.abs(feedback - chosen))]
        error = nearest - chosen
        if abs(error - target) < ALIGN_TOLERANCE:
            detector = loop.detector_start(corner.folder, run, corner.vdd)
            if not loop.detector_idle(ref, feedback, min(chosen, nearest) - 1e-12, detector):
                raise SimulationError(f"{name}: the PFD does not pair the first compared edges")
            return start, phase
        phase = -((-phase + (target - error) / loop.PERIOD) % 1.0)
    raise SimulationError(f"{name}: start error not reached in {ALIGN_TRIES} runs")


def compared(corner, name, start, behavioural, count=None):
    """Reference and feedback edges from the first compared pair, the word
    counted in each interval and the absolute modulator phase."""
    folder = corner.folder
    table = read_table(folder / f"{name}.edges", ["ref", "feedback"])
    ref, feedback = loop.edges(folder, name, corner.vdd)
    ref, feedback = loop.paired(ref, feedback, start.pair_edge, count)
    captured = loop.words_at(folder, name, feedback, corner.vdd, behavioural)
    moduli, phase = loop.modulator_phase(table["time"], table["ref"], start.reset,
                                         feedback, captured, corner.vdd,
                                         loop.DIVIDER_LATENCY)
    return ref, feedback, moduli, phase / loop.TARGET


def write_residual(path, ref, residual, model):
    np.savetxt(path, np.column_stack((ref, residual, model)), delimiter=",",
               header="reference_edge_s,residual_s,model_s", comments="")


def model_start(table, at, settled_voltage, residual):
    """Filter state at edge 0 of a run, about the settled tuning voltage."""
    voltages = loop.sample(table["time"], [table["c1"], table["vctrl"], table["vtune"]], at)
    return np.concatenate((voltages - settled_voltage, [residual]))


def settling(corner, fit, load, v_lock, model):
    """Behavioural settling run: output frequency error over its last
    microsecond, the loop's settled phase, the lock error over its first
    40 cycles and the model against its response.

    The frequency is the oscillator cycles that the divider counted over
    the last microsecond's feedback intervals (the words it divided by),
    over the time those intervals took."""
    def deck(start, stop, name, released, phase):
        return loop.settling_deck(corner, fit, start, stop, name, load, released, v_lock,
                                  phase)

    start, phase = align(corner, deck, "settle",
                         NOMINAL_SETTLED + loop.reset_word_phase() + SETTLE_START)
    stop = start.pair_edge + loop.SETTLE_CYCLES * loop.PERIOD
    run_deck(deck(start, stop, "settle", True, phase), corner.folder, "settle")

    ref, feedback, moduli, phase = compared(corner, "settle", start, True)
    settled = np.mean((feedback - ref - phase)[-100:])
    residual = feedback - ref - phase - settled

    window = round(SETTLE_WINDOW / loop.PERIOD)
    cycles = np.sum(moduli[-window - 1:-1])
    frequency = cycles / (feedback[-1] - feedback[-window - 1])
    ppm = 1e6 * abs(frequency / loop.TARGET - 1)

    lock_pct = measure.lock_error_pct(ref[:LOCK_CYCLES + 1], feedback[:LOCK_CYCLES + 1],
                                      moduli[:LOCK_CYCLES], loop.N_MEAN, 1 / loop.TARGET,
                                      settled + phase[0], last=8)

    state = read_table(corner.folder / "settle.state", ["vtune", "vctrl", "c1"])
    last = state["time"] >= state["time"][-1] - SETTLE_WINDOW
    settled_voltage = np.mean(state["vtune"][last])
    pump_current, loop_filter = model
    gain = gain_at(fit, settled_voltage)
    predicted = loop.phase_response(loop_filter, pump_current, gain,
                                    model_start(state, ref[0], settled_voltage, residual[0]),
                                    len(ref))
    step = ref - ref[0] < STEP_WINDOW
    step_pct = loop.step_error_pct(residual[step], predicted[step])
    write_residual(corner.folder / "settle_residual.csv", ref, residual, predicted)

    return {"ppm": ppm, "settled": settled, "start": residual[0], "lock_pct": lock_pct,
            "step_pct": step_pct, "voltage": settled_voltage, "gain": gain,
            "peak": residual[np.argmax(np.abs(residual[1:])) + 1]}


def aim_run(corner, code, preload, name):
    """Short transistor run without release, from which the start is aimed,
    and the oscillator's frequency and mean tuning voltage at its end."""
    start = loop.Start(delay=loop.EARLIEST_DELAY)
    run_deck(loop.transistor_deck(corner, code, start, AIM_STOP, name, False, preload),
             corner.folder, name)
    tank = read_table(corner.folder / f"{name}.tank", ["tank"])
    oscillator = measure.crossings(tank["time"], tank["tank"], 0.0, rising=True, minimum=12)
    state = read_table(corner.folder / f"{name}.state", ["vtune", "supply", "vctrl", "c1"])
    try:
        return (loop.late_frequency(oscillator, PRELOAD_WINDOW),
                loop.late_mean(state["time"], state["vtune"], PRELOAD_WINDOW))
    except ValueError as error:
        raise SimulationError(f"{name}: {error}") from error


def preloaded_aim(corner, code, v_lock, gain, name):
    """Preload at which the whole top's oscillator runs on the target before
    release, and the name of the aim run made with it.

    The fit comes from the oscillator bench, whose top sits a few MHz away
    from the whole synthesizer's. Before release the preset holds vctrl at
    mid and vtune sags toward it through R3, then returns to C1 after
    release. Each aim run therefore reads the frequency at the mean vtune of
    its last PRELOAD_WINDOW and moves the preload to where vtune would put
    the oscillator on the target, until that move is worth less than
    PRELOAD_TOLERANCE."""
    preload = v_lock
    for attempt in range(PRELOAD_TRIES):
        run = f"{name}{attempt}"
        frequency, vtune = aim_run(corner, code, preload, run)
        try:
            step = vtune + loop.preload_step(frequency, loop.TARGET, gain) - preload
        except ValueError as error:
            raise SimulationError(f"{run}: {error}") from error
        offset = -step * gain
        print(f"{run}: preload {preload:.4f} V, vtune {vtune:.4f} V, oscillator "
              f"{(frequency - loop.TARGET) / 1e6:+.2f} MHz off the target")
        if abs(offset) < PRELOAD_TOLERANCE:
            return preload, offset, run
        preload += step
    raise SimulationError(f"{name}: oscillator still {offset / 1e6:+.2f} MHz off after "
                          f"{PRELOAD_TRIES} aim runs")


def aimed(corner, name, start, target):
    folder = corner.folder
    tank = read_table(folder / f"{name}.tank", ["tank"])
    oscillator = measure.crossings(tank["time"], tank["tank"], 0.0, rising=True, minimum=12)
    ref, feedback = loop.edges(folder, name, corner.vdd)
    word_time, word = loop.word_table(folder, name, corner.vdd)
    # the self-biased buffer's delay settles after its first edges
    lag = (ref[-1] - start.delay) % loop.PERIOD
    detector = loop.detector_start(folder, name, corner.vdd)
    delay, predicted = loop.aim_delay(oscillator, feedback, word_time, word, start.delay,
                                      target, lag, detector)
    return loop.Start(delay=delay), predicted


def transistor_run(corner, code, preload, aim, name, target, cycles, settled, settle, model):
    """`cycles` reference cycles of the whole loop on transistors, from a
    start aimed `target` off the settled phase. settle holds the tuning
    gain and the voltage at which this oscillator runs on the target."""
    aim_error = settled + loop.reset_word_phase() + target
    start, predicted = aimed(corner, aim, loop.Start(delay=loop.EARLIEST_DELAY), aim_error)
    if abs(predicted - aim_error) > AIM_TOLERANCE:
        print(f"{name}: the nearest start that the PFD pairs cleanly lies "
              f"{(predicted - aim_error) * 1e9:+.2f} ns from the aim")
    stop = start.pair_edge + (cycles + 0.5) * loop.PERIOD
    run_deck(loop.transistor_deck(corner, code, start, stop, name, True, preload),
             corner.folder, name)

    folder = corner.folder
    ref, feedback, moduli, phase = compared(corner, name, start, False, cycles + 1)
    residual = feedback - ref - phase - settled
    vco_period = 1 / loop.TARGET

    tank = read_table(folder / f"{name}.tank", ["tank"])
    oscillator = measure.crossings(tank["time"], tank["tank"], 0.0, rising=True, minimum=2)
    shift = loop.count_window_shift(oscillator, feedback, vco_period)
    errors, _ = measure.count_errors(oscillator, feedback - shift, moduli)

    # power over the last 8 cycles, total and by block
    state = read_table(folder / f"{name}.state", ["vtune", "supply", "vctrl", "c1"])
    since = ref[-1] - 8 * loop.PERIOD
    supply = mean_since(state["time"], state["supply"], since)
    names = loop.block_names()
    currents = read_table(folder / f"{name}.blocks", names)
    blocks = {block: mean_since(currents["time"], currents[block], since) * corner.vdd
              for block in names}
    summed = loop.check_block_sum(supply * corner.vdd, blocks)
    print(f"{name}: blocks sum to {summed * 1e3:.4f} mW, "
          f"{100 * (summed / (supply * corner.vdd) - 1):+.1e} % off the total")

    pump_current, loop_filter = model
    predicted = loop.phase_response(loop_filter, pump_current, settle["gain"],
                                    model_start(state, ref[0], settle["voltage"], residual[0]),
                                    len(ref))
    write_residual(folder / f"{name}_residual.csv", ref, residual, predicted)

    # charge over each cycle, from 1.5 ns before its reference edge, after release
    capacitances = (loop_filter.c1, loop_filter.c2, loop_filter.c3)
    voltages = [state["c1"], state["vctrl"], state["vtune"]]
    bounds = np.append(ref - 1.5e-9, ref[-1] + loop.PERIOD - 1.5e-9)
    charge = np.diff(loop.filter_charge(state["time"], voltages, capacitances, bounds))
    sign_errors = loop.correction_sign_errors(feedback - ref - settled, charge, residual,
                                              gain_sign=osc.GAIN_SIGN)

    return {"start": residual[0], "count_errors": errors, "sign_errors": sign_errors,
            "power": supply * corner.vdd, "blocks": blocks, "residual": residual, "ref": ref,
            "feedback": feedback, "moduli": moduli, "phase": phase,
            "model_pct": loop.step_error_pct(residual, predicted)}


def mean_since(time, value, since):
    """Time-weighted mean of `value` from `since` to the end of a run."""
    window = time >= since
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def cpu_minutes():
    return child_seconds() / 60


# ----------------------------------------------------------------------------
# Sign-off form: settling run and ten cycles started in lock
# ----------------------------------------------------------------------------

def main():
    corner = Corner.from_environment()
    loop.compile_logic(corner.folder)

    code, fit, v_lock = band_and_fit(corner)
    load = vtune_load(corner, code, v_lock)
    model = pump_and_filter(corner, code, v_lock)

    # the settling run and the aim of the transistor run are independent
    workers = min(2, int(os.environ.get("DIETAPLINE_JOBS", "1")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        settle_job = pool.submit(settling, corner, fit, load, v_lock, model)
        aim_job = pool.submit(preloaded_aim, corner, code, v_lock, gain_at(fit, v_lock),
                              "check_aim")
        settle = settle_job.result()
        preload, aim_offset, aim = aim_job.result()

    # the model takes the transistor run about the preload, where its
    # oscillator is on the target
    on_target = {"gain": settle["gain"], "voltage": settle["voltage"] + preload - v_lock}
    check = transistor_run(corner, code, preload, aim, "check", CHECK_OFFSET,
                           loop.CHECK_CYCLES, settle["settled"], on_target, model)
    if abs(check["start"]) > loop.PERIOD / 2:
        raise SimulationError(f"check run started {check['start'] * 1e9:.3f} ns off the "
                              "settled phase")
    (corner.folder / "lock_residual.csv").write_text(
        (corner.folder / "check_residual.csv").read_text())

    pump_current, loop_filter = model
    crossover, margin = loopmodel.Loop(pump_current, abs(settle["gain"]), loop.N_MEAN,
                                       loop_filter).margin()
    (corner.folder / "loop_state.json").write_text(json.dumps({
        "code": int(code), "fit": list(map(float, fit)), "v_lock": float(v_lock),
        "preload": float(preload),
        "settled": float(settle["settled"]), "voltage": float(settle["voltage"]),
        "gain": float(settle["gain"]), "pump_current": float(pump_current),
        "filter": [loop_filter.r1, loop_filter.c1, loop_filter.c2, loop_filter.r3,
                   loop_filter.c3]}, indent=1))

    print("lock_error_pct is read from the settling run (transistor bias, reference "
          "buffer, PFD, pump and filter; behavioural oscillator and divider) over its "
          f"first {LOCK_CYCLES} cycles; the {loop.LONG_CYCLES}-cycle run of the whole "
          "loop on transistors is make loop-long")
    print(f"count_errors, correction_sign_errors, power_mw and the power of each block "
          f"are read from {loop.CHECK_CYCLES} cycles of the whole loop on transistors, "
          "started check_start_error_ns off the settled phase")
    print("step_error_pct compares the linear model with the settling run over its "
          f"first {STEP_WINDOW * 1e6:.1f} us")
    print(f"ngspice CPU time of this corner: {cpu_minutes():.1f} min")
    print_figures("loop", {
        "band_code": code,
        "vtune_lock_v": v_lock,
        "vtune_load_ff": load * 1e15,
        "pump_current_ua": pump_current * 1e6,
        "model_crossover_mhz": crossover / 1e6,
        "model_margin_deg": margin,
        "settle_ppm": settle["ppm"],
        "settle_start_error_ns": settle["start"] * 1e9,
        "settle_peak_ns": settle["peak"] * 1e9,
        "settled_phase_ns": settle["settled"] * 1e9,
        "settle_vtune_v": settle["voltage"],
        "check_preload_v": preload,
        "check_aim_offset_mhz": aim_offset / 1e6,
        "lock_error_pct": settle["lock_pct"],
        "step_error_pct": settle["step_pct"],
        "check_start_error_ns": check["start"] * 1e9,
        "check_model_error_pct": check["model_pct"],
        "count_errors": check["count_errors"],
        "correction_sign_errors": check["sign_errors"],
        "power_mw": check["power"] * 1e3,
        **{f"power_{block}_mw": power * 1e3 for block, power in check["blocks"].items()},
    })


# ----------------------------------------------------------------------------
# Long run by hand: forty cycles of the whole loop started off lock
# ----------------------------------------------------------------------------

def corner_from_run(folder):
    """The corner of an earlier sign-off run of this bench, from its header."""
    header = (folder / "header.spice").read_text()

    def value(pattern):
        match = re.search(pattern, header, re.MULTILINE)
        if not match:
            raise SimulationError(f"{folder}/header.spice: no match for {pattern}")
        return match.group(1)

    # ngspice reads its start-up file from the run folder, as under signoff
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise SimulationError(f"no OSDI models in {kit}")
    target = folder / "long"
    target.mkdir(exist_ok=True)
    (target / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        + [f"osdi {path}" for path in models]) + "\n")
    return Corner(folder.name, value(r"mos_(\w+)"), float(value(r"^\.param vdd=([0-9.]+)")),
                  float(value(r"^\.temp ([-0-9.]+)")),
                  float(value(r"^\.param coil_q=([0-9.]+)")),
                  folder / "header.spice", folder / "cells.spice", target)


def long_run(folder):
    corner = corner_from_run(folder)
    state = json.loads((folder / "loop_state.json").read_text())
    loop.compile_logic(corner.folder)
    model = (state["pump_current"], loopmodel.Filter(*state["filter"]))
    preload, _, aim = preloaded_aim(corner, state["code"], state["v_lock"],
                                    gain_at(state["fit"], state["v_lock"]), "long_aim")
    settle = {"gain": state["gain"], "voltage": state["voltage"] + preload - state["v_lock"]}
    run = transistor_run(corner, state["code"], preload, aim, "long",
                         LONG_START, loop.LONG_CYCLES, state["settled"], settle, model)
    if abs(run["start"]) < 1e-9:
        raise SimulationError(f"long run started only {run['start'] * 1e9:.3f} ns off")
    error_pct = measure.lock_error_pct(run["ref"], run["feedback"], run["moduli"],
                                       loop.N_MEAN, 1 / loop.TARGET,
                                       state["settled"] + run["phase"][0], last=8)
    print(f"whole loop on transistors, {loop.LONG_CYCLES} cycles, corner {corner.name}")
    print(f"ngspice CPU time: {cpu_minutes():.1f} min")
    print_figures("loop_long", {
        "long_start_error_ns": run["start"] * 1e9,
        "long_lock_error_pct": error_pct,
        "long_count_errors": run["count_errors"],
        "long_correction_sign_errors": run["sign_errors"],
        "long_model_error_pct": run["model_pct"],
        "long_power_mw": run["power"] * 1e3,
    })


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--long", type=Path, metavar="RUN_FOLDER",
                        help="run the 40-cycle transistor loop from an earlier run's folder")
    arguments = parser.parse_args()
    if arguments.long:
        long_run(arguments.long.resolve())
    else:
        main()
