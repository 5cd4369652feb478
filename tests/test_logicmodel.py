# ----------------------------------------------------------------------------
# test_logicmodel.py  Trim replica, parameter file and bench runs
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from dietapline import logicmodel as lm
from dietapline import oscillator as osc
from dietapline.spice import ROOT, SimulationError

# Count rise over each half at the gain that centres code 8 (206.6 MHz/V)
NOMINAL_LOW = lm.centre_gain(8) * lm.HALVES[0] / lm.COUNT_HZ       # 36.97
NOMINAL_HIGH = lm.centre_gain(8) * lm.HALVES[1] / lm.COUNT_HZ      # 37.06


def counts(low_rise, high_rise, mid=3000):
    return mid - round(low_rise), mid, mid + round(high_rise)


# ----------------------------------------------------------------------------
# Trim replica
# ----------------------------------------------------------------------------

def test_nominal_gain_takes_the_centre_code():
    low, mid, high = counts(NOMINAL_LOW, NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 10) == 8
    assert lm.trim_for(low, mid, high, mid + 10) == 8


def test_double_and_half_gain_reach_the_table_ends():
    # 2x gain wants 50 units (code 0), half gain 200 units, beyond code 15's 182
    low, mid, high = counts(2 * NOMINAL_LOW, 2 * NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 10) == 0
    low, mid, high = counts(NOMINAL_LOW / 2, NOMINAL_HIGH / 2)
    assert lm.trim_for(low, mid, high, mid + 10) == 15


def test_one_step_of_gain_moves_one_code():
    # gain x 1.10 wants 91 units (code 7), gain / 1.10 wants 110 (code 9)
    low, mid, high = counts(1.10 * NOMINAL_LOW, NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 1) == 7
    low, mid, high = counts(NOMINAL_LOW / 1.10, NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 1) == 9


def test_the_half_holding_the_target_sets_the_trim():
    # lower half at twice the gain, upper half nominal, in both orders
    low, mid, high = counts(2 * NOMINAL_LOW, NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 5) == 0
    assert lm.trim_for(low, mid, high, mid + 5) == 8
    low, mid, high = counts(NOMINAL_LOW, 2 * NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid - 5) == 8
    assert lm.trim_for(low, mid, high, mid + 5) == 0
    # a target on the mid count belongs to the lower half
    low, mid, high = counts(2 * NOMINAL_LOW, NOMINAL_HIGH)
    assert lm.trim_for(low, mid, high, mid) == 0


def test_a_falling_curve_takes_the_most_current():
    assert lm.trim_for(3100, 3000, 2900, 3050) == 15


@pytest.mark.parametrize("bad", [(-1, 3000, 3100, 3000), (2900, 3000.5, 3100, 3000),
                                 (2900, 3000, 5000, 3000), (2900, 3000, 3100, float("nan"))])
def test_trim_rejects_garbled_counts(bad):
    with pytest.raises(ValueError):
        lm.trim_for(*bad)


def test_replica_table_matches_the_rtl():
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    for name, half in (("LOW_STEPS", lm.HALVES[0]), ("HIGH_STEPS", lm.HALVES[1])):
        body = re.search(name + r"\s*=\s*\{(.*?)\};", text, re.S).group(1)
        values = [int(v) for v in re.findall(r"12'd(\d+)", body)]
        # listed from code 14 down to code 0
        assert values[::-1] == lm.trim_steps(half)


def test_pump_units_are_geometric_around_code_8():
    assert lm.PUMP_UNITS[8] == 100
    ratios = lm.PUMP_UNITS[1:] / lm.PUMP_UNITS[:-1]
    assert np.all(ratios > 1.07) and np.all(ratios < 1.11)


# ----------------------------------------------------------------------------
# Ratio words
# ----------------------------------------------------------------------------

