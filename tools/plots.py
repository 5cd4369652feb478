#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plots.py  Datasheet plots from the sign-off run
# ----------------------------------------------------------------------------
# Draws doc/img/*.png from the folders of `signoff run signoff/dietapline.toml`
# (build/signoff/dietapline/spec), the run that makes the figures, at one
# corner, and the supply jitter from the recorded sweep of make supply-sweep
# (doc/data/supply_sweep.csv). The PNG files are generated and committed with
# this script.

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
import numpy as np                                                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "dietapline" / "spec"
IMAGES = ROOT / "doc" / "img"
SOURCE_NAMES = {
    "osc_tank": "tank", "osc_pair": "pair", "osc_feed": "feed sources",
    "osc_flicker": "flicker up-conversion", "osc_feed_gate": "feed gate bias",
    "osc_cascode_gate": "cascode gate bias", "osc_varactor_bias": "varactor bias",
    "mash": "MASH quantization", "pump": "pump", "pump_folding": "pump folding",
    "R1": "R1", "R3": "R3", "reference": "reference buffer and PFD",
    "divider": "divider and retiming",
}
CORNERS = {"typ": "typical corner", "slow": "slow corner", "fast": "fast corner"}
SUPPLY_LIMIT_PS = 4.0
SUPPLY_LIMIT_HZ = 10e6


def table(path):
    if not path.is_file():
        sys.exit(f"missing: {path} (run signoff run or signoff sim first)")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size < 2:
        sys.exit(f"{path} holds fewer than two rows")
    return data


def tuning(folder, caption):
    data = table(folder / "tuning.csv")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    codes = np.unique(data["code"])
    for code in codes:
        rows = data[data["code"] == code]
        order = np.argsort(rows["control_v"])
        axis.plot(rows["control_v"][order], rows["frequency_hz"][order] / 1e9,
                  marker="o", markersize=2.5, label=f"{int(code)}",
                  color=plt.cm.viridis(code / codes.max()))
    axis.axhspan(2.90, 3.04, color="0.9", zorder=0)
    axis.set_xlabel("tuning voltage (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(f"Band codes 0 to 12 at 50 mV steps, extracted tap array, {caption}",
                   fontsize=9)
    axis.legend(title="code", ncol=2, fontsize=7, loc="center left", bbox_to_anchor=(1, 0.5))
    figure.tight_layout()
    figure.savefig(IMAGES / "tuning_curves.png")
    plt.close(figure)


