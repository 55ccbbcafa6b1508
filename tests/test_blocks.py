import math

import numpy as np
import pytest

from omel import blocks

NETLIST = """* cells
.subckt loop_filter vdd vss vctrl vtune preset
.ends loop_filter
.SUBCKT vco_v2i vdd vss vtune
+ ibias preset vbn vbp vr
.ends vco_v2i
.subckt pfd vdd vss ref fb rst up upb dn dnb params: w=1
.ends pfd
.subckt bias_ref vdd vss en ibias_pump ibias_vco
.ends bias_ref
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


# INSTANCES
def test_ports_are_read_across_continuation_lines(netlist):
    assert blocks.ports(netlist, "vco_v2i") == ["vdd", "vss", "vtune", "ibias", "preset", "vbn", "vbp", "vr"]
    assert blocks.ports(netlist, "pfd")[-1] == "dnb"


def test_instance_connects_by_name_and_refuses_an_open_port(netlist):
    line = blocks.instance("xf", netlist, "loop_filter", preset="p", vtune="t", vctrl="c", vss="0", vdd="vdd", spare="x")
    assert line == "xf vdd 0 c t p loop_filter"
    with pytest.raises(blocks.BlockError):
        blocks.instance("xf", netlist, "loop_filter", vdd="vdd", vss="0", vctrl="c", vtune="t")
    with pytest.raises(blocks.BlockError):
        blocks.instance("xq", netlist, "nokit_cell", vdd="vdd")


def test_a_v2i_with_a_bias_input_gets_a_bias_of_its_own(netlist):
    lines = blocks.v2i(netlist, "vtune1", suffix="1", bias=False).splitlines()
    assert lines[0].startswith("xbias_vco1 ") and lines[1] == "xv2i1 vdd 0 vtune1 ibias_vco1 0 vbn1 vbp1 vdd vco_v2i"
    assert blocks.v2i(netlist, "vtune") == "xv2i vdd 0 vtune ibias_vco 0 vbn vbp vdd vco_v2i"


# FILTER FIT
def network(hertz, r1=15e3, c1=70e-12, c2=1.3e-12, r3=22.7e3, c3=0.53e-12, g0=0.3e-6):
    s = 2j * np.pi * hertz
    tune = 1 / (1 + s * r3 * c3)
    admittance = g0 + s * c2 + s * c1 / (1 + s * r1 * c1) + s * c3 / (1 + s * r3 * c3)
    return admittance, tune


def test_filter_fit_recovers_a_known_network():
    admittance, tune = network(blocks.AC_POINTS)
    c1, c2, c3, g0, misfit = blocks.fit_filter(blocks.AC_POINTS, admittance, tune, 15e3, 22.7e3)
    assert (c1, c2, c3, g0) == pytest.approx((70e-12, 1.3e-12, 0.53e-12, 0.3e-6), rel=1e-4)
    assert misfit < 1e-4


def test_filter_fit_tells_the_capacitors_apart():
    admittance, tune = network(blocks.AC_POINTS, c1=35e-12, c2=2.6e-12)
    c1, c2, *_ = blocks.fit_filter(blocks.AC_POINTS, admittance, tune, 15e3, 22.7e3)
    assert (c1, c2) == pytest.approx((35e-12, 2.6e-12), rel=1e-4)


def test_filter_fit_refuses_a_network_it_cannot_describe():
    admittance, tune = network(blocks.AC_POINTS)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(blocks.AC_POINTS, admittance * (1 + 0.3 * (blocks.AC_POINTS > 1e6)), tune, 15e3, 22.7e3)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(blocks.AC_POINTS, admittance, tune, 7.5e3, 22.7e3)  # R1 wrong by 2
    garbled = admittance.copy()
    garbled[7] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(blocks.AC_POINTS, garbled, tune, 15e3, 22.7e3)
    with pytest.raises(blocks.BlockError):
        blocks.fit_filter(blocks.AC_POINTS[:5], admittance[:5], tune[:5], 15e3, 22.7e3)


# DETECTOR
def pulses(time, starts, width, ramp=20e-12, vdd=1.8):
    value = np.zeros_like(time)
    for start in starts:
        value += vdd * (np.clip((time - start) / ramp + 0.5, 0, 1) - np.clip((time - start - width) / ramp + 0.5, 0, 1))
    return value


def test_detector_widths_known_answer():
    time = np.arange(0, 60e-9, 2e-12)
    references = 3e-9 + 10e-9 * np.arange(5)
    up = pulses(time, references, 1.8e-9)
    dn = pulses(time, references + 1.5e-9, 0.3e-9)
    width, up_width = blocks.detector_widths(time, up, dn, 0.9, 1.5e-9)
    assert width == pytest.approx(0.3e-9, abs=1e-13)
    assert up_width == pytest.approx(1.8e-9, abs=1e-13)


def test_detector_widths_refuse_swapped_outputs_and_uneven_pulses():
    time = np.arange(0, 60e-9, 2e-12)
    references = 3e-9 + 10e-9 * np.arange(5)
    up = pulses(time, references, 1.8e-9)
    dn = pulses(time, references + 1.5e-9, 0.3e-9)
    with pytest.raises(blocks.BlockError):
        blocks.detector_widths(time, dn, up, 0.9, 1.5e-9)
    uneven = pulses(time, references[:3] + 1.5e-9, 0.3e-9) + pulses(time, references[3:] + 1.5e-9, 0.4e-9)
    with pytest.raises(blocks.BlockError):
        blocks.detector_widths(time, up, uneven, 0.9, 1.5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.detector_widths(time, up, np.zeros_like(time), 0.9, 1.5e-9)


# PRESET
def test_pulse_charge_is_what_the_currents_and_widths_leave_at_the_balance():
    icp_up, icp_dn, offset, width = 12.6e-6, 12.66e-6, 1.908e-6, 290e-12
    lost = -2.5e-15  # the pump's switches take this much of each cycle's up charge

    def charge(lag):
        return icp_up * (lag + width) - icp_dn * width - offset * blocks.PERIOD + lost

    figures = blocks.fit_pulses(blocks.PULSE_LAGS, [charge(lag) for lag in blocks.PULSE_LAGS], icp_up, icp_dn, offset, width)
    assert figures.charge == pytest.approx(lost, rel=1e-6)
    assert figures.slope == pytest.approx(icp_up, rel=1e-9)
    assert figures.zero == pytest.approx((offset * blocks.PERIOD + (icp_dn - icp_up) * width - lost) / icp_up, abs=1e-15)
    with pytest.raises(blocks.BlockError):
        blocks.fit_pulses(blocks.PULSE_LAGS, [-charge(lag) for lag in blocks.PULSE_LAGS], icp_up, icp_dn, offset, width)
    with pytest.raises(blocks.BlockError):
        blocks.fit_pulses(blocks.PULSE_LAGS, [1e-15, 4e-15, 2e-15], icp_up, icp_dn, offset, width)


def test_cycle_charges_average_whole_periods():
    time = np.linspace(0, 3e-9 + 12 * blocks.PERIOD, 200001)
    phase = (time - 3e-9) % blocks.PERIOD
    current = np.where(phase < 2e-9, 10e-6, -2e-6)  # 20 fC in, 16 fC out each period
    assert blocks.cycle_charges(time, current) == pytest.approx(4e-15, rel=1e-3)
    with pytest.raises(blocks.BlockError):
        blocks.cycle_charges(time[time < 100e-9], current[time < 100e-9])


def test_decay_time_known_answer():
    time = np.linspace(0, 12e-6, 1201)
    value = 0.85 + 0.4 * np.exp(-np.maximum(time - 1e-9, 0) / 0.55e-6)
    assert blocks.decay_time(time, value, 0.85) == pytest.approx(0.55e-6, rel=1e-3)
    assert blocks.decay_time(time, 1.7 - value, 0.85) == pytest.approx(0.55e-6, rel=1e-3)


def test_decay_time_refuses_a_run_that_does_not_settle():
    time = np.linspace(0, 12e-6, 1201)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time(time, 0.85 + 0.4 * np.exp(-time / 60e-6), 0.85)
    with pytest.raises(blocks.BlockError):
        blocks.decay_time(time, 0.85 + 0.4 * (1 + time / 1e-6), 0.85)


# MISSING INPUTS
def test_missing_outputs_and_corner_fail(tmp_path, monkeypatch):
    with pytest.raises(blocks.BlockError):
        blocks.spice_file(tmp_path, "filter_ac.dat")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(blocks.BlockError):
        blocks.Corner.from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    with pytest.raises(blocks.BlockError):
        blocks.Corner.from_environment()
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    assert blocks.Corner.from_environment() == blocks.Corner("tt", 1.8, 105.0)
    assert math.isclose(blocks.Corner.from_environment().temperature, 105.0)


# TUNING PATH
def test_a_single_pole_is_read_back_from_its_response():
    hertz = np.geomspace(1e4, 1e9, 101)
    for pole in (17e6, 33e6):
        response = -1.2e-3 / (1 + 1j * hertz / pole)  # the supply's current runs out of the source
        found, delay, corner = blocks.pole_from_response(hertz, response)
        assert found == pytest.approx(pole, rel=1e-6)
        assert delay == pytest.approx(0, abs=1e-12)
        assert corner == pytest.approx(pole, rel=0.02)


def test_a_delay_beside_the_pole_is_read_apart():
    hertz = np.geomspace(1e4, 1e9, 201)
    response = np.exp(-2j * np.pi * hertz * 12e-9) / (1 + 1j * hertz / 17.6e6)
    pole, delay, corner = blocks.pole_from_response(hertz, response)
    assert pole == pytest.approx(17.6e6, rel=1e-6)
    assert delay == pytest.approx(12e-9, rel=1e-6)
    slower, _, _ = blocks.pole_from_response(hertz, response / (1 + 1j * hertz / 60e6))
    assert slower < pole


def test_a_magnitude_that_rises_again_is_judged_by_its_phase():
    hertz = np.geomspace(1e4, 1e9, 201)
    response = np.exp(-2j * np.pi * hertz * 10e-9) * (1 + 1j * hertz / 40e6) * (1 + 1j * hertz / 150e6) / (1 + 1j * hertz / 30e6)
    assert np.abs(response).min() > 0.75 and abs(response[-1]) > np.abs(response).min()
    pole, delay, corner = blocks.pole_from_response(hertz, response)
    lag = -np.unwrap(np.angle(response))
    assert np.interp(np.log(pole), np.log(hertz), lag) == pytest.approx(np.pi / 4, abs=0.01)
    assert delay == 0
    assert math.isinf(corner)
    later, _, _ = blocks.pole_from_response(hertz, response * np.exp(-2j * np.pi * hertz * 5e-9))
    assert later < pole  # a delay shows up as an earlier 45 degree point


def test_a_response_without_lag_or_with_a_gap_fails():
    hertz = np.geomspace(1e4, 1e9, 101)
    with pytest.raises(blocks.BlockError):
        blocks.pole_from_response(hertz, np.ones(hertz.size, complex))
    with pytest.raises(blocks.BlockError):
        blocks.pole_from_response(hertz, 1 / (1 - 1j * hertz / 20e6))  # a lead, not a lag
    with pytest.raises(blocks.BlockError):
        blocks.pole_from_response(hertz, np.exp(2j * np.pi * hertz * 5e-9) / (1 + 1j * hertz / 0.3e6))
    broken = 1 / (1 + 1j * hertz / 20e6)
    broken[50] = np.nan
    with pytest.raises(blocks.BlockError):
        blocks.pole_from_response(hertz, broken)
    with pytest.raises(blocks.BlockError):
        blocks.pole_from_response(hertz[40:], broken[40:])
