from pathlib import Path

import pytest

from omel import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = ("fast_low", "fast_high", "medium_low", "medium_high", "slow_low", "slow_high")


def figures(deck, variables, tmp_path):
    """The FIGURES part of a start deck's control section, run on the given variables in place of its runs."""
    text = (BENCHES / deck).read_text()
    section = text[text.index("* FIGURES"):text.index(".endc")]
    lines = ["start figures on set values", "v1 a 0 1", "r1 a 0 1k", ".control", "set num_threads=1", "op"]
    lines += [f'set {name} = "{value}"' for name, value in variables.items()]
    lines += [section, ".endc", ".end", ""]
    return spice.run("\n".join(lines), tmp_path, "figures").values


# PUMP START
def pump(tmp_path, fast=10.0, slow=10.0, late=10.0, op_bias=10.0):
    found = figures("pump_start.sp", {"fast": fast, "slow": slow, "late": late, "op_bias": op_bias}, tmp_path)
    return found["start_ratio"]


def test_pump_started_everywhere_gives_one(tmp_path):
    assert pump(tmp_path) == pytest.approx(1.0)


@pytest.mark.parametrize("starts", [(5.0, 10.0, 8.0), (8.0, 10.0, 5.0)])
def test_pump_ratio_is_the_smallest_start(tmp_path, starts):
    assert pump(tmp_path, *starts) == pytest.approx(0.5)


def test_pump_start_above_its_operating_point_counts_as_a_share_below(tmp_path):
    assert pump(tmp_path, late=20.0) == pytest.approx(0.5)
    assert pump(tmp_path, 6.2, 6.2, 6.2, op_bias=0.34) == pytest.approx(0.34 / 6.2)


def test_pump_bias_stuck_at_zero_fails(tmp_path):
    assert pump(tmp_path, fast=-0.07, slow=0.0006, late=-0.004) < 0


def test_pump_start_without_a_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        figures("pump_start.sp", {"fast": 10.0, "slow": 10.0, "op_bias": 10.0}, tmp_path)


# BIAS START
def bias(tmp_path, changes=(), pump_start=0.04, vco_start=0.6, pump_ua=10.0, vco_ua=9.6):
    values = {"en_start": pump_start, "en_vco_start": vco_start, "en_pump": pump_ua, "en_vco": vco_ua}
    for case in CASES:
        values |= {f"{case}_start": -1.0, f"{case}_vco_start": -2.0, f"{case}_pump": pump_ua, f"{case}_vco": vco_ua}
    values |= dict(changes)
    return figures("bias_start.sp", values, tmp_path)


@pytest.mark.parametrize("pump_start, vco_start, latest", [(0.04, 0.8, 0.8), (1.5, 0.3, 1.5)])
def test_bias_start_is_the_later_output_in_either_order(tmp_path, pump_start, vco_start, latest):
    found = bias(tmp_path, pump_start=pump_start, vco_start=vco_start)
    assert found["start_max_us"] == pytest.approx(latest)
    assert found["pump_start_max_us"] == pytest.approx(pump_start)
    assert found["vco_start_max_us"] == pytest.approx(vco_start)


def test_bias_start_takes_the_latest_ramp(tmp_path):
    found = bias(tmp_path, {"medium_high_vco_start": 2.4, "fast_low_start": 1.2})
    assert found["start_max_us"] == pytest.approx(2.4)


def test_bias_start_is_positive_when_only_slow_ramps_are_early(tmp_path):
    assert bias(tmp_path)["start_max_us"] == pytest.approx(0.6)


@pytest.mark.parametrize("output", ["slow_low_pump", "fast_high_vco"])
def test_bias_output_that_never_rises_fails(tmp_path, output):
    found = bias(tmp_path, {output: 0.02})
    assert found["start_max_us"] == pytest.approx(1000)


def test_bias_start_without_a_run_fails(tmp_path):
    values = {"en_start": 0.04, "en_vco_start": 0.6, "en_pump": 10.0, "en_vco": 9.6}
    with pytest.raises(spice.SimulationError):
        figures("bias_start.sp", values, tmp_path)
