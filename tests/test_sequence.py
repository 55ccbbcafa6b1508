import numpy as np
import pytest

from omel import loop, sequence

VDD = 1.8
LEVEL = VDD / 2
PERIOD = 2e-9
STEP = 5e-12


def clock(time, period=PERIOD, duty=0.5, delay=0.0, ramp=50e-12):
    """A clock with linear ramps that rises at delay + k period and stays high for duty of the period."""
    phase = (time - delay) % period
    rising = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - duty * period) / ramp, 0, 1)
    return VDD * (rising - falling)


def outputs(time, duty=0.5):
    return {name: clock(time, duty=duty, delay=(index + 1) * PERIOD / 4) for index, name in enumerate(sequence.OUTPUTS)}


TIME = np.arange(0, 300e-9, STEP)


# PULSES
def test_a_known_duty_gives_its_high_and_low_times():
    figures, worst, holds = sequence.pulse_figures(TIME, outputs(TIME, duty=0.45), LEVEL, PERIOD, 10e-9, 290e-9)
    assert figures["clk_0_min_high_pct"] == pytest.approx(45, abs=0.3)
    assert figures["clk_0_min_low_pct"] == pytest.approx(55, abs=0.3)
    assert figures["min_pulse_pct"] == pytest.approx(45, abs=0.3)
    assert holds == dict.fromkeys(sequence.OUTPUTS, 0)


def test_the_share_is_of_the_period_given_not_of_the_measured_one():
    # The same wave against twice the period reads half the share.
    figures, _, _ = sequence.pulse_figures(TIME, outputs(TIME), LEVEL, 2 * PERIOD, 10e-9, 290e-9)
    assert figures["min_pulse_pct"] == pytest.approx(25, abs=0.2)


def test_high_and_low_are_not_swapped():
    waves = outputs(TIME, duty=0.6)
    figures, _, _ = sequence.pulse_figures(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)
    assert figures["clk_90_min_high_pct"] == pytest.approx(60, abs=0.3)
    assert figures["clk_90_min_low_pct"] == pytest.approx(40, abs=0.3)


@pytest.mark.parametrize("name", [sequence.OUTPUTS[0], sequence.OUTPUTS[-1]])
def test_one_runt_on_any_output_sets_the_figure(name):
    waves = outputs(TIME)
    index = sequence.OUTPUTS.index(name)
    rise = 100e-9 + (index + 1) * PERIOD / 4
    runt = (TIME > rise + 0.3e-9) & (TIME < rise + PERIOD)
    waves[name] = np.where(runt, 0.0, waves[name])
    figures, worst, _ = sequence.pulse_figures(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)
    assert figures["min_pulse_pct"] == pytest.approx((0.3e-9 - 25e-12) / PERIOD * 100, abs=0.2)
    assert worst[1] == name
    assert worst[2] == pytest.approx(rise + 25e-12, abs=5e-12)
    others = [output for output in sequence.OUTPUTS if output != name]
    assert all(figures[f"{output}_min_high_pct"] == pytest.approx(50, abs=0.3) for output in others)


def test_a_gated_hold_is_left_out_and_its_edges_are_in_order():
    waves = outputs(TIME)
    for index, name in enumerate(sequence.OUTPUTS):
        # Each phase stops after its own high time from 100 ns and starts again from 200 ns.
        delay = (index + 1) * PERIOD / 4
        stop = 100e-9 + delay + 0.75 * PERIOD
        start = 200e-9 + delay
        waves[name] = np.where((TIME > stop) & (TIME < start - 25e-12), 0.0, waves[name])
    figures, _, holds = sequence.pulse_figures(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.3)
    assert holds == dict.fromkeys(sequence.OUTPUTS, 1)
    events, errors = sequence.phase_order(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)
    assert errors == 0
    assert [kind for kind, _, _ in events] == ["stop", "start"]
    assert np.diff(events[0][1]) == pytest.approx([PERIOD / 4] * 3, abs=10e-12)


def test_phases_that_stop_out_of_order_are_counted():
    waves = outputs(TIME)
    for index, name in enumerate(sequence.OUTPUTS):
        # clk_0 stops a whole period late, after the others.
        delay = (index + 1) * PERIOD / 4
        stop = 100e-9 + delay + PERIOD / 2 + (PERIOD if index == 0 else 0)
        waves[name] = np.where(TIME > stop, 0.0, waves[name])
    events, errors = sequence.phase_order(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)
    assert errors == 1
    assert events[0][0] == "stop" and not events[0][2]


# MISSING OR GARBLED INPUT
def test_a_flat_output_cannot_be_measured():
    waves = outputs(TIME)
    waves["clk_180"] = np.zeros_like(TIME)
    with pytest.raises(loop.BenchError, match="clk_180"):
        sequence.pulse_figures(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)


def test_a_missing_output_cannot_be_measured():
    waves = outputs(TIME)
    del waves["clk_270"]
    with pytest.raises(loop.BenchError, match="clk_270"):
        sequence.pulse_figures(TIME, waves, LEVEL, PERIOD, 10e-9, 290e-9)


