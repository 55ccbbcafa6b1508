import math

import numpy as np
import pytest

from omel import divider, flow

F_CLK = 1.0e9
SUPPLY = 1.8
FB_DELAY = 0.2e-9
RAMP = 40e-12


def ramp_wave(time, changes, start):
    """A waveform of 0 and SUPPLY levels that moves to each new level at its time, with a short ramp."""
    wave = np.full(time.shape, start * SUPPLY)
    level = start
    for at, new in changes:
        if new != level:
            step = np.clip((time - at) / RAMP + 0.5, 0, 1)
            wave += (new - level) * SUPPLY * step
            level = new
    return wave


def waveforms(lengths, table=divider.TABLE, control=2.0e-9, control_delays=None, late=None):
    """Clock, fb_clk, marker and lines of an ideal divider whose divisions last the given cycle counts."""
    starts = 3 + np.concatenate([[0], np.cumsum(lengths)])
    edges = starts / F_CLK + FB_DELAY
    for index, delay in (late or {}).items():
        edges[index] += delay
    stop = edges[-1] + 3 / F_CLK
    time = np.arange(0, stop, 1 / (F_CLK * 60))
    clock = SUPPLY / 2 * (1 + np.sin(2 * np.pi * F_CLK * time))
    fb = ramp_wave(time, [change for edge in edges for change in ((edge, 1), (edge + 1 / F_CLK, 0))], 0)
    delays = control_delays if control_delays is not None else [control] * len(edges)
    marker = ramp_wave(time, [(edge + delay, index % 2 == 0) for index, (edge, delay) in enumerate(zip(edges, delays))], 0)
    words = [divider.lines(divider.IDLE_RATIO)] + [divider.lines(table[index]) if index < len(table)
                                                   else divider.lines(divider.IDLE_RATIO) for index in range(len(edges))]
    levels = {}
    for line in divider.LINES:
        levels[line] = ramp_wave(time, [(edge + delay, words[index + 1][line])
                                        for index, (edge, delay) in enumerate(zip(edges, delays))], words[0][line])
    current = np.full(time.shape, -100e-6)
    return time, fb, marker, clock, current, levels


def measure(lengths, **options):
    time, fb, marker, clock, current, levels = waveforms(lengths, **options)
    return divider.measure(time, fb, marker, clock, current, levels, SUPPLY, F_CLK)


# CONTROL WORDS
def test_every_ratio_round_trips():
    for ratio in range(4, 32):
        assert divider.ratio_of(divider.lines(ratio)) == ratio


def test_known_words():
    assert divider.lines(10) == {"div_p0": 0, "div_p1": 1, "div_p2": 0, "div_p3": 1, "div_ext1": 0, "div_ext0": 1}
    assert divider.lines(5)["div_ext0"] == 0 and divider.lines(5)["div_p2"] == 1
    assert divider.lines(17)["div_ext1"] == 1 and divider.lines(17)["div_p0"] == 1


@pytest.mark.parametrize("ratio", [3, 32, 7.5])
def test_ratio_outside_range_fails(ratio):
    with pytest.raises(divider.DividerError):
        divider.lines(ratio)


def test_garbled_word_fails():
    word = divider.lines(9)
    word["div_ext0"] = 0
    with pytest.raises(divider.DividerError):
        divider.ratio_of(word)


def test_table_walks_every_pair():
    walk = divider.TABLE[divider.WARM - 1:divider.WALK_END]
    pairs = set(zip(walk[:-1], walk[1:]))
    assert all((a, b) in pairs for a in range(7, 14) for b in range(7, 14))
    assert sorted(set(divider.TABLE[divider.WALK_END:])) == list(range(4, 32))


# CONTROL TIME
def test_control_time_three_cycles_at_lock_speed():
    assert divider.control_time(1150e6, "ss") == pytest.approx(2.6087e-9, rel=1e-4)


def test_control_time_logic_path_where_later():
    for process in ("ss", "tt", "ff"):
        path = flow.control_delays(process).divider
        assert divider.control_time(2 * divider.CONTROL_CYCLES / path, process) == pytest.approx(path)
        assert divider.control_time(divider.CONTROL_CYCLES / (2 * path), process) == pytest.approx(2 * path)


def test_control_time_unknown_process_fails():
    with pytest.raises(divider.DividerError):
        divider.control_time(1e9, "nokit")
    with pytest.raises(divider.DividerError):
        divider.control_time(0, "tt")


# FASTEST RING POINT
def test_fastest_in_both_orders():
    assert divider.fastest({(0, 0.85): 1.4e9, (0, 1.25): 1.5e9}) == ((0, 1.25), 1.5e9)
    assert divider.fastest({(0, 1.25): 1.5e9, (0, 0.85): 1.4e9}) == ((0, 1.25), 1.5e9)


