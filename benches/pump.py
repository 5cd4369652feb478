#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pump.py  Charge pump currents over the control range
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dietapline import measure                                     # noqa: E402
from dietapline import oscillator as osc                           # noqa: E402
from dietapline.spice import (Corner, print_figures, read_table,   # noqa: E402
                              run_deck)

TRIM_CODES = range(16)
CENTRE_CODE = 8
STATES = {"idle": (0, 0), "up": (1, 0), "down": (0, 1), "both": (1, 1)}
SWEEP = (osc.CONTROL_LOW, osc.CONTROL_HIGH, 0.005)


def deck(corner):
    """Bias and pump with vctrl swept, every trim code and pump state."""
    lines = []
    for code in TRIM_CODES:
        lines += [f"alter vtrim{bit} dc = {corner.vdd * ((code >> bit) & 1)}"
                  for bit in range(4)]
        for state, (up, down) in STATES.items():
            lines += [f"alter vup dc = {corner.vdd * up}",
                      f"alter vdown dc = {corner.vdd * down}",
                      "dc vcontrol {} {} {}".format(*SWEEP),
                      f"wrdata pump_{code}_{state}.dat i(vcontrol)",
                      "destroy all"]
    control = "\n".join(lines)

    # Static logic levels reach the pins through 1 kohm, as from a register.
    return f"""charge pump over the control range
{corner.includes()}
vsupply vdd 0 dc {{vdd}}
{osc.bias_block("vdd", ("ibias_vco", "ibias_cml", "ibias_div", "ibias_out", "ibias_window"))}
vup up_source 0 dc 0
vdown down_source 0 dc 0
rup up_source up 1k
rdown down_source down 1k
vtrim0 trim0_source 0 dc 0
vtrim1 trim1_source 0 dc 0
vtrim2 trim2_source 0 dc 0
vtrim3 trim3_source 0 dc 0
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k
rtrim3 trim3_source trim3 1k
xpump up down trim0 trim1 trim2 trim3 0 0 vctrl iref
+ vpreset_low vpreset_mid vpreset_high vdd 0 charge_pump
vcontrol vctrl 0 dc {osc.CONTROL_MID}
.control
{control}
echo "pump_sweeps_done = 1"
.endc
.end
"""


def read_currents(folder):
    """Current into vctrl (A) for every code and state on the sweep's grid."""
    control, currents = None, {}
    for code in TRIM_CODES:
        for state in STATES:
            table = read_table(folder / f"pump_{code}_{state}.dat", ["current"])
            if control is None:
                control = table["time"]
            elif len(table["time"]) != len(control) or \
                    not np.allclose(table["time"], control):
                raise ValueError(f"pump_{code}_{state}.dat has another sweep")
            # branch current enters the source at vctrl: the pump's output
            currents[code, state] = table["current"]
    return control, currents


def main():
    corner = Corner.from_environment()
    folder = corner.folder
    run_deck(deck(corner), folder, "pump", expect=["pump_sweeps_done"])
    control, currents = read_currents(folder)

    droop, mismatch, overlap, bleed, pump = [], [], [], [], []
    for code in TRIM_CODES:
        idle = currents[code, "idle"]
        up = currents[code, "up"] - idle
        down = idle - currents[code, "down"]
        both = currents[code, "both"] - idle
        centre = 0.5 * (np.interp(osc.CONTROL_MID, control, up)
                        + np.interp(osc.CONTROL_MID, control, down))
        droop.append(max(measure.droop_pct(control, up, osc.CONTROL_MID),
                         measure.droop_pct(control, down, osc.CONTROL_MID)))
        mismatch.append(measure.mismatch_pct(up, down))
        overlap.append(100 * np.max(np.abs(both)) / centre)
        bleed.append(-100 * np.interp(osc.CONTROL_MID, control, idle) / centre)
        pump.append(centre)
        signed = 100 * (np.interp(osc.CONTROL_MID, control, up)
                        - np.interp(osc.CONTROL_MID, control, down)) / centre
        print(f"code {code:2d}: {centre * 1e6:6.1f} uA, droop {droop[-1]:5.2f} %, "
              f"mismatch {mismatch[-1]:5.2f} % ({signed:+.2f} % at mid), "
              f"both on {overlap[-1]:5.2f} %, bleed {bleed[-1]:5.2f} %")

    with open(folder / "pump.csv", "w") as table:
        table.write("code,pump_ua,droop_pct,mismatch_pct,overlap_pct,bleed_pct\n")
        for code in TRIM_CODES:
            table.write(f"{code},{pump[code] * 1e6:.3f},{droop[code]:.3f},"
                        f"{mismatch[code]:.3f},{overlap[code]:.3f},{bleed[code]:.3f}\n")

    idle = currents[CENTRE_CODE, "idle"]
    up = currents[CENTRE_CODE, "up"] - idle
    down = idle - currents[CENTRE_CODE, "down"]
    at_mid = (np.interp(osc.CONTROL_MID, control, up)
              - np.interp(osc.CONTROL_MID, control, down)) / pump[CENTRE_CODE]
    steps = 100 * (np.array(pump[1:]) / np.array(pump[:-1]) - 1)

    print_figures("pump", {
        "droop_max_pct": max(droop),
        "mismatch_max_pct": max(mismatch),
        "overlap_mismatch_max_pct": max(overlap),
        "mismatch_mid_code8_pct": 100 * at_mid,
        "bleed_pct": bleed[CENTRE_CODE],
        "bleed_min_pct": min(bleed),
        "bleed_max_pct": max(bleed),
        "pump_current_code0_ua": pump[0] * 1e6,
        "pump_current_code8_ua": pump[CENTRE_CODE] * 1e6,
        "pump_current_code15_ua": pump[15] * 1e6,
        "trim_step_min_pct": float(np.min(steps)),
        "trim_step_max_pct": float(np.max(steps)),
    })


if __name__ == "__main__":
    main()