@pytest.mark.parametrize("garble", ["nan", "short", "window"])
def test_garbled_waves_fail(garble):
    waves = outputs(TIME)
    time, start, stop = TIME, 10e-9, 290e-9
    if garble == "nan":
        waves["clk_90"] = waves["clk_90"].copy()
        waves["clk_90"][1000] = np.nan
    elif garble == "short":
        waves["clk_90"] = waves["clk_90"][:-3]
    else:
        start, stop = stop, start
    with pytest.raises(loop.BenchError):
        sequence.pulse_figures(time, waves, LEVEL, PERIOD, start, stop)


def test_too_few_pulses_fail():
    with pytest.raises(loop.BenchError, match="fewer"):
        sequence.pulse_figures(TIME, outputs(TIME), LEVEL, PERIOD, 10e-9, 20e-9)


# RULES AND SCHEDULE
def test_time_on_the_wrong_side_of_the_level():
    wave = np.where((TIME > 100e-9) & (TIME < 130e-9), 0.0, VDD)
    assert sequence.stays(TIME, wave, LEVEL, 0, 290e-9) == pytest.approx(30e-9, abs=2 * STEP)
    assert sequence.stays(TIME, wave, LEVEL, 0, 290e-9, high=False) == pytest.approx(260e-9, abs=2 * STEP)


def test_ratio_steps_and_their_writes():
    assert sequence.stepped(10, 19661, 1.01) == (10, 26411)
    assert sequence.stepped(10, 26411, 0.99) == (10, 19593)
    assert sequence.stepped(8, 32768, 0.99) == (8, 27197)
    # 11.99 x 1.01 leaves the register's range
    with pytest.raises(loop.BenchError):
        sequence.stepped(11, 65000, 1.01)
    assert sequence.commit(1e-6, 10, 10, 26411) == [(1e-6, sequence.N_FRAC, 26411)]
    crossing = sequence.commit(1e-6, 9, 10, 100)
    assert [register for _, register, _ in crossing] == [sequence.N_INT, sequence.N_FRAC]
    assert sequence.writes([(2e-7, 0, 3), (1e-7, 0, 1)]) == {"WRITE0_PS": 100000, "WRITE0": 1,
                                                            "WRITE1_PS": 200000, "WRITE1": 3}
    assert sequence.writes([(1e-7, 2, 26411)])["WRITE0"] == 2 << 16 | 26411
    with pytest.raises(loop.BenchError):
        sequence.writes([(index * 1e-7, 0, 1) for index in range(1, 6)])


