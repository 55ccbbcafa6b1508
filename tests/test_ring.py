import math

import numpy as np
import pytest

from omel import ring

VOLTS = np.array([0.45, 0.85, 1.25])


def line(centre, slope=0.125):
    """A band whose frequency rises linearly, with Kvco/f of slope at vmid."""
    return centre * (1 + slope * (VOLTS - ring.VMID))


# OVERLAP
def test_overlap_known_answer():
    table = np.array([[100.0, 105.0, 110.0], [95.0, 99.5, 104.0], [90.0, 95.0, 100.0]])
    overlaps = ring.band_overlaps(VOLTS, table)
    assert overlaps == pytest.approx([100 * 4 / 9, 100 * 5 / 9])
    assert ring.smallest_overlap(VOLTS, table) == (pytest.approx(100 * 4 / 9), 0)


def test_overlap_worst_picked_in_either_order():
    first = np.array([[100.0, 105.0, 110.0], [96.0, 101.0, 106.0], [90.0, 94.5, 99.0]])
    second = np.array([[100.0, 105.0, 110.0], [93.0, 98.0, 103.0], [90.0, 95.5, 101.0]])
    assert ring.smallest_overlap(VOLTS, first) == (pytest.approx(100 * 3 / 9), 1)
    assert ring.smallest_overlap(VOLTS, second) == (pytest.approx(100 * 3 / 10), 0)


def test_gap_between_bands_is_negative():
    table = np.array([[100.0, 105.0, 110.0], [80.0, 85.0, 90.0]])
    assert ring.smallest_overlap(VOLTS, table)[0] == pytest.approx(-100.0)


# LOCK WINDOWS AND GAIN
def test_kvco_of_a_straight_band():
    assert ring.kvco_per_v(VOLTS, line(1000.0)) == pytest.approx(0.125)
    assert ring.kvco_per_v(VOLTS, line(1000.0, 0.25)) == pytest.approx(0.25)


TERMS = 0.0048 + 0.011 + 0.02  # count, commit and drift


def test_window_terms():
    assert (ring.COUNT_RESOLUTION, ring.COMMIT, ring.DRIFT) == (0.0048, 0.011, 0.02)


def test_lock_window_takes_the_larger_step_on_either_side():
    table = np.array([line(1000.0), line(960.0), line(930.0)])
    windows = ring.lock_windows(VOLTS, table)
    top = 0.04 / 2 + TERMS  # band 0 has only the step down to 960
    middle = (1000 / 960 - 1) / 2 + TERMS  # upper step is the larger
    bottom = (960 / 930 - 1) / 2 + TERMS  # band 2 has only its step up
    for (low, high), half in zip(windows, (top, middle, bottom)):
        assert low == pytest.approx(ring.VMID - half / 0.125)
        assert high == pytest.approx(ring.VMID + half / 0.125)
    flipped = np.array([line(1000.0), line(975.0), line(930.0)])
    low, high = ring.lock_windows(VOLTS, flipped)[1]
    half = (1 - 930 / 975) / 2 + TERMS  # now the lower step is the larger
    assert (low, high) == (pytest.approx(ring.VMID - half / 0.125), pytest.approx(ring.VMID + half / 0.125))


def test_lock_window_of_a_curved_band():
    curve = 1000.0 * (1 + 0.18 * (VOLTS - ring.VMID) + 0.05 * (VOLTS - ring.VMID) ** 2)
    table = np.array([curve, curve * 0.97])
    low, high = ring.lock_windows(VOLTS, table)[0]
    half = 0.03 / 2 + TERMS
    for end, sign in ((low, -1), (high, 1)):
        offset = end - ring.VMID
        assert 0.18 * offset + 0.05 * offset**2 == pytest.approx(sign * half)


def test_half_steps_take_the_larger_neighbour():
    table = np.array([line(1000.0), line(960.0), line(930.0)])
    assert ring.half_steps(VOLTS, table) == pytest.approx([0.02, (1000 / 960 - 1) / 2, (960 / 930 - 1) / 2])


