import math

import numpy as np
import pytest

from omel import pump

F = pump.REFERENCE_HZ
T = 1 / F
KVCO = 150e6


def ripple(amplitude, cycles=10, frequency=F, points=4000, start=3e-9, phase=0.4, offset=0.8):
    time = start + np.linspace(0, cycles * T, points * cycles + 1)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * (time - start) + phase)


def uneven(time, value, seed=7):
    """The same record on a ragged time grid, as a simulator writes it."""
    keep = np.sort(np.random.default_rng(seed).choice(np.arange(1, time.size - 1), time.size // 3, replace=False))
    keep = np.concatenate(([0], keep, [time.size - 1]))
    return time[keep], value[keep]


# RIPPLE AND SPUR
def test_a_known_sinusoid_gives_its_spur():
    time, value = uneven(*ripple(1e-3))
    amplitude = pump.harmonic(time, value, F)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    expected = 20 * math.log10(KVCO * 1e-3 / (2 * F))  # -62.5 dBc
    assert pump.spur_dbc(KVCO, amplitude, F) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-62.50, abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    small = pump.spur_dbc(KVCO, pump.harmonic(*ripple(0.5e-3), F), F)
    large = pump.spur_dbc(KVCO, pump.harmonic(*ripple(1e-3), F), F)
    assert large - small == pytest.approx(6.02, abs=0.02)


def test_quadrature_outputs_are_six_db_lower():
    assert pump.QUADRATURE_DB == pytest.approx(6.02, abs=0.01)


def test_the_second_harmonic_spur_divides_by_twice_the_frequency():
    time, first = ripple(1e-3)
    _, second = ripple(0.4e-3, frequency=2 * F, phase=1.1, offset=0)
    value = first + second
    assert pump.harmonic(time, value, F, 1) == pytest.approx(1e-3, rel=1e-3)
    assert pump.harmonic(time, value, F, 2) == pytest.approx(0.4e-3, rel=1e-3)
    assert pump.spur_dbc(KVCO, 0.4e-3, F, 2) == pytest.approx(20 * math.log10(KVCO * 0.4e-3 / (4 * F)))


@pytest.mark.parametrize("frequency", [1030e6, 50e6, 300e6])
def test_a_ripple_at_another_frequency_is_not_the_fundamental(frequency):
    time, wanted = ripple(0.2e-3)
    _, other = ripple(5e-3, frequency=frequency, phase=0.3, offset=0)
    assert pump.harmonic(time, wanted + other, F) == pytest.approx(0.2e-3, rel=0.01)


def test_a_drift_adds_its_known_share_and_a_large_one_is_refused():
    time, value = ripple(0.2e-3, phase=0)
    drift = 1e-6  # volts a cycle
    drifting = value + drift * (time - time[0]) / T
    # sin and the ramp's own fundamental (-d/pi, as a sine) add in phase: 200 - 0.318 uV
    assert pump.harmonic(time, drifting, F) == pytest.approx(0.2e-3 - drift / math.pi, rel=1e-4)
    pump.check_drift(drift, 0.2e-3)
    with pytest.raises(pump.PumpError, match="drifts"):
        pump.check_drift(-10e-6, 0.2e-3)
    with pytest.raises(pump.PumpError, match="drifts"):
        pump.check_drift(2e-6, 0.2e-3, order=1, share=0.003)
    pump.check_drift(2e-6, 0.2e-3, order=2, share=0.003)


def test_a_pulsed_ripple_gives_its_fourier_amplitude():
    # A 2 ns rectangle of 1 mV each period: the fundamental is (2/pi) sin(pi/5) mV.
    time = np.linspace(0, 10 * T, 200001)
    value = np.where(((time % T) > 1e-9) & ((time % T) < 3e-9), 1e-3, 0.0)
    assert pump.harmonic(time, value, F) == pytest.approx(2 / math.pi * math.sin(math.pi / 5) * 1e-3, rel=2e-3)


def test_a_record_of_part_cycles_fails():
    time, value = ripple(1e-3)
    cut = time < time[0] + 9.5 * T
    with pytest.raises(pump.PumpError, match="whole count"):
        pump.harmonic(time[cut], value[cut], F)
    with pytest.raises(pump.PumpError, match="whole count"):
        pump.harmonic(time, value, 1.05 * F)


@pytest.mark.parametrize("record", [(None, None), ([], []), ([0, 1e-8, 2e-8], [0.8, 0.8]), ([0, 5e-9, 8e-9], [0.8] * 3),
                                    ([0, 1e-8, 5e-9, 2e-8], [0.8] * 4), ([0, 1e-8, 2e-8], [0.8, float("nan"), 0.8])])
def test_a_missing_or_garbled_record_fails(record):
    with pytest.raises(pump.PumpError):
        pump.harmonic(*record, F)


def test_a_run_that_is_still_settling_fails_the_steady_check():
    time, value = ripple(1e-3)
    growing = 0.8 + (value - 0.8) * (1 + 0.2 * (time - time[0]) / (time[-1] - time[0]))
    with pytest.raises(pump.PumpError, match="steady state"):
        pump.steady_harmonic(time, growing, F)
    assert pump.steady_harmonic(time, value, F) == pytest.approx(1e-3, rel=1e-3)


def test_spur_refuses_a_gain_or_ripple_that_is_not_positive():
    for kvco, amplitude in ((0, 1e-3), (-KVCO, 1e-3), (KVCO, 0), (float("nan"), 1e-3)):
        with pytest.raises(pump.PumpError):
            pump.spur_dbc(kvco, amplitude, F)


# LEAD SEARCH
def test_drift_is_the_slope_of_the_cycle_means():
    time, value = ripple(1e-3, cycles=12)
    value = value - 3e-6 * (time - time[0]) / T  # falls 3 uV a cycle
    assert pump.drift_per_cycle(time, value, time[0] + T, T, 10) == pytest.approx(-3e-6, rel=1e-3)
    with pytest.raises(pump.PumpError):
        pump.drift_per_cycle(time, value, time[0] + 3 * T, T, 10)


def test_lead_search_finds_the_zero_of_the_drift():
    # Net charge icp x lead - offset x T - a fixed loss, over 70 pF: zero at 1.7 ns.
    def drift(lead):
        return (25e-6 * lead - 3.75e-6 * T - 5e-15 + 2e3 * (lead - 1.7e-9) ** 2 * 1e-6) / 70e-12

    lead, residue, tried = pump.find_lead(drift, 1.5e-9, 1.8e-9, 1e-12)
    assert lead == pytest.approx(1.7e-9, abs=1e-12)
    assert abs(residue) < 1e-9
    assert 3 <= len(tried) <= 6
    reverse, _, _ = pump.find_lead(drift, 1.8e-9, 1.5e-9, 1e-12)
    assert reverse == pytest.approx(1.7e-9, abs=1e-12)


def test_lead_search_refuses_a_drift_of_the_wrong_sign():
    with pytest.raises(pump.PumpError, match="does not rise"):
        pump.find_lead(lambda lead: -(lead - 1.7e-9), 1.5e-9, 1.8e-9, 1e-12)
    with pytest.raises(pump.PumpError, match="does not rise"):
        pump.find_lead(lambda lead: 0.0, 1.5e-9, 1.8e-9, 1e-12)


def test_lead_search_stops_at_its_limit():
    with pytest.raises(pump.PumpError, match="did not settle"):
        pump.find_lead(lambda lead: math.atan((lead - 1.7e-9) * 1e10), 0.1e-9, 0.2e-9, 1e-15, limit=4)


def test_edge_lag_pairs_each_reference_edge_with_the_next_feedback_edge():
    reference = 5e-9 + T * np.arange(10)
    assert pump.edge_lag(reference, reference + 1.7e-9, T) == pytest.approx(1.7e-9)
    assert pump.edge_lag(reference, np.concatenate(([2e-9], reference + 1.7e-9)), T) == pytest.approx(1.7e-9)
    with pytest.raises(pump.PumpError):
        pump.edge_lag(reference, reference - 1e-9, T)  # a feedback edge ahead of its reference is not a lag


# CURRENTS AND LEAKAGE
def test_pump_currents_take_their_signs_from_the_current_into_vctrl():
    up, down, offset = pump.pump_currents([-3.75e-6], [21.25e-6], [-28.75e-6])
    assert (up[0], down[0], offset[0]) == pytest.approx((25e-6, 25e-6, 3.75e-6))
    with pytest.raises(pump.PumpError):
        pump.pump_currents([3.75e-6], [21.25e-6], [-28.75e-6])  # a sourcing offset
    with pytest.raises(pump.PumpError):
        pump.pump_currents([-3.75e-6], [-28.75e-6], [21.25e-6])  # up and down swapped


def test_worst_mismatch_is_found_in_either_order():
    up = np.array([25.0, 25.1, 24.6])
    down = np.array([25.2, 25.2, 25.2])
    value, index = pump.worst(pump.mismatch_pct(up, down))
    assert index == 2 and value == pytest.approx(-2.410, abs=1e-3)
    value, index = pump.worst(pump.mismatch_pct(up[::-1], down[::-1]))
    assert index == 0 and value == pytest.approx(-2.410, abs=1e-3)
    value, _ = pump.worst(pump.mismatch_pct(down, up))
    assert value == pytest.approx(2.410, abs=1e-3)


def test_leakage_keeps_its_sign_and_its_end():
    volts = np.array([0.45, 1.25])
    currents = np.array([2e-12, -3e-12])  # into vctrl at 0.45 V, out of it at 1.25 V
    assert pump.leakage_at(volts, currents, 0.45) == pytest.approx(2e-12)
    assert pump.leakage_at(volts, currents, 1.25) == pytest.approx(-3e-12)
    assert pump.worst([2e-12, -3e-12])[0] == pytest.approx(-3e-12)
    assert pump.worst([-3e-12, 2e-12])[0] == pytest.approx(-3e-12)
    with pytest.raises(pump.PumpError):
        pump.leakage_at(volts, currents, 0.85)
    with pytest.raises(pump.PumpError):
        pump.leakage_at(volts, np.array([2e-12, float("nan")]), 1.25)