@pytest.mark.parametrize("level", [0, 1])
def test_the_reference_stops_for_its_gap_at_the_held_level(level):
    points = loop.reference_with_gap(VDD, 3e-9, 100e-9, 1100e-9, level, 1400e-9)
    moments = np.array([moment for moment, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(moments) > 0)
    time = np.arange(0, 1400e-9, 20e-12)
    wave = np.interp(time, moments, values)
    rising = sequence.edges.crossings(time, wave, LEVEL)
    assert rising[rising < 100e-9][-1] == pytest.approx(93.05e-9, abs=1e-12)
    assert rising[rising > 100e-9][0] == pytest.approx(1103.05e-9, abs=1e-12)
    assert np.diff(rising) == pytest.approx(np.where(np.diff(rising) > 20e-9, 1010e-9, 10e-9), abs=1e-12)
    inside = (time > 200e-9) & (time < 1000e-9)
    assert np.all(wave[inside] == VDD * level)
    with pytest.raises(loop.BenchError):
        loop.reference_with_gap(VDD, 3e-9, 100e-9, 1100e-9, 2, 1400e-9)


# REFERENCE MONITOR
def monitor_edges(gap=(100e-9, 200e-9), feedback_period=10e-9, lag=1.5e-9):
    reference = np.arange(0, 400e-9, 10e-9)
    reference = reference[(reference < gap[0]) | (reference >= gap[1])]
    feedback = np.arange(lag, 400e-9, feedback_period)
    return reference, feedback


def test_the_monitor_acts_at_the_edges_that_the_logic_note_gives():
    # Last reference edge at 90 ns, first empty period ends at 101.5 ns, return at 200 ns.
    actions = sequence.monitor_actions(*monitor_edges(), start=20e-9)
    assert actions["tristate"] == pytest.approx(121.5e-9)
    assert actions["loss"] == pytest.approx(181.5e-9)
    assert actions["release"] == pytest.approx(241.5e-9)


def test_an_empty_period_after_the_return_restarts_the_count():
    reference, _ = monitor_edges()
    # The feedback edge at 209.9 ns comes just before the reference edge at 210 ns, so the period
    # that it ends is empty and four full periods end at 259.9 ns.
    feedback = np.concatenate([np.arange(1.5e-9, 200e-9, 10e-9), [201.5e-9], np.arange(209.9e-9, 400e-9, 10e-9)])
    actions = sequence.monitor_actions(reference, feedback, start=20e-9)
    assert actions["release"] == pytest.approx(259.9e-9)


def test_no_return_gives_no_release():
    reference, feedback = monitor_edges(gap=(100e-9, 500e-9))
    actions = sequence.monitor_actions(reference, feedback, start=20e-9)
    assert actions["tristate"] == pytest.approx(121.5e-9)
    assert np.isnan(actions["release"])


# CLOSING
def closed_outputs(time, closed_at, stops=(0, 1, 2, 3)):
    """The four outputs, each held low from its own rising edge after closed_at plus stops[index] periods."""
    waves = outputs(time)
    for index, name in enumerate(sequence.OUTPUTS):
        held = closed_at + stops[index] * PERIOD + (index + 1) * PERIOD / 4
        waves[name] = np.where(time >= held - 1e-12, 0.0, waves[name])
    return waves


def test_outputs_that_stop_in_their_low_phase_break_no_rule():
    figures = sequence.close_figures(TIME, closed_outputs(TIME, 100e-9, stops=(1, 1, 1, 1)), LEVEL, PERIOD, 100e-9)
    # clk_270's last pulse rises at 102 ns and falls at 103 ns, 1.5 periods after the close.
    assert figures["stop_periods"] == pytest.approx(1.5 + 25e-12 / PERIOD, abs=1e-3)
    assert figures["late_crossings"] == 0
    assert figures["high_at_end"] == 0


def test_a_late_stop_counts_its_crossings_on_any_output():
    # Past 108 ns clk_0 still rises at 108.5 and 110.5 ns, and clk_270 at 108, 110 and 112 ns.
    for late, crossings, stop in ((0, 4, 5.75), (3, 6, 6.5)):
        stops = [1, 1, 1, 1]
        stops[late] = 6
        figures = sequence.close_figures(TIME, closed_outputs(TIME, 100e-9, stops), LEVEL, PERIOD, 100e-9)
        assert figures["late_crossings"] == crossings
        assert figures["stop_periods"] == pytest.approx(stop + 25e-12 / PERIOD, abs=1e-3)


def test_an_output_left_high_is_counted_and_an_early_one_is_not():
    waves = closed_outputs(TIME, 100e-9, stops=(1, 1, 1, 1))
    waves["clk_90"] = np.where(TIME > 101e-9, VDD, waves["clk_90"])
    figures = sequence.close_figures(TIME, waves, LEVEL, PERIOD, 100e-9)
    assert figures["high_at_end"] == 1
    assert figures["late_crossings"] == 0


def test_a_close_too_near_the_end_or_a_garbled_output_fails():
    waves = closed_outputs(TIME, 100e-9)
    with pytest.raises(loop.BenchError):
        sequence.close_figures(TIME, waves, LEVEL, PERIOD, TIME[-1] - 2 * PERIOD)
    broken = dict(waves)
    broken["clk_180"] = broken["clk_180"][:-1]
    with pytest.raises(loop.BenchError):
        sequence.close_figures(TIME, broken, LEVEL, PERIOD, 100e-9)
    del broken["clk_180"]
    with pytest.raises(loop.BenchError):
        sequence.close_figures(TIME, broken, LEVEL, PERIOD, 100e-9)


def test_the_reference_runs_faster_from_its_step():
    points = loop.reference_with_step(VDD, 3e-9, 100e-9, 1.25, 400e-9)
    moments = np.array([moment for moment, _ in points])
    values = np.array([value for _, value in points])
    assert np.all(np.diff(moments) > 0)
    time = np.arange(0, 400e-9, 20e-12)
    rising = sequence.edges.crossings(time, np.interp(time, moments, values), LEVEL)
    assert rising[rising < 100e-9][-1] == pytest.approx(93.05e-9, abs=1e-12)
    assert rising[rising > 100e-9][0] == pytest.approx(103.05e-9, abs=1e-12)
    assert np.diff(rising[rising > 100e-9]) == pytest.approx(8e-9, abs=1e-12)
    assert np.diff(rising[rising < 100e-9]) == pytest.approx(10e-9, abs=1e-12)
    with pytest.raises(loop.BenchError):
        loop.reference_with_step(VDD, 3e-9, 100e-9, 0, 400e-9)
    with pytest.raises(loop.BenchError):
        loop.stimulus(VDD, 3e-9, gap=(100e-9, 200e-9, 0, 400e-9), step=(100e-9, 1.25, 400e-9))


@pytest.mark.parametrize("tags", [("far", "lock"), ("lock", "far")])
def test_two_runs_give_the_worse_pulse_and_summed_counts(tags):
    figures = {"far_min_pulse_pct": 47.5, "lock_min_pulse_pct": 49.0, "far_phase_order_errors": 1,
               "lock_phase_order_errors": 0, "far_rule_breaks": 2, "lock_rule_breaks": 3, "far_cpu_min": 1.5,
               "lock_cpu_min": 2.5}
    sequence.both(figures, tags)
    assert figures["min_pulse_pct"] == 47.5
    assert (figures["phase_order_errors"], figures["rule_breaks"], figures["cpu_min"]) == (1, 5, 4.0)
    with pytest.raises(KeyError):
        sequence.both({"far_min_pulse_pct": 40.0}, ("far", "lock"))
