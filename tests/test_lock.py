import numpy as np
import pytest

from omel import edges, lock

PERIOD = 10e-9


def clock_edges(count, period=PERIOD, start=5e-9):
    return start + period * np.arange(count)


def test_lagging_feedback_gives_positive_error():
    reference = clock_edges(50)
    _, error = lock.phase_errors(reference, reference + 1.5e-9, PERIOD)
    assert np.allclose(error, 1.5e-9)


def test_swapped_edges_flip_the_sign():
    reference = clock_edges(50)
    _, error = lock.phase_errors(reference + 1.5e-9, reference, PERIOD)
    assert np.allclose(error, -1.5e-9)


def test_each_cycle_keeps_its_own_error():
    reference = clock_edges(200)
    wanted = 1e-9 * np.sin(np.arange(200) / 7.0)
    _, error = lock.phase_errors(reference, reference + wanted, PERIOD)
    assert np.allclose(error, wanted, atol=1e-15)


def test_edges_without_a_partner_are_dropped():
    reference = clock_edges(50)
    feedback = reference[5:] + 2e-9
    times, error = lock.phase_errors(reference, feedback, PERIOD)
    assert error.size == 45 and times[0] == pytest.approx(reference[5])


def test_pairing_refuses_bad_input():
    with pytest.raises(ValueError):
        lock.phase_errors([1e-9], [1e-9, 2e-9], PERIOD)
    with pytest.raises(ValueError):
        lock.phase_errors(clock_edges(10)[::-1], clock_edges(10), PERIOD)
    with pytest.raises(ValueError):
        lock.phase_errors(clock_edges(10), clock_edges(10), 0)


def test_window_means_take_the_last_hundred_cycles():
    errors = np.concatenate([np.full(40, 9.0), np.repeat([1.0, 2.0, 3.0, 4.0], 25)])
    assert np.allclose(lock.window_means(errors), [1, 2, 3, 4])


def test_lock_error_is_the_largest_departure_in_either_order():
    rising = np.repeat([0.0, 0.0, 0.0, 4.0], 25)
    falling = rising[::-1].copy()
    assert lock.lock_error(rising) == pytest.approx(3.0)
    assert lock.lock_error(falling) == pytest.approx(3.0)
    assert lock.lock_error(np.repeat([1.0, -1.0, 1.0, -1.0], 25)) == pytest.approx(1.0)


def test_lock_error_refuses_a_short_or_broken_run():
    with pytest.raises(ValueError):
        lock.lock_error(np.zeros(99))
    broken = np.zeros(100)
    broken[50] = np.nan
    with pytest.raises(ValueError):
        lock.lock_error(broken)


def test_power_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = -10e-3 * (1 + 0.5 * np.sin(2 * np.pi * 10e6 * time))
    assert lock.mean_power(time, current, 1.8, 0, 1e-6) == pytest.approx(18e-3, rel=1e-3)
    assert lock.mean_power(time, current, 1.8, 0.5e-6, 0.6e-6) == pytest.approx(18e-3, rel=1e-3)


def test_power_weights_uneven_steps_by_time():
    time = np.array([0, 1e-9, 2e-9, 10e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3])
    assert lock.mean_power(time, current, 1.0, 0, 10e-9) == pytest.approx(2.7e-3)


def test_power_refuses_a_window_outside_the_run_or_no_draw():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        lock.mean_power(time, -np.ones(11), 1.8, 0.5e-6, 2e-6)
    with pytest.raises(ValueError):
        lock.mean_power(time, np.ones(11), 1.8, 0, 1e-6)


def test_settling_time_of_a_decay():
    times = np.arange(100) * PERIOD
    errors = 2e-9 * np.exp(-times / 100e-9)
    settled = lock.settling(times, errors, 0.0, 0.1e-9)
    assert settled == pytest.approx(300e-9, abs=PERIOD)
    assert lock.settling(times, errors, 0.0, 1e-15) is None


