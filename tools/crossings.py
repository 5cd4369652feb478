#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Block decks at the crossings of the corner ranges
# ----------------------------------------------------------------------------
# Runs every deck under benches/blocks once at each crossing below, in its own
# folder under build/crossings, and writes build/crossings/figures.csv with
# every "name = value" line each run printed beside the typical run's.
# A deck whose corner lines can't be rewritten, or a run that fails, is an
# error, never a blank.

import csv
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
OUT = ROOT / "build" / "crossings"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# name           mos   res   cap   temp  supply
CROSSINGS = {
    "typ":          ("tt", "typ", "typ",  27, 1.20),
    "slow_cold":    ("ss", "wcs", "wcs", -40, 1.14),
    "fast_hot_low": ("ff", "bcs", "bcs", 105, 1.14),
    "ss_bcs":       ("ss", "bcs", "bcs", 105, 1.14),
    "ff_wcs":       ("ff", "wcs", "wcs", -40, 1.26),
}

# Decks that are no block's shortest bench, with the reason printed
SKIPPED = {
    "mash_cosim":   "the modulator through d_cosim, logic only",
    "tap_coupling": "the rejected AC-coupled tap switch, kept for the design review",
}


def rewrite(text, crossing):
    """The deck with its corner lines set to `crossing`. Raises ValueError
    when a deck lacks a MOS corner, a temperature or a supply line."""
    mos, res, cap, temp, supply = CROSSINGS[crossing]
    text, found_mos = re.subn(r"(?m)^(\.lib\s+\S*cornerMOSlv\.lib\s+)mos_\w+", rf"\g<1>mos_{mos}", text)
    text, _ = re.subn(r"(?m)^(\.lib\s+\S*cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}", text)
    text, _ = re.subn(r"(?m)^(\.lib\s+\S*cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}", text)
    text, temp_lines = re.subn(r"(?m)^\.temp\s+[-+0-9.]+", f".temp {temp}", text)
    text, temp_params = re.subn(r"(?m)^(\.param\b.*\btemperature\s*=\s*)[-+0-9.]+", rf"\g<1>{temp}", text)
    text, supplies = re.subn(r"(?m)^(\.param\b.*?\b(?:vdd|supply|vsupply)\s*=\s*)[0-9.]+",
                             rf"\g<1>{supply:.2f}", text)
    if not found_mos or not (temp_lines or temp_params) or not supplies:
        raise ValueError("corner lines not found (MOS %d, temperature %d, supply %d)"
                         % (found_mos, temp_lines + temp_params, supplies))
    return text.replace("../../cells/", f"{ROOT}/cells/")


def run(deck, crossing):
    folder = OUT / deck.stem / crossing
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    try:
        (folder / "deck.sp").write_text(rewrite(deck.read_text(), crossing))
    except ValueError as error:
        return deck.stem, crossing, None, str(error)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})
    text = (folder / "run.log").read_text(errors="replace")
    figures = {m.group(1): float(m.group(2)) for m in map(FIGURE.match, text.splitlines()) if m}
    if result.returncode != 0 or not figures:
        return deck.stem, crossing, None, f"exit {result.returncode}, {len(figures)} figures"
    return deck.stem, crossing, figures, ""


def main():
    jobs = int(os.environ.get("DIETAPLINE_JOBS", "2"))
    decks = [path for path in sorted(DECKS.glob("*.sp")) if path.stem not in SKIPPED]
    for name, reason in SKIPPED.items():
        print(f"not run: {name} ({reason})")
    if len(sys.argv) > 1:
        decks = [path for path in decks if path.stem in sys.argv[1:]]
    work = [(deck, crossing) for deck in decks for crossing in CROSSINGS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda job: run(*job), work))

    rows, failed = [], []
    for deck, crossing, figures, problem in results:
        if figures is None:
            failed.append(f"{deck} at {crossing}: {problem}")
            continue
        rows += [(deck, crossing, name, value) for name, value in figures.items()]
    OUT.mkdir(parents=True, exist_ok=True)
    with open(OUT / "figures.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["deck", "crossing", "figure", "value"])
        writer.writerows(rows)
    print(f"{len(rows)} figures from {len(results) - len(failed)} runs in {OUT / 'figures.csv'}")
    for line in failed:
        print("FAILED", line)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
