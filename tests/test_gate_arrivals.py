import numpy as np
import pytest

from omel import gate_arrivals as arrivals, loop, sequence

VDD = 1.8
LEVEL = VDD / 2
F_OSC = 1e9
PERIOD = 2 / F_OSC  # output period
STEP = 5e-12
TIME = np.arange(0, 260e-9, STEP)
RAMP = 50e-12


def clock(time, delay):
    phase = (time - delay) % PERIOD
    return VDD * (np.clip(phase / RAMP, 0, 1) - np.clip((phase - PERIOD / 2) / RAMP, 0, 1))


def control(corners, time=TIME):
    """A control through the (time, volts) corners, flat outside them."""
    moments, levels = zip(*corners)
    return np.interp(time, moments, levels)


def toggles(start, *moments):
    """Corners of a control that starts at start (0 or 1) and toggles at each moment with 100 ps edges."""
    corners, level = [(0.0, start * VDD)], start
    for moment in moments:
        corners += [(moment, level * VDD), (moment + 100e-12, (1 - level) * VDD)]
        level = 1 - level
    return corners


def gated(order=arrivals.OUTPUTS, close_shift=0.0):
    """Outputs that open at 12 ns, stop after their pulse that ends before 64 ns, and open again at 184 ns."""
    waves = {}
    for index, name in enumerate(order):
        delay = (index + 1) * PERIOD / 4
        running = ((TIME >= 12e-9 + delay) & (TIME < 64e-9 + delay + close_shift)) | (TIME >= 184e-9 + delay)
        waves[name] = np.where(running, clock(TIME, delay), 0.0)
    return waves


def case_waves(**outputs):
    waves = gated(**outputs)
    waves["gate_en"] = control(toggles(0, 8e-9, 60e-9, 180e-9))
    waves["preset"] = control(toggles(1, 5e-9, 60e-9, 170e-9))
    waves["quad_set"] = control(toggles(1, 5.5e-9, 100e-9, 170.5e-9))
    return waves


# CASES
def test_cases_cover_every_offset_phase_and_frequency():
    found = arrivals.cases(40e-9)
    names = [case.name for case in found]
    assert len(names) == len(set(names)) == 4 * arrivals.CLOSE_PHASES * 2 + 4
    assert "f850_m2000ps_k0" in names and "f1150_p100ps_k2" in names and "f850_p0ps_k1" in names
    with pytest.raises(arrivals.ArrivalError):
        arrivals.cases(float("nan"))


def test_an_arrival_holds_preset_past_the_set():
    case = arrivals.arrival(850e6, 2e-9, 1, 100e-9)
    (_, _), (release, _), _, (raised, _), _, (released, _), _ = case.preset
    (_, _), (opened, _), _, (closed, _), _, (reopened, _), _ = case.gate_en
    period = 2 / 850e6
    assert release == pytest.approx(arrivals.RELEASE)
    assert closed - opened == pytest.approx((arrivals.RUN_PERIODS + 1 / arrivals.CLOSE_PHASES) * period)
    assert raised - closed == pytest.approx(2e-9)
    assert released - raised == pytest.approx(100e-9)
    assert reopened - released == pytest.approx(arrivals.REOPEN_AFTER)
    assert case.stop - reopened == pytest.approx(arrivals.RUN_PERIODS * period)
    early = arrivals.arrival(850e6, -2e-9, 1, 100e-9)
    assert early.preset[3][0] == pytest.approx(closed)
    assert early.gate_en[3][0] == pytest.approx(closed + 2e-9)


def test_the_deck_wires_the_divider_set_from_the_gate(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} {ports}\n.ends {cell}\n" for cell, ports in (
        ("vco_buf", "vdd vss osc clk clkb clk_div"), ("tspc23", "vdd vss ck p mod_in ext ck_out mod_out"),
        ("clock_gate", "vdd vss i q ib qb gate_en preset gi gq gib gqb set"), ("out_buffer", "vdd vss in out"))))
    text = arrivals.deck("header.spice", netlist, arrivals.arrival(850e6, 0.0, 0, 100e-9))
    assert "xquad vdd 0 clk clkb quad_set i q ib qb div2_quad" in text
    assert "xgate vdd 0 i q ib qb gate_en preset gi gq gib gqb quad_set clock_gate" in text
    assert "v(xgate.delay)=0" in text and "cload_clk_270 clk_270 0 100f" in text
    assert "bosc osc_source 0 v = {vdd} * max(0, min(1, min((time * 8.5e+08 - floor(time * 8.5e+08)) / 0.2," in text
    case = arrivals.stopped(1150e6, 100e-9)
    assert f"* (time < {case.clock_stop:.6g} ? 1 : 0)" in arrivals.deck("header.spice", netlist, case)
    assert case.clock_stop * 1150e6 == pytest.approx(round(case.clock_stop * 1150e6))
    late = arrivals.arrival(850e6, 0.0, 0, 100e-9)
    late.stop = 50e-9
    with pytest.raises(arrivals.ArrivalError):
        arrivals.deck("header.spice", netlist, late)