@pytest.mark.parametrize("found", [{}, {(0, 1.25): math.nan}, {(0, 1.25): -1.0}])
def test_fastest_garbled_fails(found):
    with pytest.raises(divider.DividerError):
        divider.fastest(found)


# DIVISION COUNT
def test_right_divider_counts_no_error():
    result = measure(divider.TABLE)
    assert result.divisions == len(divider.TABLE) - divider.WARM
    assert result.errors == 0 and result.runts == 0
    assert result.control_delay_min == pytest.approx(2.0e-9, abs=5e-12)
    assert result.fb_delay == pytest.approx(FB_DELAY, abs=5e-12)
    assert result.power == pytest.approx(100e-6 * SUPPLY, rel=1e-3)


def test_one_long_division_is_one_miss():
    lengths = list(divider.TABLE)
    lengths[19] += 1  # division 20
    result = measure(lengths)
    assert result.errors == 1 and result.transition_errors == 1
    assert result.misses == [(20, divider.TABLE[19] + 1, divider.TABLE[19])]


def test_swapped_divisions_are_two_misses():
    lengths = list(divider.TABLE)
    lengths[100], lengths[110] = lengths[110], lengths[100]
    result = measure(lengths)
    assert result.errors == 2 and result.fixed_errors == 2


def test_late_word_follows_previous_division():
    # A divider that reads each word one division late.
    lengths = [divider.IDLE_RATIO] + list(divider.TABLE[:-1])
    result = measure(lengths)
    changes = sum(1 for k in range(divider.WARM, len(divider.TABLE)) if divider.TABLE[k] != divider.TABLE[k - 1])
    assert result.errors == changes


@pytest.mark.parametrize("where", [10, 120])
def test_control_delay_extremes_in_both_orders(where):
    delays = [2.0e-9] * (len(divider.TABLE) + 1)
    delays[where] = 2.5e-9
    delays[130 - where] = 1.5e-9
    result = measure(divider.TABLE, control_delays=delays)
    assert result.control_delay_max == pytest.approx(2.5e-9, abs=5e-12)
    assert result.control_delay_min == pytest.approx(1.5e-9, abs=5e-12)


@pytest.mark.parametrize("early, later", [(10, 40), (40, 10)])
def test_fb_delay_extremes_in_both_orders(early, later):
    result = measure(divider.TABLE, late={early: 30e-12, later: -20e-12})
    assert result.fb_delay == pytest.approx(FB_DELAY + 30e-12, abs=3e-12)
    assert result.fb_delay_spread == pytest.approx(50e-12, abs=3e-12)


def test_too_few_edges_fails():
    time, fb, marker, clock, current, levels = waveforms(divider.TABLE)
    cut = time < time[-1] / 2
    with pytest.raises(divider.DividerError):
        divider.measure(time[cut], fb[cut], marker[cut], clock[cut], current[cut],
                        {line: wave[cut] for line, wave in levels.items()}, SUPPLY, F_CLK)


def test_missing_value_fails():
    time, fb, marker, clock, current, levels = waveforms(divider.TABLE)
    fb[500] = np.nan
    with pytest.raises(divider.DividerError):
        divider.measure(time, fb, marker, clock, current, levels, SUPPLY, F_CLK)


def test_wrong_lines_fail():
    time, fb, marker, clock, current, levels = waveforms(divider.TABLE)
    levels["div_p0"] = np.zeros_like(time)
    with pytest.raises(divider.DividerError):
        divider.measure(time, fb, marker, clock, current, levels, SUPPLY, F_CLK)


def test_short_array_fails():
    time, fb, marker, clock, current, levels = waveforms(divider.TABLE)
    with pytest.raises(divider.DividerError):
        divider.measure(time, fb[:-1], marker, clock, current, levels, SUPPLY, F_CLK)


def test_runt_is_counted():
    time, fb, marker, clock, current, levels = waveforms(divider.TABLE)
    quiet = divider.edges.crossings(time, fb, SUPPLY / 2)[50] + 2.5 / F_CLK
    bump = np.clip(1 - np.abs(time - quiet) / 0.2e-9, 0, 1) * 0.4 * SUPPLY
    result = divider.measure(time, fb + bump, marker, clock, current, levels, SUPPLY, F_CLK)
    assert result.runts == 1


def test_deck_sets_the_control_time():
    text = divider.deck("header.spice", "cells.spice", 1.9e9, 1.5e-9)
    assert "clk_delay=1.44e-09" in text
    assert text.count("d_lut") == len(divider.LINES)
    with pytest.raises(divider.DividerError):
        divider.deck("header.spice", "cells.spice", 1.9e9, 2.5e-9)
