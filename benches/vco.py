#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py  Band plan, pushing, drift, tank Q and start-up
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import oscillator as osc                          # noqa: E402
from dietapline.spice import (Corner, SimulationError, child_seconds, print_figures,  # noqa: E402
                              run_deck, run_many)

STARTUP_CODES = (0, 12)


def same(value, reference):
    return abs(value - reference) < 1e-6



def main():
    corner = Corner.from_environment()
    folder = corner.folder
    vdd = corner.vdd
    stepped = osc.stepped_supply(vdd)

    # ---- tuning curves and pushing at 0.575 V ---------------------------------
    points = [(code, control, None, None) for code in osc.CODES for control in osc.CONTROL_STEPS]
    points += [(code, osc.CONTROL_MID, supply, None) for code in osc.CODES
               for supply in (None, stepped)]
    result = osc.run_points(corner, points, name="tune")
    tune_seconds = child_seconds()
    curve = {code: {control: result[code, control, None, None][0]
                    for control in osc.CONTROL_STEPS} for code in osc.CODES}

    # ---- tank Q and start-up -------------------------------------------------------
    jobs = [(osc.ac_batch_deck(corner, osc.CODES, "ac"), folder, "ac", ())]
    jobs += [(osc.startup_deck(corner, code, f"start_{code}"), folder, f"start_{code}", ())
             for code in STARTUP_CODES]
    run_many(jobs)
    tank_q = {code: osc.read_q(folder, f"ac_{code}")[1] for code in osc.CODES}
    startup = {}
    for code in STARTUP_CODES:
        try:
            startup[code] = osc.read_startup(folder, f"start_{code}")
        except SimulationError as error:
            # a start slower than the window (slow and -40 C) gets one longer run
            print(f"start-up of band {code} in {osc.STARTUP_STOP * 1e9:.0f} ns: {error}; "
                  f"run again to {osc.STARTUP_LONG_STOP * 1e9:.0f} ns")
            name = f"start_long_{code}"
            run_deck(osc.startup_deck(corner, code, name, stop=osc.STARTUP_LONG_STOP,
                                      steps=osc.STARTUP_LONG_STEPS), folder, name)
            startup[code] = osc.read_startup(folder, name)
    startup_seconds = child_seconds() - tune_seconds

    # ---- band plan --------------------------------------------------------------
    low = {code: curve[code][osc.CONTROL_LOW] for code in osc.CODES}
    high = {code: curve[code][osc.CONTROL_HIGH] for code in osc.CODES}
    mid = {code: result[code, osc.CONTROL_MID, None, None][0] for code in osc.CODES}
    gain = {code: (high[code] - low[code]) / (osc.CONTROL_HIGH - osc.CONTROL_LOW)
            for code in osc.CODES}
    local = [abs(value) for code in osc.CODES for value in osc.local_gains(curve[code])]
    local_ratio = {code: osc.local_gain_ratio(curve[code]) for code in osc.CODES}
    overlap = osc.overlaps_pct(low, high)
    step = {code: mid[code + 1] - mid[code] for code in osc.CODES if code < osc.TAPS}
    step_pct = [100 * step[code] / mid[code] for code in step]
    amplitude = [result[point][1] for point in points if point[2] is None]
    weakest = min(osc.CODES, key=lambda code: abs(gain[code]))

    # ---- lowest-gain band: supply ends, pushing and drift ---------------------------
    def supply_key(value):
        return None if same(value, vdd) else value

    ends = {}
    for supply in (osc.SUPPLY_LOW, osc.SUPPLY_HIGH):
        mid_preset = round(osc.MID_RATIO * supply, 4)
        ends[supply] = (osc.CONTROL_LOW, mid_preset, osc.CONTROL_MID, osc.CONTROL_HIGH)
    mid_here = round(osc.MID_RATIO * vdd, 4)

    extra = [(weakest, control, stepped, None) for control in (osc.CONTROL_LOW, osc.CONTROL_HIGH)]
    extra += [(weakest, control, supply_key(supply), None)
              for supply, controls in ends.items() for control in controls]
    extra.append((weakest, mid_here, None, None))
    more = osc.run_points(corner, [p for p in extra if p not in result], name="weakest")
    result.update(more)
    weakest_seconds = child_seconds() - tune_seconds - startup_seconds

    def frequency(code, control, supply=None, temp=None):
        return result[code, control, supply, temp][0]

    push = {code: osc.pushing(frequency(code, osc.CONTROL_MID), frequency(code, osc.CONTROL_MID, stepped),
                              vdd, stepped) for code in osc.CODES}
    push_weakest = [osc.pushing(frequency(weakest, control), frequency(weakest, control, stepped),
                                vdd, stepped) for control in (osc.CONTROL_LOW, osc.CONTROL_HIGH)]
    pushing_max = max(abs(value) for value in list(push.values()) + push_weakest)

    # DC pushing at fixed control, the worst of three controls taken
    dc_push = max(abs(frequency(weakest, control, supply_key(osc.SUPPLY_HIGH))
                      - frequency(weakest, control, supply_key(osc.SUPPLY_LOW)))
                  for control in (osc.CONTROL_LOW, osc.CONTROL_MID, osc.CONTROL_HIGH))

    # ---- lowest-gain band: drift over temperature, settled ---------------------------
    # The search leaves the target within half a step of the band's f(mid),
    # so the drift counts at f(mid) and half a step either side, with the
    # coil's Q following the temperature.
    neighbours = [step[code] for code in (weakest - 1, weakest) if code in step]
    half_step = max(neighbours) / 2
    f_mid = frequency(weakest, mid_here)
    weakest_curve = dict(curve[weakest])
    weakest_curve[mid_here] = f_mid
    bottom, top = sorted((low[weakest], high[weakest]))
    drift_controls = []
    for target in (f_mid - half_step, f_mid, f_mid + half_step):
        target = min(max(target, bottom), top)
        controls = sorted(weakest_curve)
        drift_controls.append(round(osc.control_for(controls, [weakest_curve[c] for c in controls],
                                                    target), 4))
    drift_points = [(weakest, control, temp, current)
                    for temp in (osc.TEMP_COLD, osc.TEMP_HOT) for control in drift_controls
                    for current in (0.0, osc.CURRENT_STEP)]
    # f(mid) settled at the corner's own temperature, against the tuning
    # points' early window
    own_point = (weakest, mid_here, corner.temp, 0.0)
    if not any(same(corner.temp, temp) for temp in (osc.TEMP_COLD, osc.TEMP_HOT)):
        drift_points.append(own_point)
    settled, lengths = osc.run_settled(corner, drift_points, name="drift")
    drift_seconds = child_seconds() - tune_seconds - startup_seconds - weakest_seconds

    def reading(control, temp, current=0.0):
        return settled[weakest, control, temp, current]

    drifts = [reading(control, osc.TEMP_HOT)["frequency"] - reading(control, osc.TEMP_COLD)["frequency"]
              for control in drift_controls]
    drift = max(drifts, key=abs)
    current_shift = {(control, temp): reading(control, temp, osc.CURRENT_STEP)["frequency"]
                     - reading(control, temp)["frequency"]
                     for control in drift_controls for temp in (osc.TEMP_COLD, osc.TEMP_HOT)}
    settling = max(value["settling"] for value in settled.values())

    # the tuning points' early window against the settled runs at the
    # corner's own temperature
    own = [point for point in settled if same(point[2], corner.temp) and point[3] == 0]
    early_error = [settled[point]["early"] - settled[point]["frequency"] for point in own]
    own_mid = [point for point in own if same(point[1], mid_here)][0]
    tuning_error = frequency(weakest, mid_here) - settled[own_mid]["frequency"]

    curves = {supply: {control: frequency(weakest, control, supply_key(supply))
                       for control in controls} for supply, controls in ends.items()}
    margin = osc.band_margin(curves, max(neighbours), dc_push, drift)
    room = osc.band_margin(curves, 0.0, 0.0, 0.0, search_error=0.0)

    # ---- outputs -------------------------------------------------------------------
    with open(folder / "tuning.csv", "w") as table:
        table.write("code,control_v,frequency_hz,amplitude_v\n")
        for code in osc.CODES:
            for control in sorted(osc.CONTROL_STEPS + (osc.CONTROL_MID,)):
                frequency_hz, level = result[code, control, None, None]
                table.write(f"{code},{control},{frequency_hz:.6e},{level:.4f}\n")

    for code in osc.CODES:
        bottom, top = sorted((low[code], high[code]))
        print(f"band {code:2d}: {bottom / 1e9:.4f} to {top / 1e9:.4f} GHz, "
              f"{gain[code] / 1e6:5.1f} MHz/V, pushing {push[code] / 1e6:6.1f} MHz/V, "
              f"local gain ratio {local_ratio[code]:.2f}, Q {tank_q[code]:.1f}")
    print(f"lowest-gain band {weakest}: f(mid) {f_mid / 1e9:.4f} GHz at {mid_here:.4f} V, "
          f"DC pushing {dc_push / 1e6:.2f} MHz")
    print("drift points (settled, coil Q from the temperature):")
    print("   temp   control  frequency      swing  settled  run    +10 % current")
    for control in drift_controls:
        for temp in (osc.TEMP_COLD, osc.TEMP_HOT):
            value = reading(control, temp)
            print(f"  {temp:5.0f} C  {control:.4f} V  {value['frequency'] / 1e9:.5f} GHz  "
                  f"{value['amplitude']:.4f} V  {value['settling'] * 1e9:5.1f} ns  "
                  f"{lengths[weakest, control, temp, 0.0] * 1e9:3.0f} ns  "
                  f"{current_shift[control, temp] / 1e6:+6.2f} MHz")
    print(f"drift {', '.join(f'{d / 1e6:+.2f}' for d in drifts)} MHz at "
          f"{', '.join(f'{c:.4f}' for c in drift_controls)} V (f(mid) less half a step, "
          f"f(mid), f(mid) plus half a step)")
    print("early window (2.5 to 6.5 ns) less settled, at the corner's own temperature: "
          + ", ".join(f"{e / 1e6:+.2f}" for e in early_error) + " MHz; "
          f"tuning point at f(mid) less settled {tuning_error / 1e6:+.2f} MHz")
    print(f"band margin: room {room / 1e6:.2f} MHz, half step {half_step / 1e6:.2f} MHz, "
          f"room less half step {(room - half_step) / 1e6:.2f} MHz, "
          f"search error {osc.SEARCH_ERROR / 1e6:.2f} MHz")
    print(f"CPU: {tune_seconds / 60:.2f} min in the tuning points, "
          f"{startup_seconds / 60:.2f} min in tank Q and start-up, "
          f"{weakest_seconds / 60:.2f} min in the lowest-gain band, "
          f"{drift_seconds / 60:.2f} min in the settled drift runs")

    print_figures("vco", {
        "band_low_ghz": min(min(low.values()), min(high.values())) / 1e9,
        "band_high_ghz": max(max(low.values()), max(high.values())) / 1e9,
        "overlap_min_pct": min(overlap),
        "step_min_pct": min(step_pct),
        "step_max_pct": max(step_pct),
        "gain_min_mhz_per_v": min(abs(value) for value in gain.values()) / 1e6,
        "gain_max_mhz_per_v": max(abs(value) for value in gain.values()) / 1e6,
        "local_gain_min_mhz_per_v": min(local) / 1e6,
        "local_gain_max_mhz_per_v": max(local) / 1e6,
        "local_gain_ratio_max": max(local_ratio.values()),
        "amplitude_min_v": min(amplitude),
        "tank_q_min": min(tank_q.values()),
        "startup_max_ns": max(startup.values()) * 1e9,
        "pushing_max_mhz_per_v": pushing_max / 1e6,
        "dc_pushing_mhz": dc_push / 1e6,
        "weakest_code": weakest,
        "drift_mhz": drift / 1e6,
        "drift_below_mhz": drifts[0] / 1e6,
        "drift_mid_mhz": drifts[1] / 1e6,
        "drift_above_mhz": drifts[2] / 1e6,
        "drift_current_shift_max_mhz": max(current_shift.values(), key=abs) / 1e6,
        "drift_swing_min_v": min(value["amplitude"] for value in settled.values()),
        "drift_swing_max_v": max(value["amplitude"] for value in settled.values()),
        "envelope_settling_max_ns": settling * 1e9,
        "room_less_half_step_mhz": (room - half_step) / 1e6,
        "early_error_max_mhz": max(early_error, key=abs) / 1e6,
        "tuning_error_mhz": tuning_error / 1e6,
        "band_margin_mhz": margin / 1e6,
    })


if __name__ == "__main__":
    main()