# SET
def test_set_timing_of_known_edges():
    preset = control(toggles(0, 60e-9, 170e-9))
    held = control(toggles(0, 100e-9, 170.5e-9))
    timing = arrivals.set_timing(TIME, preset, held, LEVEL)
    assert timing["set"] == pytest.approx(40e-9, abs=STEP)
    assert timing["release"] == pytest.approx(0.5e-9, abs=STEP)
    assert timing["held"] == pytest.approx(70e-9, abs=STEP)


def test_a_set_that_never_rises_is_nan_and_no_preset_raises():
    timing = arrivals.set_timing(TIME, control(toggles(0, 60e-9)), np.zeros(TIME.shape), LEVEL)
    assert np.isnan(timing["set"]) and np.isnan(timing["held"])
    with pytest.raises(arrivals.ArrivalError):
        arrivals.set_timing(TIME, np.zeros(TIME.shape), np.zeros(TIME.shape), LEVEL)


# CLOSE AND REOPENING
def test_closing_finds_each_last_falling_edge():
    found = sequence.output_stops(TIME, gated(), LEVEL, PERIOD, 60e-9, 180e-9)
    for index, name in enumerate(arrivals.OUTPUTS):
        fall, count = found[name]
        assert fall == pytest.approx(63e-9 + (index + 1) * PERIOD / 4 + RAMP / 2, abs=STEP)
        assert count == 0


def test_an_output_that_runs_through_the_hold_has_no_last_edge():
    waves = gated()
    waves["clk_90"] = clock(TIME, PERIOD / 2)
    found = sequence.output_stops(TIME, waves, LEVEL, PERIOD, 60e-9, 180e-9)
    assert np.isnan(found["clk_90"][0])
    # rises at 69.025 to 179.025 ns and falls at 68.025 to 178.025 ns, from the close's 8 ns allowance on
    assert found["clk_90"][1] == 2 * 56
    with pytest.raises(loop.BenchError):
        sequence.output_stops(TIME, waves, LEVEL, PERIOD, 180e-9, 60e-9)


def test_order_of_the_outputs():
    moments = np.array([1, 1.5, 2, 2.5]) * 1e-9
    assert sequence.in_order(moments, PERIOD)
    assert not sequence.in_order(moments[[0, 2, 1, 3]], PERIOD)
    assert not sequence.in_order(np.array([1, 2.1, 3.2, 4.3]) * 1e-9, PERIOD)
    assert not sequence.in_order(np.array([1, 1.5, np.nan, 2.5]) * 1e-9, PERIOD)
    with pytest.raises(loop.BenchError):
        sequence.in_order(moments[:3], PERIOD)


# WHOLE CASE
def test_a_clean_case():
    figures, misses = arrivals.arrival_figures(TIME, case_waves(), VDD, F_OSC)
    assert misses == []
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.3)
    # clk_270's last fall at 65.025 ns, from gate_en's crossing at 60.05 ns
    assert figures["close_ns"] == pytest.approx(4.975, abs=0.01)
    assert figures["close_periods"] == pytest.approx(4.975 / 2, abs=0.01)
    assert figures["hold_edges"] == 0 and figures["close_order"] == 1 and figures["reopen_order"] == 1
    assert figures["set_delay_ns"] == pytest.approx(40, abs=0.01)
    assert figures["set_held_ns"] == pytest.approx(70, abs=0.01)
    assert figures["hold_end_v"] < 0.01


def test_the_share_is_of_the_output_period():
    figures, _ = arrivals.arrival_figures(TIME, case_waves(), VDD, F_OSC / 2)
    assert figures["min_pulse_pct"] == pytest.approx(25, abs=0.2)


def test_outputs_that_stop_out_of_order():
    order = ("clk_0", "clk_180", "clk_90", "clk_270")
    waves = case_waves(order=order)
    figures, misses = arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    assert figures["close_order"] == 0 and figures["reopen_order"] == 0
    assert any("out of order" in miss for miss in misses)


def test_a_runt_in_the_hold():
    waves = case_waves()
    runt = (TIME > 120e-9) & (TIME < 120.3e-9)
    waves["clk_0"] = np.where(runt, VDD, waves["clk_0"])
    figures, misses = arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    assert figures["hold_edges"] == 2
    assert figures["min_pulse_pct"] == pytest.approx(15, abs=0.3)
    assert len(misses) == 2