def test_crossings_of_a_ramp_are_interpolated():
    time = np.linspace(0, 4e-9, 401)
    value = 0.9 - 0.9 * np.cos(2 * np.pi * 0.5e9 * time)
    rising = edges.crossings(time, value, 0.9)
    falling = edges.crossings(time, value, 0.9, rising=False)
    assert np.allclose(rising, [0.5e-9, 2.5e-9], atol=1e-13)
    assert np.allclose(falling, [1.5e-9, 3.5e-9], atol=1e-13)
    assert edges.frequency(*_square(1.03e9)) == pytest.approx(1.03e9, rel=1e-4)


def test_crossings_refuse_garbled_input():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0], 0.5)
    with pytest.raises(ValueError):
        edges.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(ValueError):
        edges.frequency([0, 1e-9], [0, 1], 0.5)


def _square(frequency):
    time = np.linspace(0, 40 / frequency, 40 * 100 + 1)
    return time, np.where(np.sin(2 * np.pi * frequency * time + 0.1) > 0, 1.8, 0.0), 0.9


def test_moving_mean_removes_a_repeating_swing():
    swing = np.tile([0.5, 0.0, -0.5, 0.0], 10)
    assert np.allclose(lock.moving_mean(swing + 2.0, 4), 2.0)
    assert np.allclose(lock.moving_mean([1.0, 2.0, 3.0, 4.0], 2), [1.5, 2.5, 3.5])


def test_moving_mean_refuses_a_short_input():
    with pytest.raises(ValueError):
        lock.moving_mean([1.0, 2.0], 3)


def test_division_lengths_count_each_division():
    oscillator = 1e-9 * np.arange(1, 200)
    ends = np.cumsum([10, 11, 9, 10, 12, 7, 13])
    feedback = 1e-9 * ends + 0.35e-9  # each feedback edge follows the edge that ends its division
    lengths = lock.division_lengths(oscillator, feedback)
    assert list(lengths) == [11, 9, 10, 12, 7, 13]


def test_division_lengths_mark_uncovered_divisions_and_refuse_garbled_edges():
    oscillator = 1e-9 * np.arange(20, 200)
    feedback = 1e-9 * np.array([5, 15, 25, 35]) + 0.35e-9
    assert list(lock.division_lengths(oscillator, feedback)) == [-1, -1, 10]
    with pytest.raises(ValueError):
        lock.division_lengths(oscillator[::-1], feedback)
    with pytest.raises(ValueError):
        lock.division_lengths(oscillator, feedback[:1])


def test_alignment_finds_the_offset_and_counts_misses():
    ratios = np.array([10, 11, 9, 10, 12, 7, 13, 10, 9, 11])
    assert lock.align(ratios[2:8], ratios) == (2, 0, 6)
    assert lock.align(np.concatenate(([-1], ratios[:5])), ratios) == (-1, 0, 5)
    damaged = ratios[1:7].copy()
    damaged[3] = 8
    assert lock.align(damaged, ratios)[:2] == (1, 1)


def test_alignment_skips_the_start_and_refuses_nothing_to_align():
    ratios = np.array([10, 11, 9, 10, 12, 7, 13, 10])
    lengths = ratios.copy()
    lengths[0] = 4  # the first division after a start from set levels
    assert lock.align(lengths, ratios, first=1) == (0, 0, 7)
    with pytest.raises(ValueError):
        lock.align(np.full(5, -1), ratios)


def test_correction_slope_of_a_known_pump():
    errors = 1.5e-9 + 1e-9 * np.sin(np.arange(10))
    charges = 50e-6 * errors - 7.5e-6 * 10e-9
    assert lock.correction_slope(errors, charges) == pytest.approx(50e-6, rel=1e-6)
    assert lock.correction_slope(errors, -charges) == pytest.approx(-50e-6, rel=1e-6)


def test_correction_slope_refuses_too_little():
    with pytest.raises(ValueError):
        lock.correction_slope([1e-9, 2e-9], [1e-15, 2e-15])
    with pytest.raises(ValueError):
        lock.correction_slope(np.full(5, 1e-9), np.arange(5.0))