def test_ratio_words_and_target_count():
    assert lm.ratio_words(23.68) == (23, 713032)
    assert lm.ratio_words(24.32) == (24, 335544)
    assert lm.target_count(23.68) == 3031          # 128 x 23.68 = 3031.04
    assert lm.target_count(24.32) == 3113          # 3112.96
    with pytest.raises(ValueError):
        lm.ratio_words(15.5)
    # one count is 976.5625 kHz of oscillator frequency
    assert lm.count_of(2.96e9) == 3031
    assert lm.count_of(2.96e9 + 1.0e6) == 3032


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def parameters(sign=osc.GAIN_SIGN, **changes):
    cold = 2.9e9 + 1e7 * np.arange(lm.CODES)[:, None] + sign * 2e6 * np.arange(13)[None, :]
    values = dict(cold_tuning=cold, pump_current=2e-6 * lm.PUMP_UNITS, bleed=0.15,
                  mismatch=0.05, filter=(4720, 156e-12, 2.2e-12, 39.3e3, 0.87e-12),
                  preset_tau=0.4e-6, divider_delay=630e-12, cell_delay=142.5e-12,
                  pushing=15e6, hot_tuning=cold - 3e7, gain_sign=sign)
    values.update(changes)
    return values


@pytest.mark.parametrize("sign", [1, -1])
def test_parameter_file_keeps_order_and_values(tmp_path, sign):
    path = tmp_path / "model.par"
    lm.write_parameters(path, **parameters(sign))
    lines = path.read_text().splitlines()
    rows = {tuple(line.split()[:2]): line.split()[2:] for line in lines}
    assert float(rows[("cold_tuning", "3")][4]) == pytest.approx(2.9e9 + 3e7 + sign * 8e6)
    assert float(rows[("hot_tuning", "3")][4]) == pytest.approx(2.9e9 + sign * 8e6)
    pump = next(line for line in lines if line.startswith("pump_current")).split()[1:]
    assert float(pump[8]) == pytest.approx(200e-6)
    assert float(pump[0]) == pytest.approx(100e-6)
    assert sum(line.startswith("cold_tuning") for line in lines) == lm.CODES
    assert f"gain_sign {sign}" in lines


def test_parameter_file_takes_the_oscillator_sign_by_default(tmp_path):
    path = tmp_path / "model.par"
    values = parameters()
    del values["gain_sign"]
    lm.write_parameters(path, **values)
    assert f"gain_sign {osc.GAIN_SIGN}" in path.read_text().splitlines()


@pytest.mark.parametrize("sign", [1, -1])
def test_parameter_file_rejects_tables_against_the_sign(tmp_path, sign):
    with pytest.raises(ValueError):
        lm.write_parameters(tmp_path / "model.par", **parameters(sign, gain_sign=-sign))
    table = parameters(sign)["cold_tuning"].copy()
    table[4] = table[4][::-1]
    with pytest.raises(ValueError):
        lm.write_parameters(tmp_path / "model.par", **parameters(sign, hot_tuning=table))
    with pytest.raises(ValueError):
        lm.write_parameters(tmp_path / "model.par", **parameters(sign, gain_sign=0))


@pytest.mark.parametrize("change", [
    {"cold_tuning": np.ones((12, 13)) * 3e9},
    {"hot_tuning": -np.ones((13, 13))},
    {"pump_current": np.ones(15) * 1e-4},
    {"filter": (4720, 156e-12, 2.2e-12, 39.3e3)},
    {"preset_tau": 0.0},
    {"bleed": 1.5},
])
def test_parameter_file_rejects_bad_values(tmp_path, change):
    with pytest.raises(ValueError):
        lm.write_parameters(tmp_path / "model.par", **parameters(**change))


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def test_results_are_read_by_name():
    lines = ["step commit 1.0000", "step start 1.0040", "result cold_counts 1 2 3",
             "check cold_lock pass", "check cold_band_holds FAIL band 3 at 0.8 V",
             "failures = 1"]
    results, steps, checks = lm.read_results(lines)
    assert results["cold_counts"] == [1.0, 2.0, 3.0]
    assert steps == [("commit", 1e-6), ("start", 1.004e-6)]
    assert checks == [("cold_lock", True, ""), ("cold_band_holds", False, "band 3 at 0.8 V")]
    assert lm.parse_figures("\n".join(lines)) == {"failures": 1.0}


