#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tap_array.py  Drawn tap switch array, varactors and band trim
# ----------------------------------------------------------------------------
# Run with the kit's KLayout Python: KLAYOUT_PATH must point at
# libs.tech/klayout of the IHP kit (make gds). Writes build/gds/tap_array.gds.
#
# The p half lies at negative x and the n half is its mirror image about
# x = 0, so every tap pair sees the same wiring. Switch k sits on the axis
# in row k, counted upwards from the coil centre's side, with tap_p<k> at
# the left edge and tap_n<k> at the right. The coil's open ends meet open_p
# and open_n on TopMetal1 above the taps.

import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "tap_array.gds"

# ---- kit PCells -------------------------------------------------------------

KIT = os.environ.get("KLAYOUT_PATH")
if not KIT or not (Path(KIT) / "python" / "sg13g2_pycell_lib").is_dir():
    sys.exit("KLAYOUT_PATH must name the IHP kit's libs.tech/klayout")
sys.path += [str(Path(KIT) / "python"),
             str(Path(KIT) / "python" / "pycell4klayout-api" / "source" / "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---- layers -----------------------------------------------------------------

ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1, VIA1 = (8, 0), (19, 0)
METAL2, VIA2 = (10, 0), (29, 0)
METAL3, VIA3 = (30, 0), (49, 0)
METAL4, VIA4 = (50, 0), (66, 0)
METAL5, TOPVIA1 = (67, 0), (125, 0)
TOPMETAL1 = (126, 0)
PIN = 2

# ---- plan (um) ----------------------------------------------------------------

TAPS = 12
EDGE = 33.0               # half width of the cell
ROW_PITCH = 11.06         # least pitch the gate bar's poly allows
FIRST_ROW = 3.0           # active bottom of switch 0
STRAP_ROWS = ("p", "n", "p", "n")
STRAP_GAP = 0.8
SPINE_GAP = 0.5
SPINE_WIDTH = 1.5
STUB_HEIGHT = 1.5
TIE_X = 11.0              # inner edge of the side substrate ties
CODE_PITCH = 1.6
CODE_WIDTH = 0.5
VARACTOR_GAP = 2.0        # from the axis to each varactor
COUPLING = 23.0
TRIM = 10.17              # each of the two trim halves
TRIM_GAP = 1.5            # from the axis to each trim half
MIM_ENCLOSURE = 0.6       # Metal5 plate beyond MIM
RESISTOR_X = 32.2         # outer edge of each bias resistor body

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tap_array")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def mirrored(layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2)
    box(layer, -x1, y1, -x2, y2)


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    """Square cuts filling a box, centred, at least margin from its edges."""
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * margin + space) // pitch))
    rows = max(1, int((y2 - y1 - 2 * margin + space) // pitch))
    left = (x1 + x2 - columns * pitch + space) / 2
    bottom = (y1 + y2 - rows * pitch + space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def stack(x, y, low, high):
    """Via stack centred at (x, y) from metal index low to high (1..5)."""
    metals = (METAL1, METAL2, METAL3, METAL4, METAL5)
    vias = (VIA1, VIA2, VIA3, VIA4)
    for level in range(low, high):
        box(vias[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    # Landing pads of 0.4 um a side meet the 0.144 um2 least metal area.
    for level in range(low + 1, high):
        box(metals[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(layer, name, x1, y1, x2, y2):
    box((layer[0], PIN), x1, y1, x2, y2)
    top.shapes(layout.layer(layer[0], PIN)).insert(
        db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def pcell(name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        sys.exit(f"the kit has no PCell {name}")
    return cell


def place(cell, x, y, mirror=False):
    transform = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), transform))


def shapes(cell, layer):
    """Merged shapes of a PCell variant on one layer, in um, left to right."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()
    return sorted((polygon.to_dtype(layout.dbu).bbox() for polygon in region.each()),
                  key=lambda item: item.left)


def gate_bar(left, right, edge, upward):
    """Poly bar joining the fingers' ends beyond the active edge, contacted
    to a Metal1 bar. Returns the Metal1 bar's y range."""
    sign = 1 if upward else -1
    box(POLY, left, edge + sign * 0.10, right, edge + sign * 0.70)
    contact = edge + 0.40 if upward else edge - 0.56
    cuts(CONT, left, contact, right, contact + 0.16, 0.16, 0.18, 0.07)
    low, high = sorted((edge + sign * 0.33, edge + sign * 0.63))
    box(METAL1, left, low, right, high)
    return low, high


# ----------------------------------------------------------------------------
# Tap switches
# ----------------------------------------------------------------------------
# Odd diffusion stripes (20) go to tap_p and even ones (21, both ends
# included) to tap_n, as the schematic's ad and as give them. The straps
# alternate p and n in y so that either side has the same strap area. The
# top strap (n) faces its own gate pad and the bottom strap (p) the gate pad
# of the switch below at the same spacing, so both halves couple equally to
# an AC ground. Switch 0 gets a vss pad in that place.

switch = pcell("nmos", w="400u", l="0.13u", ng="40")
active = db.Region(switch.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
stripes = shapes(switch, METAL1)
fingers = shapes(switch, POLY)
half = active.width() / 2
height = active.height()
gate_left, gate_right = -half + fingers[0].left, -half + fingers[-1].right

strap_height = (height - (len(STRAP_ROWS) - 1) * STRAP_GAP) / len(STRAP_ROWS)
strap_end = half + 0.05
spine_in = strap_end + SPINE_GAP
spine_out = spine_in + SPINE_WIDTH
codes = [(tap - (TAPS - 1) / 2) * CODE_PITCH for tap in range(TAPS)]

for tap in range(TAPS):
    y0 = FIRST_ROW + tap * ROW_PITCH
    place(switch, -half, y0)

    for row, side in enumerate(STRAP_ROWS):
        y1 = y0 + row * (strap_height + STRAP_GAP)
        y2 = y1 + strap_height
        for index, stripe in enumerate(stripes):
            if (index % 2 == 1) != (side == "p"):
                continue
            x = -half + stripe.center().x
            box(METAL1, x - 0.145, y1, x + 0.145, y2)
            cuts(VIA1, x - 0.145, y1, x + 0.145, y2, 0.19, 0.22, 0.05)
        if side == "p":
            box(METAL2, -spine_out, y1, strap_end, y2)
        else:
            box(METAL2, -strap_end, y1, spine_out, y2)

    mirrored(METAL2, -spine_out, y0, -spine_in, y0 + height)
    middle = y0 + height / 2
    box(METAL2, -EDGE, middle - STUB_HEIGHT / 2, -spine_out, middle + STUB_HEIGHT / 2)
    box(METAL2, spine_out, middle - STUB_HEIGHT / 2, EDGE, middle + STUB_HEIGHT / 2)
    pin(METAL2, f"tap_p{tap}", -EDGE, middle - STUB_HEIGHT / 2, -EDGE + 1.0, middle + STUB_HEIGHT / 2)
    pin(METAL2, f"tap_n{tap}", EDGE - 1.0, middle - STUB_HEIGHT / 2, EDGE, middle + STUB_HEIGHT / 2)

    # Gate bar, code line from the bottom edge
    low, high = gate_bar(gate_left, gate_right, y0 + height, upward=True)
    cuts(VIA1, gate_left, low, gate_right, high, 0.19, 0.22, 0.055)
    box(METAL2, gate_left, low, gate_right, high + 0.10)
    x = codes[tap]
    box(VIA2, x - 0.095, (low + high) / 2 - 0.095, x + 0.095, (low + high) / 2 + 0.095)
    box(METAL3, x - CODE_WIDTH / 2, 0, x + CODE_WIDTH / 2, high + 0.05)
    pin(METAL3, f"code{tap}", x - CODE_WIDTH / 2, 0, x + CODE_WIDTH / 2, 0.5)

switch_top = FIRST_ROW + (TAPS - 1) * ROW_PITCH + height + 0.70
pad_gap = ROW_PITCH - height - 0.73

# ----------------------------------------------------------------------------
# Band trim and coupling capacitors
# ----------------------------------------------------------------------------
# The trim is two halves in anti-parallel, so open_p and open_n carry one
# Metal5 plate each. The left half's plate (open_n) runs under the pair to
# open_n's TopMetal1 on the right, the right half's (open_p) over the pair
# to the left.

trim_y = switch_top + 2.7
mim_y = trim_y + TRIM + 3.6
mim_x = 2.1
trim = pcell("cmim", w=f"{TRIM}u", l=f"{TRIM}u")
coupling = pcell("cmim", w=f"{COUPLING}u", l=f"{COUPLING}u")
place(trim, -TRIM_GAP - TRIM, trim_y)
place(trim, TRIM_GAP + TRIM, trim_y, mirror=True)
place(coupling, -mim_x - COUPLING, mim_y)
place(coupling, mim_x + COUPLING, mim_y, mirror=True)

middle = trim_y + TRIM / 2
outer = TRIM_GAP + TRIM + MIM_ENCLOSURE + 0.7
for sign in (-1, 1):
    box(TOPMETAL1, sign * 3.0, trim_y + TRIM - 1.0, sign * 6.8, mim_y + 1.0)

    # Metal5 from this half's plate round the pair to the far side
    far = -sign
    edge = trim_y - MIM_ENCLOSURE if sign < 0 else trim_y + TRIM + MIM_ENCLOSURE
    level = edge + sign * 1.1
    box(METAL5, sign * 5.0, edge, sign * 8.0, level + sign * 0.5)
    box(METAL5, sign * 5.0, level - 0.5, far * (outer + 2.0), level + 0.5)
    box(METAL5, far * outer, level, far * (outer + 2.0), middle - sign * 2.0)
    cuts(TOPVIA1, far * outer, middle - 2.0, far * (outer + 2.0), middle + 2.0, 0.42, 0.42, 0.1)
    box(TOPMETAL1, far * (TRIM_GAP + 1.0), middle - 2.4, far * (outer + 2.4), middle + 2.4)

opening = mim_y + COUPLING / 2
box(TOPMETAL1, -EDGE, opening - 1.5, -mim_x - 1.0, opening + 1.5)
box(TOPMETAL1, mim_x + 1.0, opening - 1.5, EDGE, opening + 1.5)
pin(TOPMETAL1, "open_p", -EDGE, opening - 1.5, -EDGE + 2.0, opening + 1.5)
pin(TOPMETAL1, "open_n", EDGE - 2.0, opening - 1.5, EDGE, opening + 1.5)

# ----------------------------------------------------------------------------
# Varactors
# ----------------------------------------------------------------------------
# Gates on a bar below, joined to the coupling capacitor's Metal5 plate by
# via stacks; every diffusion stripe on the vctrl bar above.

varactor = pcell("nmos", w="96u", l="0.2u", ng="48")
var_active = db.Region(varactor.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
var_fingers = shapes(varactor, POLY)
var_outer = VARACTOR_GAP + var_active.width()
var_y = mim_y + COUPLING + MIM_ENCLOSURE + 2.4
place(varactor, -VARACTOR_GAP, var_y, mirror=True)
place(varactor, VARACTOR_GAP, var_y)

plate_inner, plate_outer = mim_x - MIM_ENCLOSURE, mim_x + COUPLING + MIM_ENCLOSURE
bar_inner, bar_outer = VARACTOR_GAP + var_fingers[0].left, VARACTOR_GAP + var_fingers[-1].right
for sign in (-1, 1):
    low, high = gate_bar(*sorted((sign * bar_inner, sign * bar_outer)), var_y, upward=False)
    box(METAL5, sign * plate_inner, mim_y + COUPLING, sign * plate_outer, high + 0.05)
    x = bar_inner + 0.5
    while x < min(plate_outer, bar_outer) - 0.4:
        stack(sign * x, (low + high) / 2, 1, 5)
        x += 2.0
    for stripe in shapes(varactor, METAL1):
        x = sign * (VARACTOR_GAP + stripe.center().x)
        box(METAL1, x - 0.08, var_y + 1.9, x + 0.08, var_y + 2.6)

vctrl_y = var_y + 2.5
box(METAL1, -var_outer, vctrl_y, var_outer, vctrl_y + 0.5)

# ----------------------------------------------------------------------------
# Substrate ties and vss
# ----------------------------------------------------------------------------

tie_top = var_y - 0.9
tie_bottom = 1.2
side_tie = pcell("ptap1", w="1u", l=f"{switch_top - tie_bottom:.2f}u")
varactor_tie = pcell("ptap1", w=f"{var_outer - VARACTOR_GAP:.2f}u", l="1u")
for sign in (-1, 1):
    place(side_tie, TIE_X if sign > 0 else -TIE_X - 1.0, tie_bottom)
    place(varactor_tie, VARACTOR_GAP if sign > 0 else -var_outer, tie_top - 1.0)
    box(METAL1, sign * (TIE_X + 0.08), switch_top - 0.5, sign * (TIE_X + 0.92), tie_top - 0.5)
    box(METAL1, sign * (TIE_X + 0.08), 0.3, sign * (TIE_X + 0.92), tie_bottom + 0.5)
box(METAL1, -TIE_X - 0.92, 0.3, TIE_X + 0.92, 1.0)
box(METAL1, gate_left, 0.3, gate_right, FIRST_ROW - pad_gap)
cuts(VIA1, gate_left, FIRST_ROW - pad_gap - 0.4, gate_right, FIRST_ROW - pad_gap, 0.19, 0.22, 0.1)
box(METAL2, gate_left, FIRST_ROW - pad_gap - 0.4, gate_right, FIRST_ROW - pad_gap)
pin(METAL1, "vss", -2.0, 0.3, 2.0, 1.0)

# ----------------------------------------------------------------------------
# Bias resistors and the top pins
# ----------------------------------------------------------------------------

resistor = pcell("rppd", w="0.5u", l="40u")
cell_top = mim_y + 42.0
for sign in (-1, 1):
    place(resistor, -RESISTOR_X if sign < 0 else RESISTOR_X - 0.5, mim_y)
    x = sign * (RESISTOR_X - 0.25)
    stack(x, mim_y - 0.28, 1, 5)
    box(METAL5, sign * (mim_x + COUPLING), mim_y - 0.6, x + sign * 0.3, mim_y + 0.5)
    box(METAL1, x - 0.23, mim_y + 40.13, x + 0.23, mim_y + 40.9)
    stack(x, mim_y + 40.6, 1, 3)
box(METAL3, -RESISTOR_X, mim_y + 40.3, RESISTOR_X, mim_y + 40.9)
pin(METAL3, "vbias_var", 4.0, mim_y + 40.3, 6.0, mim_y + 40.9)

cuts(VIA1, -0.5, vctrl_y, 0.5, vctrl_y + 0.5, 0.19, 0.22, 0.05)
box(METAL2, -0.5, vctrl_y, 0.5, cell_top)
pin(METAL2, "vctrl", -0.5, cell_top - 0.5, 0.5, cell_top)

# No device uses vdd; it is drawn so that the port list matches top.sp.
box(METAL3, 14.0, 0, 16.0, 2.0)
pin(METAL3, "vdd", 14.0, 0, 16.0, 2.0)

# ---- output -------------------------------------------------------------------

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
size = top.dbbox()
print(f"{OUTPUT.relative_to(ROOT)}: {size.width():.1f} x {size.height():.1f} um")
