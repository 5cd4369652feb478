#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# extracted.py  Extracted tap array with whole RF varactors
# ----------------------------------------------------------------------------
# Magic writes every finger of a transistor as a device of its own. The
# kit's rfmode=1 model scales its gate and substrate networks with the
# finger count, so 48 one-finger varactors show about 20 % more capacitance
# and a fraction of the loss of one 48-finger device; and 480 one-finger
# switches make every oscillator transient several times slower than 12
# forty-finger ones, for the same currents. This script joins the fingers
# of each MOS device back into one instance with ng, w and the junction
# sizes summed (a finger drawn with drain and source the other way round
# gives its source figures to the drain side), and copies every other line,
# capacitors included.
#
#     python3 layout/extracted.py [SOURCE] [TARGET]

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "extracted" / "tap_array.spice"
TARGET = ROOT / "build" / "extracted" / "tap_array_rf.spice"

SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"^([-+0-9.eE]+?)([munpf]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice(number):
    return f"{number:.6g}"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else TARGET
    if not source.is_file():
        sys.exit(f"{source} is missing: run signoff extract signoff/tap_array.toml tap_array")

    # ---- gather the fingers ---------------------------------------------------------
    kept, groups = [], defaultdict(list)
    for line in logical_lines(source.read_text()):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in MOS:
            nodes, model = tuple(fields[1:5]), fields[5]
            parameters = dict(field.split("=", 1) for field in fields[6:])
            reverse = (nodes[2], nodes[1], nodes[0], nodes[3])
            if (reverse, model, parameters["l"]) in groups and nodes != reverse:
                nodes = reverse
                for first, second in (("as", "ad"), ("ps", "pd")):
                    parameters[first], parameters[second] = (parameters.get(second, "0"),
                                                             parameters.get(first, "0"))
            groups[(nodes, model, parameters["l"])].append(parameters)
        else:
            kept.append(line)
    if not any("rfmode" in fingers[0] for fingers in groups.values()):
        sys.exit(f"{source}: no rfmode=1 device found")

    # ---- one device per group --------------------------------------------------------
    totals = {}
    for (nodes, model, length), fingers in groups.items():
        extra = {key: item for key, item in fingers[0].items() if key not in SUMMED + ("l", "ng")}
        if any({key: item for key, item in finger.items() if key in extra} != extra
               for finger in fingers):
            sys.exit(f"{source}: fingers on {' '.join(nodes)} differ in their other parameters")
        sums = {key: sum(value(finger.get(key, "0")) for finger in fingers) for key in SUMMED}
        sums["ng"] = sum(int(finger.get("ng", "1")) for finger in fingers)
        totals[nodes, model, length] = sums, extra

    # Magic books a diffusion net's whole area on one finger. Where drain
    # and source are one net (the varactors' vctrl), its area is shared out
    # evenly between the devices on that net.
    shared = defaultdict(list)
    for key in totals:
        if key[0][0] == key[0][2]:
            shared[key[0][0]].append(key)
    for keys in shared.values():
        for junction in ("as", "ad", "ps", "pd"):
            pooled = sum(totals[key][0][junction] for key in keys) / len(keys)
            for key in keys:
                totals[key][0][junction] = pooled

    merged = []
    for index, ((nodes, model, length), (sums, extra)) in enumerate(sorted(totals.items())):
        words = [f"Xjoin{index}", *nodes, model, f"w={spice(sums['w'])}", f"l={length}",
                 f"ng={sums['ng']}"]
        words += [f"{key}={spice(sums[key])}" for key in SUMMED if key != "w"]
        words += [f"{key}={item}" for key, item in extra.items()]
        merged.append(" ".join(words))
        print(f"{' '.join(nodes)}: {sums['ng']} fingers joined, w = {sums['w'] * 1e6:g} um")

    end = max(index for index, line in enumerate(kept) if line.strip().lower().startswith(".ends"))
    header = f"* written by layout/extracted.py from {source.name}"
    target.write_text("\n".join([header, *kept[:end], *merged, *kept[end:]]) + "\n")
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
