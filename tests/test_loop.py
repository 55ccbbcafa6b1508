import numpy as np
import pytest

from omel import loop

VDD = 1.8


def square(time, edges, width=5e-9, ramp=100e-12):
    """A clock that rises at each of the given times, with linear ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / ramp + 0.5, 0, 1)
        falling = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        value += VDD * (rising - falling)
    return value


def test_pump_figures_take_their_signs_from_the_current_into_vctrl():
    figures = loop.pump_figures(idle=-7.5e-6, rise=42.5e-6, fall=-57.5e-6)
    assert figures == pytest.approx({"icp_up_ua": 50.0, "icp_dn_ua": 50.0, "offset_ua": 7.5})
    with pytest.raises(loop.BenchError):
        loop.pump_figures(idle=7.5e-6, rise=42.5e-6, fall=-57.5e-6)


def test_reference_is_placed_the_given_lead_behind_the_mean_feedback_edge():
    feedback = 3e-9 + loop.PERIOD * np.arange(14) + 0.3e-9 * np.tile([1, -1], 7)
    first, release = loop.reference_schedule(feedback, 3.5e-9)
    after = feedback[feedback > loop.RELEASE_AFTER]
    assert release == pytest.approx(after[0] + 1e-9)
    offset = (after - first) % loop.PERIOD
    assert np.mean(offset) == pytest.approx(3.5e-9, abs=0.05e-9)
    assert first > release


def test_reference_schedule_refuses_a_wrong_feedback_rate():
    with pytest.raises(loop.BenchError):
        loop.reference_schedule(3e-9 + 12e-9 * np.arange(14), 3.5e-9)
    with pytest.raises(loop.BenchError):
        loop.reference_schedule(3e-9 + loop.PERIOD * np.arange(6), 3.5e-9)


def test_analyse_reads_a_settling_loop_with_a_known_answer():
    count = 300
    reference = 60e-9 + loop.PERIOD * np.arange(count)
    lead = 1.6e-9
    error = lead + 2e-9 * np.exp(-np.arange(count) / 20.0) + 0.4e-9 * np.tile([1, 0, -1, 0, 0], count // 5)
    feedback = reference + error
    time = np.arange(0, reference[-1] + 8e-9, 10e-12)
    ref_wave, fb_wave = square(time, reference), square(time, feedback)
    vctrl = 0.74 + 0.01 * np.sin(2 * np.pi * 1e8 * time)
    current = np.full_like(time, -3e-3)
    figures, _ = loop.analyse(time, ref_wave, fb_wave, vctrl, current, loop.Corner("tt", VDD), 50e-9, lead + 2e-9)
    assert figures["lead_ps"] == pytest.approx(1600, abs=1)
    assert figures["lock_error_ps"] < 1
    assert figures["step_ps"] == pytest.approx(2000, abs=1)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["vctrl_ripple_mv"] == pytest.approx(20, rel=0.05)
    assert 500 < figures["settling_ns"] < 1000


def test_analyse_sees_a_drifting_phase():
    count = 300
    reference = 60e-9 + loop.PERIOD * np.arange(count)
    drift = 1.6e-9 + 0.5e-12 * np.arange(count)  # 50 ps over the last 100 cycles
    feedback = reference + drift
    time = np.arange(0, reference[-1] + 8e-9, 10e-12)
    figures, _ = loop.analyse(time, square(time, reference), square(time, feedback), np.full_like(time, 0.74),
                              np.full_like(time, -3e-3), loop.Corner("tt", VDD), 50e-9, 3.6e-9)
    assert figures["lock_error_ps"] == pytest.approx(18.75, abs=0.5)


def test_ratio_comes_from_the_environment_or_the_bench(monkeypatch):
    monkeypatch.delenv("OMEL_N_INT", raising=False)
    monkeypatch.delenv("OMEL_N_FRAC", raising=False)
    assert loop.ratio_from_environment() == (10, 19661)
    monkeypatch.setenv("OMEL_N_INT", "8")
    monkeypatch.setenv("OMEL_N_FRAC", "32768")
    assert loop.ratio_from_environment() == (8, 32768)
    for n_int, n_frac in (("8.5", "0"), ("8", "65536"), ("4", "0"), ("", "0")):
        monkeypatch.setenv("OMEL_N_INT", n_int)
        monkeypatch.setenv("OMEL_N_FRAC", n_frac)
        with pytest.raises(loop.BenchError):
            loop.ratio_from_environment()


def test_oscillator_frequency_counts_rising_edges_after_the_release_time():
    time = np.linspace(0, 120e-9, 120001)
    osc = VDD / 2 * (1 + np.sin(2 * np.pi * 1.03e9 * time))
    assert loop.oscillator_hz(time, osc, VDD / 2) == pytest.approx(1.03e9, rel=1e-4)
    with pytest.raises(loop.BenchError):
        loop.oscillator_hz(time[time < 60e-9], osc[time < 60e-9], VDD / 2)


def test_start_voltage_moves_towards_the_target():
    assert loop.start_voltage(0.75, 146e6, 1034.38e6, 1030e6) == pytest.approx(0.72, abs=1e-4)
    assert loop.start_voltage(0.75, 146e6, 1025.62e6, 1030e6) == pytest.approx(0.78, abs=1e-4)
    for kvco, measured in ((146e6, 1060e6), (-146e6, 1030e6), (146e6, 0.0)):
        with pytest.raises(loop.BenchError):
            loop.start_voltage(0.75, kvco, measured, 1030e6)
