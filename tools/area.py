#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# area.py   IP area estimate from the drawn array and device areas
# ----------------------------------------------------------------------------
"""Estimate the synthesizer's area.

The tap array is drawn, so its area is read from the layout. Every other
analog block is estimated from its devices, summed through the hierarchy of
cells/top.sp: MIM capacitors at their plate and border, which leave no room
for wiring between plates, and every other device at its own footprint times
the ratio that the drawn tap array shows of its area, less its MIMs, to its
other devices. The logic's area is the
synthesized cell area on the kit's typical library, before placement, divided
by a placement utilisation of 0.6. The coil is a model with no drawn form and
is left out.

    python3 tools/area.py [--gds build/gds/tap_array.gds] [--json FILE]
"""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELL_LEF = KIT / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
STDCELL_LIB = KIT / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# ---- device footprints, um -------------------------------------------------
# Contacted gate pitch is the gate length plus the source or drain strip
# (contact 0.16 and 0.11 to the gate on each side, plus metal spacing).
SOURCE_STRIP = 0.48
GATE_ENDS    = 0.62          # poly end cap and gate contact row
MIM_BORDER   = 1.2           # Metal5 enclosure and spacing to the next plate
RPPD_HEADS   = 1.8           # both contact heads
RPPD_SIDES   = 0.8

PLACEMENT_UTILISATION = 0.6
LOGIC_TOP = "dietapline_logic"
LOGIC_SOURCES = ["rtl/mash111.sv", "rtl/frequency_counter.sv", "rtl/lock_detect.sv",
                 "rtl/sequencer.sv", "rtl/dietapline_logic.sv"]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"cannot read {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(folder):
    """Instances of every subcircuit: (model, parameters) for each x line."""
    circuits, current = {}, None
    for path in sorted(folder.glob("*.sp")):
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                circuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                plain = [w for w in words[1:] if "=" not in w]
                parameters = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                circuits[current].append((plain[-1], parameters))
    return circuits


def stdcell_areas():
    areas, cell = {}, None
    for line in STDCELL_LEF.read_text().splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            cell = words[1]
        elif cell and words[:1] == ["SIZE"]:
            areas[cell] = float(words[1]) * float(words[3])
    return areas


# ----------------------------------------------------------------------------
# Footprints
# ----------------------------------------------------------------------------

def device_area(model, parameters, stdcells):
    um = lambda key, default: value(parameters.get(key, default)) * 1e6
    count = int(value(parameters.get("m", "1")))
    if model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        fingers = int(value(parameters.get("ng", "1")))
        finger = um("w", "0.35u") / fingers
        length = um("l", "0.13u")
        area = (fingers * (length + SOURCE_STRIP) + SOURCE_STRIP) * (finger + GATE_ENDS)
    elif model in ("cap_cmim", "cap_rfcmim"):
        area = (um("w", "1u") + MIM_BORDER) * (um("l", "1u") + MIM_BORDER)
    elif model in ("rppd", "rsil", "rhigh"):
        area = (um("w", "0.5u") + RPPD_SIDES) * (um("l", "1u") + RPPD_HEADS)
    elif model in stdcells:
        area = stdcells[model]
    else:
        return None
    return count * area


def footprint(circuit, circuits, stdcells, skip=("coil",)):
    """Device footprint of a subcircuit: (MIM capacitors, every other device)."""
    plates, others = 0.0, 0.0
    for model, parameters in circuits[circuit]:
        if model in skip:
            continue
        if model in circuits:
            inner = footprint(model, circuits, stdcells, skip)
            plates, others = plates + inner[0], others + inner[1]
            continue
        area = device_area(model, parameters, stdcells)
        if area is None:
            continue
        if model.startswith("cap_"):
            plates += area
        else:
            others += area
    return plates, others


def drawn_area(gds):
    """Bounding box of the top cell, in um2."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def logic_area():
    """Cell area of the synthesized logic on the typical library, um2."""
    script = (f"read_slang {' '.join(str(ROOT / s) for s in LOGIC_SOURCES)} --top {LOGIC_TOP}; "
              f"synth -top {LOGIC_TOP} -flatten; dfflibmap -liberty {STDCELL_LIB}; "
              f"abc -liberty {STDCELL_LIB}; opt_clean; stat -liberty {STDCELL_LIB}")
    with tempfile.TemporaryDirectory() as folder:
        run = subprocess.run(["yosys", "-q", "-p", script, "-l", f"{folder}/yosys.log"],
                             capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
        if run.returncode != 0:
            raise RuntimeError(f"yosys failed:\n{run.stderr[-2000:]}")
        log = Path(f"{folder}/yosys.log").read_text()
    match = re.findall(r"Chip area for (?:top )?module .*?:\s*([0-9.]+)", log)
    if not match:
        raise RuntimeError("yosys printed no chip area")
    return float(match[-1])


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", default=str(ROOT / "build/gds/tap_array.gds"))
    parser.add_argument("--json")
    args = parser.parse_args()

    circuits = read_subcircuits(ROOT / "cells")
    stdcells = stdcell_areas()
    array_drawn = drawn_area(args.gds)
    array_plates, array_devices = footprint("tap_array", circuits, stdcells)
    ratio = (array_drawn - array_plates) / array_devices

    blocks = {}
    for model, _ in circuits["top"]:
        if model in ("coil", "tap_array") or model not in circuits:
            continue
        plates, others = footprint(model, circuits, stdcells)
        blocks[model] = blocks.get(model, 0.0) + plates + others * ratio
    logic = logic_area() / PLACEMENT_UTILISATION

    rows = [("tap_array", array_drawn, "drawn layout, bounding box")]
    rows += [(name, area, f"MIMs + other devices x {ratio:.2f}") for name, area in blocks.items()]
    rows.append(("logic", logic, f"synthesized cell area / {PLACEMENT_UTILISATION}"))
    total = sum(area for _, area, _ in rows)

    for name, area, how in rows:
        print(f"{name:<20} {area:>10.0f} um2   {how}")
    print(f"{'total':<20} {total:>10.0f} um2   coil not included")
    print(f"array_drawn_um2 = {array_drawn:.0f}")
    print(f"array_devices_um2 = {array_devices:.0f}")
    print(f"ip_area_mm2 = {total * 1e-6:.4f}")
    if args.json:
        Path(args.json).write_text(json.dumps(
            {"ratio": ratio, "total_um2": total,
             "rows": [{"block": n, "area_um2": a, "source": h} for n, a, h in rows]}, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