def test_kvco_range_of_a_straight_band():
    row = line(1000.0, 0.18)
    lowest, highest = ring.kvco_range(VOLTS, row, 0.5, 1.2)
    assert lowest == pytest.approx(0.18 / (1 + 0.18 * 0.35))  # the top end, where f is highest
    assert highest == pytest.approx(0.18 / (1 - 0.18 * 0.35))


def test_kvco_range_on_a_falling_gain():
    curve = 1000.0 * (1 + 0.2 * (VOLTS - ring.VMID) - 0.1 * (VOLTS - ring.VMID) ** 2)
    lowest, highest = ring.kvco_range(VOLTS, curve, 0.5, 1.2)
    top = (0.2 - 0.2 * 0.35) / (1 + 0.2 * 0.35 - 0.1 * 0.35**2)
    bottom = (0.2 + 0.2 * 0.35) / (1 - 0.2 * 0.35 - 0.1 * 0.35**2)
    assert (lowest, highest) == (pytest.approx(top), pytest.approx(bottom))


def test_kvco_range_empty_fails():
    with pytest.raises(ring.RingError):
        ring.kvco_range(VOLTS, line(1000.0), 1.0, 1.0)


def test_largest_step_in_either_order():
    rising = np.array([line(1000.0), line(960.0), line(930.0)])
    falling = np.array([line(1000.0), line(980.0), line(930.0)])
    assert ring.largest_step(VOLTS, rising) == (pytest.approx(1000 / 960 - 1), 0)
    assert ring.largest_step(VOLTS, falling) == (pytest.approx(980 / 930 - 1), 1)


def test_window_end_out_of_reach_fails():
    flat = np.array([line(1000.0, 0.001), line(900.0, 0.001)])
    with pytest.raises(ring.RingError, match="band 0 lock window"):
        ring.lock_windows(VOLTS, flat)


# BAND SEARCH
BAND_HZ = [1500e6 / (1 + 0.046 * band) for band in range(ring.BANDS)]


def test_search_finds_the_nearest_band_and_tries_like_the_logic():
    tried = []

    def measure(band):
        tried.append(band)
        return BAND_HZ[band]

    target = 0.3 * BAND_HZ[12] + 0.7 * BAND_HZ[13]  # nearer band 13
    assert ring.search_band(measure, target) == 13
    assert tried == [16, 8, 12, 14, 13]
    tried.clear()
    target = 0.7 * BAND_HZ[12] + 0.3 * BAND_HZ[13]  # nearer band 12
    assert ring.search_band(measure, target) == 12
    assert tried == [16, 8, 12, 14, 13]


@pytest.mark.parametrize("target, band", [(2000e6, 0), (100e6, 31), (BAND_HZ[20], 20), (BAND_HZ[1] * 1.001, 1)])
def test_search_at_the_ends_and_on_a_band(target, band):
    assert ring.search_band(lambda code: BAND_HZ[code], target) == band


def test_search_with_a_missing_measurement_fails():
    with pytest.raises(ring.RingError, match="band 16"):
        ring.search_band(lambda band: math.nan, 1e9)


# GARBLED TABLES AND CODES
@pytest.mark.parametrize("table", [
    np.array([[1.0, 2.0, np.nan], [0.5, 1.0, 1.5]]),
    np.array([[1.0, 2.0], [0.5, 1.0]]),
    np.array([[1.0, 2.0, 3.0]]),
    np.array([[1.0, 3.0, 2.0], [0.5, 1.0, 1.5]]),
    np.array([[1.0, 2.0, 3.0], [0.0, 1.0, 1.5]]),
])
def test_garbled_table_fails(table):
    with pytest.raises(ring.RingError):
        ring.band_overlaps(VOLTS, table)


@pytest.mark.parametrize("band", [-1, 32, 2.5])
def test_band_code_out_of_range_fails(band):
    with pytest.raises(ring.RingError):
        ring.bits(band)


def test_band_bits_are_binary_lsb_first():
    assert ring.bits(0) == [0, 0, 0, 0, 0]
    assert ring.bits(19) == [1, 1, 0, 0, 1]


