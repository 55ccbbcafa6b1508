import numpy as np
import pytest

from omel import hold, ring

VOLTS = np.array([0.45, 0.85, 1.25])
STEP = 1.045  # ratio between adjacent bands at vmid
HALF = (STEP - 1) / 2 + 0.0048 + 0.011
COLD_LOW, COLD_HIGH, HOT_LOW, HOT_HIGH = hold.POINTS


def ring_tables(gain, drift, bands=8):
    """Straight bands with Kvco/f of gain at vmid, scaled at each point by its drift factor."""
    rows = np.array([[1500e6 / STEP**band * (1 + gain * (vtune - ring.VMID)) for vtune in VOLTS] for band in range(bands)])
    return {point: rows * factor for point, factor in zip(hold.POINTS, drift)}


# KNOWN ANSWERS
def test_two_percent_drift_at_0142_per_volt_fails():
    result = hold.band_hold(VOLTS, ring_tables(0.142, (1.01, 1.01, 0.99, 0.99)))
    high = ring.VMID + (1.01 * (1 + HALF) / 0.99 - 1) / 0.142
    low = ring.VMID + (1.01 * (1 - HALF) / 0.99 - 1) / 0.142  # chosen cold, held hot: the cold point runs fast
    assert result.high.volts == pytest.approx(high, abs=1e-6)
    assert result.high.volts > 1.25 and result.margin_v < 0
    assert result.high.chosen[0] == -40 and result.high.held[0] == 105
    assert result.low.volts == pytest.approx(ring.VMID + (0.99 * (1 - HALF) / 1.01 - 1) / 0.142, abs=1e-6)
    assert low > result.low.volts


def test_a_ring_with_one_percent_drift_at_018_per_volt_passes():
    result = hold.band_hold(VOLTS, ring_tables(0.18, (1.005, 1.005, 0.995, 0.995)))
    assert result.high.volts == pytest.approx(ring.VMID + (1.005 * (1 + HALF) / 0.995 - 1) / 0.18, abs=1e-6)
    assert result.low.volts == pytest.approx(ring.VMID + (0.995 * (1 - HALF) / 1.005 - 1) / 0.18, abs=1e-6)
    assert result.margin_v == pytest.approx(min(result.low.volts - 0.45, 1.25 - result.high.volts))
    assert result.margin_v > 0.03


def test_without_drift_the_window_is_the_lock_window_less_its_drift_term():
    result = hold.band_hold(VOLTS, ring_tables(0.18, (1, 1, 1, 1)))
    assert result.high.volts == pytest.approx(ring.VMID + HALF / 0.18, abs=1e-6)
    assert result.low.volts == pytest.approx(ring.VMID - HALF / 0.18, abs=1e-6)


def test_the_larger_step_sets_the_window():
    tables = ring_tables(0.18, (1, 1, 1, 1), bands=3)
    for table in tables.values():
        table[0] *= 1.06  # band 0 is 10.8% above band 1, which is 4.5% above band 2
    result = hold.band_hold(VOLTS, tables)
    assert result.high.band in (0, 1)
    assert result.high.volts == pytest.approx(ring.VMID + ((1.06 * STEP - 1) / 2 + 0.0158) / 0.18, abs=1e-6)


def test_a_preset_that_follows_the_supply_moves_the_window():
    tables = ring_tables(0.18, (1, 1, 1, 1))
    result = hold.band_hold(VOLTS, tables, vmid=hold.preset)
    low_centre, high_centre = hold.preset(1.71), hold.preset(1.89)
    assert (low_centre, high_centre) == (pytest.approx(0.8075), pytest.approx(0.8925))
    assert result.low.volts == pytest.approx(low_centre - HALF * (1 + 0.18 * (low_centre - ring.VMID)) / 0.18, abs=1e-6)
    assert result.low.chosen[1] == 1.71 and result.high.chosen[1] == 1.89


# THE WORST IN EITHER ORDER
@pytest.mark.parametrize("drift, chosen, held", [
    ((1.01, 1.0, 1.0, 0.99), COLD_LOW, HOT_HIGH),
    ((0.99, 1.0, 1.0, 1.01), HOT_HIGH, COLD_LOW),
])
def test_worst_high_found_in_either_direction(drift, chosen, held):
    result = hold.band_hold(VOLTS, ring_tables(0.18, drift))
    assert (result.high.chosen, result.high.held) == (chosen, held)
    assert (result.low.chosen, result.low.held) == (held, chosen)


def test_worst_band_found_in_either_order():
    for worst in (1, 6):
        tables = ring_tables(0.18, (1, 1, 1, 1))
        tables[HOT_LOW][worst] *= 0.985
        result = hold.band_hold(VOLTS, tables)
        assert result.high.band == worst and result.high.held == HOT_LOW
        reordered = dict(reversed(list(tables.items())))
        assert hold.band_hold(VOLTS, reordered).high.band == worst


def test_target_beyond_reach_is_reported_at_the_end_of_reach():
    tables = ring_tables(0.02, (1.01, 1.01, 0.99, 0.99))
    result = hold.band_hold(VOLTS, tables)
    assert not result.high.reached and result.high.volts == pytest.approx(1.25 + ring.MAX_EXTRAPOLATION)
    assert not result.low.reached and result.low.volts == pytest.approx(0.45 - ring.MAX_EXTRAPOLATION)
    assert result.margin_v < -0.29


# DRIFT
def test_largest_drift_known_answer():
    tables = ring_tables(0.18, (1.0, 1.004, 0.99, 1.0))
    tables[HOT_HIGH][5, 2] *= 1.02
    drift, band, vtune = hold.largest_drift(VOLTS, tables)
    assert drift == pytest.approx(1.02 / 0.99 - 1)
    assert (band, vtune) == (5, 1.25)


# GARBLED INPUT
def test_one_point_fails():
    with pytest.raises(hold.HoldError, match="two or more"):
        hold.band_hold(VOLTS, {COLD_LOW: ring_tables(0.18, (1, 1, 1, 1))[COLD_LOW]})


def test_tables_of_unequal_shape_fail():
    tables = ring_tables(0.18, (1, 1, 1, 1))
    tables[HOT_HIGH] = tables[HOT_HIGH][:-1]
    with pytest.raises(hold.HoldError, match="shape"):
        hold.band_hold(VOLTS, tables)


@pytest.mark.parametrize("value", [np.nan, 0.0, -1e9])
def test_a_missing_frequency_fails(value):
    tables = ring_tables(0.18, (1, 1, 1, 1))
    tables[HOT_LOW][3, 1] = value
    with pytest.raises(hold.HoldError, match=r"\(105"):
        hold.band_hold(VOLTS, tables)


def test_a_band_that_falls_with_vtune_fails():
    tables = ring_tables(0.18, (1, 1, 1, 1))
    tables[COLD_HIGH][2] = tables[COLD_HIGH][2][::-1]
    with pytest.raises(hold.HoldError, match="band 2"):
        hold.band_hold(VOLTS, tables)


def test_not_a_table_fails():
    with pytest.raises(hold.HoldError):
        hold.band_hold(VOLTS, [1.0, 2.0])


def test_a_non_finite_figure_is_refused():
    with pytest.raises(hold.HoldError):
        hold.finite(float("nan"), "low_v")


def test_point_names():
    assert [hold.point_name(point) for point in hold.POINTS] == ["m40c_171", "m40c_189", "p105c_171", "p105c_189"]