def test_garbled_parameter_file_fails_the_run(tmp_path):
    vvp = lm.compile_bench(tmp_path)
    path = tmp_path / "model.par"
    lm.write_parameters(path, **parameters())
    text = path.read_text().replace("filter 4.72", "filter x4.72")
    path.write_text(text)
    with pytest.raises(SimulationError):
        lm.run_bench(vvp, path, "reset")
    with pytest.raises(SimulationError):
        lm.run_bench(vvp, tmp_path / "missing.par", "reset")


def test_parameter_file_without_the_gain_sign_fails_the_run(tmp_path):
    vvp = lm.compile_bench(tmp_path)
    path = tmp_path / "model.par"
    lm.write_parameters(path, **parameters())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("gain_sign")))
    with pytest.raises(SimulationError):
        lm.run_bench(vvp, path, "reset")
    path.write_text("\n".join(lines + ["gain_sign 0"]))
    with pytest.raises(SimulationError):
        lm.run_bench(vvp, path, "reset")


@pytest.mark.parametrize("sign", [1, -1])
def test_cold_start_locks_a_linear_band_plan(tmp_path, sign):
    # bands 30 MHz apart at the gain of code 8, 2.96 GHz in band 6 at
    # mid-control; a falling plan locks only through the model's crossing
    volts = lm.VOLTAGES[None, :]
    codes = np.arange(lm.CODES)[:, None]
    table = 2.96e9 + 30e6 * (codes - 6) + sign * lm.centre_gain(8) * (volts - lm.PRESETS[1])
    path = tmp_path / "model.par"
    lm.write_parameters(path, **parameters(sign, cold_tuning=table, hot_tuning=None,
                                           step=200e-12))
    result = lm.cold_start(tmp_path, path, 23.68)
    assert result["band"] == 6
    low, mid, high = result["counts"]
    assert result["trim"] == lm.trim_for(low, mid, high, lm.target_count(23.68)) == 8
    names = [name for name, _ in result["steps"]]
    assert names == list(lm.STEPS)
    assert 15e-6 < result["lock_time"] < 25e-6
    if sign > 0:
        assert result["flag_time"] < result["lock_time"]
    else:
        # the falling plan settles about 2 us sooner after the return, so
        # the output meets 20 ppm before the flag's 128 quiet cycles end
        assert result["flag_time"] < result["lock_time"] + 1e-6
    assert all(passed for _, passed, _ in result["checks"])


# ----------------------------------------------------------------------------
# Snapshot
# ----------------------------------------------------------------------------

def snapshot_counts(tmp_path, cell_delay, divider_delay):
    vvp = lm.compile_snapshot(tmp_path / "snapshot_tb.vvp")
    path = tmp_path / "model.par"
    lm.write_parameters(path, **parameters(cell_delay=cell_delay, divider_delay=divider_delay))
    return lm.run_snapshot(vvp, path, windows=200, seed=3)


def test_snapshot_counts_at_slow_corner_delays(tmp_path):
    # 190 ps a cell is over half the oscillator period
    figures = snapshot_counts(tmp_path, 190e-12, 880e-12)
    assert figures["snapshot_failures"] == 0
    assert figures["snapshot_worst_error"] < 1.0


def test_snapshot_fails_beyond_one_period_of_cell_delay(tmp_path):
    # a cell slower than the oscillator period must show as count errors
    figures = snapshot_counts(tmp_path, 400e-12, 1.7e-9)
    assert figures["snapshot_failures"] > 0
    assert figures["snapshot_worst_error"] >= 2.0


def test_snapshot_rejects_a_missing_parameter_file(tmp_path):
    vvp = lm.compile_snapshot(tmp_path / "snapshot_tb.vvp")
    with pytest.raises(SimulationError):
        lm.run_snapshot(vvp, tmp_path / "missing.par", windows=10)