# DECKS
def test_core_lines_name_every_block_and_load():
    text = "\n".join(ring.core_lines())
    for needed in ("bias_ref", "vco_v2i", "vco_ring", "vco_buf", "cclk clk 0", "cclkb clkb 0", "xpump_load ibias_pump"):
        assert needed in text
    assert "xring vdd_core 0 vbn vbp vr band4 band3 band2 band1 band0 osc vco_ring" in text
    assert "xbias vdd_core 0 vdd_core ibias_pump" in text
    assert "xbias vdd 0 bias_en ibias_pump" in "\n".join(ring.core_lines(supply="vdd", enable="bias_en"))


def test_core_lines_with_a_short_band_bus_fail():
    with pytest.raises(ring.RingError):
        ring.core_lines(bands=["b4", "b3"])


def test_deck_overrides_supply_and_temperature():
    text = ring.deck("header.spice", "cells.spice", [(3, 0.5)], supply=1.71, temperature=-40)
    assert "vcore vdd_core 0 1.7100" in text and "{vdd}" not in text
    control = text.split(".control")[1]
    assert "option temp=-40" in control and control.index("option temp=-40") < control.index("tran")
    assert "v(thermo)" in control
    plain = ring.deck("header.spice", "cells.spice", [(3, 0.5)])
    assert "vcore vdd_core 0 {vdd}" in plain and "option temp" not in plain


def test_run_plan_covers_the_fastest_and_slowest_band():
    step, stop = ring.run_plan(0)
    assert step <= 1 / (50 * 2.2e9) and stop >= 12 / 2.2e9
    step, stop = ring.run_plan(31)
    assert step <= 1 / (50 * 2.2e9 / 2.1) and stop * 0.8e9 / 2.6 >= 12


# THERMOMETER
@pytest.mark.parametrize("volts, celsius", [(1.0, 27.0), (0.33, -40.0), (1.78, 105.0)])
def test_thermometer_known_answers(volts, celsius):
    assert ring.thermometer_celsius(np.full(5, volts)) == pytest.approx(celsius)


@pytest.mark.parametrize("volts", [0.0, -0.2, np.nan])
def test_thermometer_garbled_fails(volts):
    with pytest.raises(ring.RingError):
        ring.thermometer_celsius(np.full(3, volts))


# ONE WAVEFORM
def waveform(hertz, step, length=30e-9):
    time = np.arange(0, length, step)
    osc = 0.9 + 0.9 * np.sin(2 * np.pi * hertz * time)
    return time, osc, np.full_like(time, -2e-3), np.full_like(time, 1.8)


def test_point_frequency_and_power():
    hertz, power = ring.measure_point(*waveform(1.0e9, 10e-12), band=0, vtune=0.85)
    assert hertz == pytest.approx(1.0e9, rel=1e-4)
    assert power == pytest.approx(3.6e-3)


def test_point_read_after_a_start_time():
    time, osc, current, supply = waveform(1.0e9, 10e-12, length=60e-9)
    late = time >= 20e-9
    osc[late] = 0.9 + 0.9 * np.sin(2 * np.pi * (1.0e9 * 20e-9 + 1.01e9 * (time[late] - 20e-9)))
    hertz, _ = ring.measure_point(time, osc, current, supply, band=0, vtune=0.85, start=20e-9)
    assert hertz == pytest.approx(1.01e9, rel=1e-4)
    assert ring.run_plan(0, (0.4e-6, 0.3e-6))[1] == pytest.approx(0.7e-6)


def test_point_with_too_coarse_a_step_fails():
    with pytest.raises(ring.RingError, match="step"):
        ring.measure_point(*waveform(1.0e9, 25e-12), band=0, vtune=0.85)


def test_point_that_does_not_oscillate_fails():
    time, osc, current, supply = waveform(1.0e9, 10e-12)
    with pytest.raises(ring.RingError, match="not oscillating"):
        ring.measure_point(time, np.full_like(time, 0.9), current, supply, band=3, vtune=0.45)
    with pytest.raises(ring.RingError, match="too few"):
        ring.measure_point(*waveform(0.1e9, 10e-12), band=3, vtune=0.45)