@pytest.mark.parametrize("name", [arrivals.OUTPUTS[0], arrivals.OUTPUTS[-1]])
def test_the_shortest_pulse_is_found_on_any_output(name):
    waves = gated()
    index = arrivals.OUTPUTS.index(name)
    rise = 30e-9 + (index + 1) * PERIOD / 4
    waves[name] = np.where((TIME > rise + 0.6e-9) & (TIME < rise + PERIOD / 2 + RAMP), 0.0, waves[name])
    pulse, output = arrivals.shortest_pulse(TIME, waves, LEVEL, PERIOD, 8e-9, TIME[-1])
    assert output == name
    assert pulse == pytest.approx((0.6e-9 - RAMP / 2) / PERIOD * 100, abs=0.3)


def test_a_late_close_and_a_short_set_are_missed():
    waves = case_waves(close_shift=6e-9)
    waves["quad_set"] = control(toggles(1, 5.5e-9, 70e-9, 170.5e-9))
    figures, misses = arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    assert figures["close_periods"] == pytest.approx(10.975 / 2, abs=0.01)
    assert figures["set_delay_ns"] == pytest.approx(10, abs=0.01)
    assert any("stopped 5.49 periods" in miss for miss in misses)
    assert any("set rose 10.00 ns" in miss for miss in misses)


def test_missing_or_garbled_waves_raise():
    waves = case_waves()
    del waves["clk_270"]
    with pytest.raises(arrivals.ArrivalError):
        arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    waves = case_waves()
    waves["preset"] = waves["preset"][:-1]
    with pytest.raises(arrivals.ArrivalError):
        arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    waves = case_waves()
    waves["clk_0"][100] = np.nan
    with pytest.raises(arrivals.ArrivalError):
        arrivals.arrival_figures(TIME, waves, VDD, F_OSC)
    with pytest.raises(arrivals.ArrivalError):
        arrivals.arrival_figures(TIME[::-1], case_waves(), VDD, F_OSC)


# HELD CASES
def held_waves(stuck_high=1.0):
    """Outputs clk_0 and clk_180 high until 60 ns, set rising at 50 ns, and the divider set after it, with ib
    swinging to half the supply as the set master does."""
    waves = {name: np.zeros(TIME.shape) for name in arrivals.OUTPUTS}
    for name in ("clk_0", "clk_180"):
        waves[name] = np.where(TIME < 60e-9, stuck_high * VDD, 0.0)
    waves["preset"] = control(toggles(0, 10e-9))
    waves["quad_set"] = control(toggles(0, 50e-9))
    after = TIME > 55e-9
    waves["i"] = np.full(TIME.shape, VDD)
    waves["ib"] = np.where(after, clock(TIME, 0) / 2, VDD)
    waves["q"] = np.where(after, VDD, 0.0)
    waves["qb"] = np.zeros(TIME.shape)
    return waves


def test_a_divider_set_from_i_equal_to_ib():
    figures, misses = arrivals.held_figures(TIME, held_waves(), VDD, F_OSC, stuck=True)
    assert misses == []
    assert figures["set_delay_ns"] == pytest.approx(40, abs=0.01)
    assert figures["rises_after_set"] == 0 and figures["end_v"] == 0.0
    assert figures["i_ib_apart_v"] < 0.01 and figures["shown"] == 1


def test_an_output_that_rises_after_the_set_is_missed():
    waves = held_waves()
    waves["clk_90"] = np.where((TIME > 70e-9) & (TIME < 71e-9), VDD, 0.0)
    figures, misses = arrivals.held_figures(TIME, waves, VDD, F_OSC, stuck=True)
    assert figures["rises_after_set"] == 1
    assert any("rising edges after set" in miss for miss in misses)
    waves["q"] = np.zeros(TIME.shape)
    _, misses = arrivals.held_figures(TIME, waves, VDD, F_OSC, stuck=True)
    assert "the divider was not set" in misses


def test_a_divider_that_left_i_equal_to_ib_before_the_set_is_missed():
    waves = held_waves()
    waves["ib"] = np.where(TIME > 30e-9, 0.0, VDD)
    figures, misses = arrivals.held_figures(TIME, waves, VDD, F_OSC, stuck=True)
    assert figures["i_ib_apart_v"] == pytest.approx(VDD)
    assert figures["shown"] == 0 and misses == []


# WORST
def test_worst_in_both_orders():
    assert arrivals.worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert arrivals.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert arrivals.worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert arrivals.worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    case, value = arrivals.worst({"a": 1.0, "b": float("nan")}, largest=False)
    assert case == "b" and np.isnan(value)
    with pytest.raises(arrivals.ArrivalError):
        arrivals.worst({})