def lock(folder, caption):
    settle = table(folder / "settle_residual.csv")
    transistor = table(folder / "lock_residual.csv")
    start = settle["reference_edge_s"][0]
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    axis.plot((settle["reference_edge_s"] - start) * 1e9, settle["residual_s"] * 1e9, "-",
              label="settling run (behavioural oscillator and divider)")
    if "model_s" in settle.dtype.names:
        axis.plot((settle["reference_edge_s"] - start) * 1e9, settle["model_s"] * 1e9, "--",
                  label="linear model from the same run's blocks")
    start = transistor["reference_edge_s"][0]
    axis.plot((transistor["reference_edge_s"] - start) * 1e9, transistor["residual_s"] * 1e9,
              "o-", markersize=3, label="ten cycles of the whole loop on transistors")
    axis.axhline(0, color="0.5", linewidth=0.8)
    axis.set_xlim(0, 1500)
    axis.set_xlabel("time after the first compared edge (ns)")
    axis.set_ylabel("phase error, modulator phase removed (ns)")
    axis.set_title(f"Phase step at 2.96 GHz fractional, extracted tap array, {caption}",
                   fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(IMAGES / "lock_transient.png")
    plt.close(figure)


def phase_noise(folder, caption):
    data = table(folder / "phase_noise.csv")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=110)
    offset = data["offset_hz"]
    axis.semilogx(offset, data["total_dbc_hz"], color="black", linewidth=2, label="total")
    names = [name for name in data.dtype.names
             if name.endswith("_dbc_hz") and name != "total_dbc_hz" and np.max(data[name]) >= -170]
    bias_nodes = ("osc_feed_gate", "osc_cascode_gate", "osc_varactor_bias")
    for index, name in enumerate(names):
        source = name.removesuffix("_dbc_hz")
        # bias-node lines come from measured sensitivities, not from the ISF
        if source in bias_nodes:
            style, width = "-.", 1.6
        else:
            style, width = ("-" if index < 10 else "--"), 1
        axis.semilogx(offset, data[name], linewidth=width, color=plt.cm.tab20(index % 20),
                      linestyle=style, label=SOURCE_NAMES.get(source, source))
    axis.axvspan(10e3, 30e6, color="0.93", zorder=0)
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset from 2.96 GHz (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model estimate, {caption}", fontsize=9)
    axis.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(IMAGES / "phase_noise.png")
    plt.close(figure)


def supply_sweep(path=ROOT / "doc" / "data" / "supply_sweep.csv"):
    if not path.is_file():
        sys.exit(f"missing: {path} (run make supply-sweep first)")
    lines = path.read_text().splitlines()
    origin = re.search(r"at commit (.+), corner (\w+)", lines[0])
    if not origin:
        sys.exit(f"{path}: the first line does not name the commit and corner")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if len(rows) < 2:
        sys.exit(f"{path} holds fewer than two rows")
    bands = sorted({int(row["band"]) for row in rows})
    curves = {}
    for band in bands:
        mine = sorted((float(row["ripple_hz"]), float(row["dj_ps"]))
                      for row in rows if int(row["band"]) == band)
        curves[band] = np.array(mine)
    ripple = curves[bands[0]][:, 0]
    if any(len(curve) != len(ripple) or np.any(curve[:, 0] != ripple) for curve in curves.values()):
        sys.exit(f"{path}: the bands do not share their ripple frequencies")
    worst = np.max([curve[:, 1] for curve in curves.values()], axis=0)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, band in enumerate(bands):
        axis.loglog(ripple, curves[band][:, 1], marker="o", markersize=3, linewidth=1,
                    color=plt.cm.viridis(index / max(1, len(bands) - 1)), label=f"band {band}")
    axis.loglog(ripple, worst, color="black", linewidth=2.2, label="worst")
    axis.axvspan(ripple[0] / 1.3, 1e6 / 1.3, color="0.93", zorder=0)
    axis.plot(SUPPLY_LIMIT_HZ, SUPPLY_LIMIT_PS, "x", color="red", markersize=8,
              markeredgewidth=2, label="limit at 10 MHz, 4 ps p-p")
    axis.set_xlabel("ripple frequency (Hz), shaded: static step")
    axis.set_ylabel("output jitter (ps p-p)")
    axis.set_title(f"10 mV peak supply sine at mid control, {origin[2]} corner\n"
                   f"commit {origin[1]}", fontsize=8)
    axis.grid(True, which="major", color="0.85", linewidth=0.6)
    axis.legend(fontsize=6, loc="lower left")
    figure.tight_layout()
    figure.savefig(IMAGES / "supply_jitter.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=RUNS,
                        help="spec folder of a sign-off run (bench/corner below it)")
    parser.add_argument("--corner", default="typ", choices=list(CORNERS))
    parser.add_argument("--run", default="signoff run",
                        help="names the run in each plot's title")
    options = parser.parse_args()
    caption = f"{CORNERS[options.corner]}, {options.run}"
    IMAGES.mkdir(parents=True, exist_ok=True)
    tuning(options.runs / "vco" / options.corner, caption)
    lock(options.runs / "loop" / options.corner, caption)
    phase_noise(options.runs / "model" / options.corner, caption)
    supply_sweep()


if __name__ == "__main__":
    if sys.argv[1:] == ["sweep"]:
        supply_sweep()
    else:
        main()
