#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vco.py  Band plan, pushing, drift, tank Q and start-up
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import oscillator as osc                          # noqa: E402
from dietapline.spice import Corner, child_seconds, print_figures, run_many  # noqa: E402

STARTUP_CODES = (0, 12)
TEMP_COLD = -40.0
TEMP_HOT = 105.0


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
    startup_seconds = child_seconds() - tune_seconds
    tank_q = {code: osc.read_q(folder, f"ac_{code}")[1] for code in osc.CODES}
    startup = {code: osc.read_startup(folder, f"start_{code}") for code in STARTUP_CODES}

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

    def temp_key(value):
        return None if same(value, corner.temp) else value

    ends = {}
    for supply in (osc.SUPPLY_LOW, osc.SUPPLY_HIGH):
        mid_preset = round(osc.MID_RATIO * supply, 4)
        ends[supply] = (osc.CONTROL_LOW, mid_preset, osc.CONTROL_MID, osc.CONTROL_HIGH)
    mid_here = round(osc.MID_RATIO * vdd, 4)
    drift_controls = (osc.CONTROL_LOW, mid_here, osc.CONTROL_HIGH)

    extra = [(weakest, control, stepped, None) for control in (osc.CONTROL_LOW, osc.CONTROL_HIGH)]
    extra += [(weakest, control, supply_key(supply), None)
              for supply, controls in ends.items() for control in controls]
    extra += [(weakest, control, None, temp_key(temp))
              for temp in (TEMP_COLD, TEMP_HOT) for control in drift_controls]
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

    # DC pushing at fixed control, the worst of three controls taken. Drift
    # counts at the mid preset, where the search leaves a band within half
    # a step, and is printed at the range ends as well.
    dc_push = max(abs(frequency(weakest, control, supply_key(osc.SUPPLY_HIGH))
                      - frequency(weakest, control, supply_key(osc.SUPPLY_LOW)))
                  for control in (osc.CONTROL_LOW, osc.CONTROL_MID, osc.CONTROL_HIGH))
    drifts = [frequency(weakest, control, None, temp_key(TEMP_HOT))
              - frequency(weakest, control, None, temp_key(TEMP_COLD)) for control in drift_controls]
    drift = drifts[1]

    curves = {supply: {control: frequency(weakest, control, supply_key(supply))
                       for control in controls} for supply, controls in ends.items()}
    neighbours = [step[code] for code in (weakest - 1, weakest) if code in step]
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
    print(f"lowest-gain band {weakest}: drift {', '.join(f'{d / 1e6:.1f}' for d in drifts)} MHz "
          f"at {', '.join(f'{c:.3f}' for c in drift_controls)} V, DC pushing {dc_push / 1e6:.2f} MHz")
    print(f"band margin: room {room / 1e6:.2f} MHz, half step {max(neighbours) / 2e6:.2f} MHz, "
          f"search error {osc.SEARCH_ERROR / 1e6:.2f} MHz")
    print(f"CPU: {tune_seconds / 60:.2f} min in the tuning points, "
          f"{startup_seconds / 60:.2f} min in tank Q and start-up, "
          f"{weakest_seconds / 60:.2f} min in the lowest-gain band")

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
        "drift_low_mhz": drifts[0] / 1e6,
        "drift_high_mhz": drifts[2] / 1e6,
        "band_margin_mhz": margin / 1e6,
    })


if __name__ == "__main__":
    main()
