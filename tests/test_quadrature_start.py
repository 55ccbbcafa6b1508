import numpy as np
import pytest

from omel import quadrature_start as start

F_OSC = 1.0e9
SUPPLY = 1.8
PERIOD = 2 / F_OSC  # output period


def phases(stop, resolve, order=start.PHASES, quarter=PERIOD / 4):
    """i, q, ib and qb as sines that start toggling at resolve, idle before, in the given order."""
    time = np.arange(0, stop, PERIOD / 200)
    waves = {}
    for index, phase in enumerate(order):
        running = np.sin(2 * np.pi * (time - resolve - index * quarter) / PERIOD)
        waves[phase] = np.where(time >= resolve, SUPPLY / 2 * (1 + 0.9 * running), 0.9 * SUPPLY)
    return time, waves


def test_known_start():
    time, waves = phases(60e-9, 10e-9)
    assert start.order_time(time, waves, SUPPLY, F_OSC) == pytest.approx(10e-9, abs=PERIOD / 4 + 1e-12)


def test_start_from_the_first_edge():
    time, waves = phases(40e-9, 0)
    assert start.order_time(time, waves, SUPPLY, F_OSC) < PERIOD


def test_swapped_phases_never_in_order():
    time, waves = phases(60e-9, 0, order=("i", "ib", "q", "qb"))
    with pytest.raises(start.StartError):
        start.order_time(time, waves, SUPPLY, F_OSC)


def test_half_speed_output_is_not_in_order():
    time = np.arange(0, 80e-9, PERIOD / 200)
    waves = {phase: SUPPLY / 2 * (1 + np.sin(2 * np.pi * (time - index * PERIOD / 2) / (2 * PERIOD)))
             for index, phase in enumerate(start.PHASES)}
    with pytest.raises(start.StartError):
        start.order_time(time, waves, SUPPLY, F_OSC)


def test_late_disorder_sets_the_time():
    time, waves = phases(80e-9, 0)
    # qb sticks for one period at 40 ns, then runs again
    stuck = (time > 40e-9) & (time < 40e-9 + PERIOD)
    waves["qb"] = np.where(stuck, 0.0, waves["qb"])
    at = start.order_time(time, waves, SUPPLY, F_OSC)
    assert 40e-9 < at < 40e-9 + 2 * PERIOD


def test_too_short_an_order_fails():
    time, waves = phases(60e-9, 50e-9)
    with pytest.raises(start.StartError):
        start.order_time(time, waves, SUPPLY, F_OSC)


def test_stuck_divider_fails():
    time = np.arange(0, 40e-9, PERIOD / 200)
    waves = {phase: np.full(time.shape, SUPPLY if phase in ("i", "ib") else 0.0) for phase in start.PHASES}
    with pytest.raises(start.NotInOrder):
        start.order_time(time, waves, SUPPLY, F_OSC)


def test_missing_or_garbled_phase_fails():
    time, waves = phases(40e-9, 0)
    del waves["q"]
    with pytest.raises(start.StartError):
        start.order_time(time, waves, SUPPLY, F_OSC)
    time, waves = phases(40e-9, 0)
    waves["ib"][100] = np.nan
    with pytest.raises(start.StartError) as raised:
        start.order_time(time, waves, SUPPLY, F_OSC)
    assert not isinstance(raised.value, start.NotInOrder)


def test_worst_in_both_orders():
    assert start.worst({"a": 3e-9, "b": 7e-9}) == ("b", 7e-9)
    assert start.worst({"b": 7e-9, "a": 3e-9}) == ("b", 7e-9)


@pytest.mark.parametrize("times", [{}, {"a": np.nan}, {"a": -1e-9}])
def test_worst_garbled_fails(times):
    with pytest.raises(start.StartError):
        start.worst(times)


def test_deck_sets_the_start_levels():
    text = start.deck("header.spice", "cells.spice", 850e6, 1, 40e-9, "run")
    assert "v(i)={vdd} v(ib)={vdd} v(q)=0 v(qb)=0" in text
    text = start.deck("header.spice", "cells.spice", 850e6, 0, 40e-9, "run")
    assert "v(i)=0 v(ib)=0 v(q)={vdd} v(qb)={vdd}" in text
    with pytest.raises(start.StartError):
        start.deck("header.spice", "cells.spice", 850e6, 2, 40e-9, "run")


def test_mean_levels_of_a_stuck_divider():
    time = np.arange(0, 40e-9, PERIOD / 200)
    waves = {phase: np.full(time.shape, SUPPLY if phase in ("i", "ib") else 0.0) for phase in start.PHASES}
    waves["q"] = np.where(time > 40e-9 - start.HELD_PERIODS * PERIOD / 2, SUPPLY, 0.0)
    levels = start.mean_levels(time, waves, F_OSC)
    assert levels["i"] == pytest.approx(SUPPLY) and levels["qb"] == 0.0
    assert levels["q"] == pytest.approx(SUPPLY / 2, rel=0.01)


def test_deck_holds_preset_until_the_release():
    text = start.deck("header.spice", "cells.spice", 850e6, 1, 40e-9, "run", release=12e-9)
    assert "xquad vdd 0 clk clkb preset i q ib qb div2_quad" in text
    assert "xgate vdd 0 i q ib qb gate_en 0 gi gq gib gqb gate_set clock_gate" in text
    assert "vpreset preset 0 pwl(0 {vdd} 1.2e-08 {vdd} 1.21e-08 0)" in text
    with pytest.raises(start.StartError):
        start.deck("header.spice", "cells.spice", 850e6, 1, 40e-9, "run", release=50e-9)


def test_break_time_when_both_pairs_part():
    time = np.arange(0, 10e-9, 1e-11)
    waves = {"i": np.full(time.shape, SUPPLY), "ib": np.where(time < 2e-9, SUPPLY, 0.0),
             "q": np.where(time < 3e-9, 0.0, SUPPLY), "qb": np.zeros(time.shape)}
    assert start.break_time(time, waves, SUPPLY) == pytest.approx(3e-9, abs=2e-11)


def test_pairs_that_never_part_fail():
    time = np.arange(0, 10e-9, 1e-11)
    waves = {phase: np.full(time.shape, SUPPLY if phase in ("i", "ib") else 0.0) for phase in start.PHASES}
    with pytest.raises(start.NotInOrder):
        start.break_time(time, waves, SUPPLY)
