# ----------------------------------------------------------------------------
# test_extracted.py  Tests for the joining of extracted fingers
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

REPO = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = REPO / "layout" / "extracted.py"
CASE = REPO / "tests" / "cases" / "extracted_fingers.spice"


def join(tmp_path, source=CASE):
    target = tmp_path / "joined.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(target)],
                            capture_output=True, text=True)
    return result, target


def devices(target):
    found = {}
    for line in target.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[tuple(fields[1:5])] = dict(field.split("=", 1) for field in fields[6:])
    return found


def test_fingers_become_one_device_each(tmp_path):
    result, target = join(tmp_path)
    assert result.returncode == 0, result.stderr
    found = devices(target)
    assert len(found) == 2
    switch = found["tap_p0", "code0", "tap_n0", "vss"]
    assert switch["ng"] == "2"
    assert float(switch["w"]) == pytest.approx(20e-6)
    # the reversed finger's source (on tap_p0) is added to the drain side
    assert float(switch["ad"]) == pytest.approx(1.9e-12 + 1.9e-12)
    assert float(switch["as"]) == pytest.approx(2.0e-12 + 3.4e-12)
    varactor = found["vctrl", "vargate_p", "vctrl", "vss"]
    assert varactor["ng"] == "3" and varactor["rfmode"] == "1"
    assert float(varactor["w"]) == pytest.approx(6e-6)


def test_capacitors_are_kept(tmp_path):
    _, target = join(tmp_path)
    text = target.read_text()
    assert "C0 tap_p0 vss 12.5f" in text and "C1 tap_n0 vss 13.0f" in text
    assert text.rstrip().endswith(".ends")


def test_missing_source_fails(tmp_path):
    result, _ = join(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0


def test_no_rf_device_fails(tmp_path):
    source = tmp_path / "plain.spice"
    source.write_text("\n".join(line for line in CASE.read_text().splitlines()
                                if "rfmode" not in line and not line.startswith("+")) + "\n")
    result, _ = join(tmp_path, source)
    assert result.returncode != 0
