import numpy as np
import pytest

from omel import startup

PERIOD = startup.PERIOD
VDD = 1.8


def band_waves(time, schedule):
    """Band pins that take each (time, code) of schedule in turn."""
    code = np.zeros(time.size, int)
    for moment, value in schedule:
        code[time >= moment] = value
    return {f"v(band{index})": VDD * ((code >> index) & 1) for index in range(5)}


def feedback(hertz_by_band, schedule, stop):
    """Feedback edges of a ring that runs at each band's frequency divided by ten."""
    edges, moment = [], 0.0
    bounds = [moment for moment, _ in schedule] + [stop]
    for (start, band), end in zip(schedule, bounds[1:]):
        period = 10 / hertz_by_band[band]
        moment = max(moment, start)
        while moment < end:
            edges.append(moment)
            moment += period
    return np.array(edges)


def test_trials_count_each_window_at_its_band():
    time = np.arange(0, 60e-6, 1e-9)
    changes = [(0.0, 0), (10e-6 + 1.5e-9, 16), (12.8e-6 + 1.5e-9, 8), (15.6e-6 + 1.5e-9, 12)]
    hertz = {0: 1.3e9, 16: 0.85e9, 8: 1.05e9, 12: 0.95e9}
    waves = band_waves(time, changes)
    edges = feedback(hertz, changes, 60e-6)
    found = startup.trials(time, waves, VDD, edges, 10e-6, 17e-6)
    assert [trial.band for trial in found] == [16, 8]
    for trial in found:
        expected = startup.COUNT_CYCLES * PERIOD * hertz[trial.band] / 10
        assert abs(trial.count - expected) <= 1
        assert trial.window[1] - trial.window[0] == pytest.approx(startup.COUNT_CYCLES * PERIOD)
    assert found[0].window[0] == pytest.approx(10e-6 + startup.SETTLE_CYCLES * PERIOD + startup.REFERENCE_CROSSING)


def test_trials_count_the_edge_on_the_closing_reference_edge():
    time = np.arange(0, 20e-6, 1e-9)
    changes = [(0.0, 0), (10e-6 + 1.5e-9, 16), (12.8e-6 + 1.5e-9, 8)]
    waves = band_waves(time, changes)
    opened = 10e-6 + startup.SETTLE_CYCLES * PERIOD + startup.REFERENCE_CROSSING
    closed = opened + startup.COUNT_CYCLES * PERIOD
    edges = np.array([opened, opened + 1e-12, closed, closed + 1e-12])
    found = startup.trials(time, waves, VDD, edges, 10e-6, 13e-6)
    assert found[0].count == 2


def test_trials_need_a_trial():
    time = np.arange(0, 5e-6, 1e-9)
    waves = band_waves(time, [(0.0, 0)])
    with pytest.raises(startup.StartupError):
        startup.trials(time, waves, VDD, np.array([1e-6, 2e-6]), 1e-6, 2e-6)


def test_release_step_sign_and_size():
    time = np.arange(0, 2e-6, 1e-10)
    current = np.where(time < 1e-6, 1.0e-3, 1.02e-3)
    before, after, step = startup.release_step(time, current, 1e-6)
    assert (before, after) == pytest.approx((1.0e-3, 1.02e-3))
    assert step == pytest.approx(2.0)
    _, _, step = startup.release_step(time, current[::-1], 1e-6)
    assert step == pytest.approx(-100 * 0.02 / 1.02)


def test_release_step_needs_samples():
    time = np.arange(0, 1.05e-6, 1e-8)
    with pytest.raises(startup.StartupError):
        startup.release_step(time, np.ones(time.size), 1e-6)


def test_ring_gets_its_own_supply():
    part = ".subckt omel_start vdd vss x vdd_ring\nxring vdd vss vbn vbp vr b4 b3 b2 b1 b0 osc vco_ring\n.ends omel_start"
    changed = startup.ring_on_own_supply(part)
    assert "xring vdd_ring vss vbn vbp vr" in changed
    with pytest.raises(startup.StartupError):
        startup.ring_on_own_supply(part.replace("xring vdd", "xring vss"))


def test_writes_commit_the_ratio_before_enable():
    values = startup.writes(10, 19661)
    assert values["WRITE0"] == (startup.N_INT << 16) | 10
    assert values["WRITE1"] == (startup.N_FRAC << 16) | 19661
    assert values["WRITE2"] & 0xFFFF == startup.ENABLE | startup.OUT_EN
    assert values["WRITE0_PS"] < values["WRITE1_PS"] < values["WRITE2_PS"]
