import math

import numpy as np
import pytest

from omel import noise, ring

BOLTZMANN = 1.380649e-23
VDD = 1.8
FREQUENCY = 1e9
PERIOD = 1 / FREQUENCY


# SYNTHETIC RING WITH KNOWN KICKS
def true_sensitivity(phase):
    return 5e12 * np.cos(2 * np.pi * phase) + 1e12  # rad/C, with a mean, so a flipped sign shows


def ring_waves(time, steps):
    """Three nodes a third of a cycle apart whose phase steps by each (start, step) pair over a kick width."""
    width = noise.KICK_WIDTH * PERIOD
    phase = np.zeros_like(time)
    for start, step in steps:
        phase += step * np.clip((time - start) / width, 0, 1)
    return [VDD / 2 * (1 + np.sin(2 * np.pi * FREQUENCY * time + phase - 2 * np.pi * node / 3)) for node in (2, 1, 0)]


def kicked_pair(charge=1e-15, sign=1):
    plan = noise.kick_times(PERIOD, kicks=8)
    time = np.arange(0, plan[-1][1] + noise.KICK_SPACING * PERIOD, PERIOD / 400)
    # The last node rises when its sine's argument passes zero, so a kick's phase is counted from
    # there, with the steps of the kicks before it.
    phases, steps, moved = [], [], 0.0
    for _, start in plan:
        phases.append((FREQUENCY * (start + noise.KICK_WIDTH * PERIOD / 2) + moved / (2 * np.pi)) % 1.0)
        steps.append((start, sign * charge * true_sensitivity(phases[-1])))
        moved += steps[-1][1]
    return plan, time, phases, ring_waves(time, []), ring_waves(time, steps)


def test_kick_response_recovers_the_sensitivity():
    plan, time, phases, still, moved = kicked_pair()
    found = noise.kick_response((time, still), (time, moved), plan, PERIOD, noise.KICK_WIDTH * PERIOD, 1e-15, VDD / 2)
    assert [node for node, *_ in found] == [node for node, _ in plan]
    for (_, phase, value, drift), wanted in zip(found, phases):
        assert phase == pytest.approx(wanted, abs=2e-3)
        assert value == pytest.approx(true_sensitivity(wanted), rel=0.02, abs=5e10)
        assert drift < 1e-15


def test_kick_response_takes_the_sign_of_the_phase_step():
    plan, time, phases, still, moved = kicked_pair(sign=-1)
    found = noise.kick_response((time, still), (time, moved), plan, PERIOD, noise.KICK_WIDTH * PERIOD, 1e-15, VDD / 2)
    for (_, _, value, _), wanted in zip(found, phases):
        assert value == pytest.approx(-true_sensitivity(wanted), rel=0.02, abs=5e10)


def test_kick_response_scales_with_the_charge_given():
    plan, time, phases, still, moved = kicked_pair()
    found = noise.kick_response((time, still), (time, moved), plan, PERIOD, noise.KICK_WIDTH * PERIOD, 2e-15, VDD / 2)
    for (_, _, value, _), wanted in zip(found, phases):
        assert value == pytest.approx(true_sensitivity(wanted) / 2, rel=0.02, abs=5e10)


def test_kick_response_drops_an_edge_moved_past_the_end():
    plan, time, phases, still, moved = kicked_pair()
    last = noise.edge_times(time, still, VDD / 2)[-1][0]
    cut = time < last - PERIOD / 20
    found = noise.kick_response((time, still), (time[cut], [wave[cut] for wave in moved]), plan, PERIOD,
                                noise.KICK_WIDTH * PERIOD, 1e-15, VDD / 2)
    for (_, phase, value, _), wanted in zip(found, phases):
        assert value == pytest.approx(true_sensitivity(wanted), rel=0.02, abs=5e10)


def test_kick_response_refuses_runs_that_do_not_pair():
    plan, time, _, still, moved = kicked_pair()
    short = time < plan[-1][1]
    with pytest.raises(noise.NoiseError):
        noise.kick_response((time, still), (time[short], [wave[short] for wave in moved]), plan, PERIOD,
                            noise.KICK_WIDTH * PERIOD, 1e-15, VDD / 2)
    with pytest.raises(noise.NoiseError):
        noise.kick_response((time, still), (time, moved), plan, PERIOD, noise.KICK_WIDTH * PERIOD, 0.0, VDD / 2)


def test_isf_is_read_around_the_cycle():
    samples = [(0.1, 1.0), (0.4, 4.0), (0.6, 2.0), (0.9, 3.0)]
    assert noise.isf_at(samples, [0.25, 0.0, 0.95]) == pytest.approx([2.5, 2.0, 2.5])
    assert noise.isf_at(list(reversed(samples)), [0.5, 0.05]) == pytest.approx([3.0, 1.5])


# COMBINATION AGAINST A CLOSED FORM
def tank_case(points=64):
    """A parallel RLC tank at 1 GHz, 1 V amplitude, whose only noise is its resistor's."""
    resistance, capacitance, volts, kelvin = 1e3, 1e-12, 1.0, 300.0
    phase = np.arange(points) / points
    sensitivity = -np.sin(2 * np.pi * phase) / (capacitance * volts)  # Gamma / q_max of a sine wave
    white = np.full(points, 4 * BOLTZMANN * kelvin / resistance)
    power = volts**2 / (2 * resistance)
    quality = 2 * np.pi * FREQUENCY * resistance * capacitance
    return sensitivity, white, power, quality, kelvin


def test_tank_matches_leeson():
    sensitivity, white, power, quality, kelvin = tank_case()
    rate, flicker = noise.combine(sensitivity, white, {})
    spectrum = noise.phase_spectrum(rate, [])
    for offset in (1e5, 1e6, 1e7):
        leeson = BOLTZMANN * kelvin / (2 * power) * (FREQUENCY / (quality * offset)) ** 2  # L(f), one side
        assert noise.ssb_dbc(spectrum, offset) == pytest.approx(10 * math.log10(leeson), abs=0.05)
    assert flicker == {}


def test_ssb_is_half_the_one_sided_phase_spectrum():
    spectrum = noise.Spectrum(white=((2e-10, 2.0),), reference_hz=1e6)
    assert noise.ssb_dbc(spectrum, 1e6) == pytest.approx(-100.0)
    assert noise.ssb_dbc(spectrum, 1e7) == pytest.approx(-120.0)


def test_gated_white_counts_its_share_and_gated_flicker_its_square():
    points = 40
    on = (np.arange(points) < points // 4).astype(float)
    sensitivity = np.full(points, 2.0)
    rate, flicker = noise.combine(sensitivity, 3.0 * on, {"device": 3.0 * on})
    assert rate == pytest.approx(4.0 * 3.0 / 4)
    assert flicker["device"] == pytest.approx(4.0 * 3.0 / 16)


def test_symmetric_sensitivity_does_not_raise_steady_flicker():
    phase = np.arange(48) / 48
    _, flicker = noise.combine(np.sin(2 * np.pi * phase), np.zeros(48), {"device": np.full(48, 1e-20)})
    assert flicker["device"] == pytest.approx(0.0, abs=1e-30)
    _, lifted = noise.combine(np.sin(2 * np.pi * phase) + 0.5, np.zeros(48), {"device": np.full(48, 1e-20)})
    assert lifted["device"] == pytest.approx(0.25e-20)


def test_combine_refuses_mismatched_or_negative_input():
    with pytest.raises(noise.NoiseError):
        noise.combine(np.ones(4), np.ones(5), {})
    with pytest.raises(noise.NoiseError):
        noise.combine(np.ones(4), -np.ones(4), {})


# FREQUENCY NOISE
def test_frequency_noise_gives_the_specified_period_jitter():
    # 200 Hz^2/Hz of white frequency noise is -100 dBc/Hz at 1 MHz; the specification's
    # sigma_p^2 = F^2 L(F) / Fosc^3 then gives 112 fs at 2 GHz.
    spectrum = noise.frequency_to_phase(200.0, [])
    assert noise.ssb_dbc(spectrum, 1e6) == pytest.approx(-100.0, abs=1e-6)
    offset, carrier = 1e6, 2e9
    jitter = math.sqrt(offset**2 * 10 ** (noise.ssb_dbc(spectrum, offset) / 10) / carrier**3)
    assert jitter == pytest.approx(112e-15, rel=0.005)


def test_frequency_flicker_falls_one_power_faster_than_its_own_slope():
    spectrum = noise.frequency_to_phase(0.0, [(100.0, 1.0)])
    assert float(spectrum(1e5)) == pytest.approx(1000.0 / 1e10)
    assert float(spectrum(1e6)) == pytest.approx(100.0 / 1e12)
    assert float(spectrum.white_part(1e6)) == 0.0


def test_corner_is_where_flicker_meets_white():
    spectrum = noise.phase_spectrum(1.0, [(3.0, 1.0)], reference_hz=1e6)
    assert spectrum.corner_hz() == pytest.approx(3e6, rel=1e-4)
    assert noise.phase_spectrum(1.0, [], reference_hz=1e6).corner_hz() is None


# PUMP OVER THE REFERENCE CYCLE
def densities(white=0.0, flicker=0.0, fast=None):
    """(white, flicker) over NOISE_FREQUENCIES, flicker falling as 1/f, white flat unless fast is given."""
    hertz = np.array(noise.NOISE_FREQUENCIES)
    white_part = np.full(hertz.size, white)
    if fast is not None:
        white_part[noise.FAST] = fast
    return white_part, flicker * hertz[noise.REFERENCE] / hertz


def test_bias_noise_cancels_in_lock():
    # A bias fluctuation moves the offset sink (7.5 uA) and the up source (50 uA) together, and the
    # up share is exactly 7.5/50, so the charge of each cycle does not move.
    offset, up, share = 7.5e-6, 50e-6, 7.5 / 50
    idle = {"bias": densities(white=offset**2, flicker=offset**2, fast=0.0)}
    rise = {"bias": densities(white=(up - offset) ** 2, flicker=(up - offset) ** 2, fast=0.0)}
    signed = noise.pump_spectrum(share, idle, rise, {"bias": (-1.0, 1.0)})
    assert float(signed(1e6)) == pytest.approx(0.0, abs=1e-24)
    unsigned = noise.pump_spectrum(share, idle, rise, {})
    assert float(unsigned(1e6)) > 1e-12


def test_up_source_counts_its_share_when_white_and_its_square_when_slow():
    share = 0.2
    broadband = noise.pump_spectrum(share, {}, {"source": densities(white=1e-22)}, {"source": (1.0, 1.0)})
    assert float(broadband.white_part(1e6)) == pytest.approx(0.2e-22)
    slow = noise.pump_spectrum(share, {}, {"source": densities(white=1e-22, flicker=1e-21, fast=0.0)}, {"source": (1.0, 1.0)})
    assert float(slow.white_part(1e6)) == pytest.approx(0.04e-22)
    assert float(slow.flicker_part(1e6)) == pytest.approx(0.04e-21)
    assert float(slow.flicker_part(1e5)) == pytest.approx(0.4e-21)


def test_pump_refuses_a_share_outside_the_cycle():
    with pytest.raises(noise.NoiseError):
        noise.pump_spectrum(0.0, {}, {}, {})
    with pytest.raises(noise.NoiseError):
        noise.pump_spectrum(1.2, {}, {}, {})


# NGSPICE OUTPUT
RAW = """Title: noise case
Date: written by the test
Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz
Flags: real
No. Variables: 8
No. Points: 4
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage^2-density
\t2\tonoise.m.xring.xn1.msky130_fd_pr__nfet_01v8\tvoltage^2-density
\t3\tonoise.m.xring.xn1.msky130_fd_pr__nfet_01v8.1overf\tvoltage^2-density
\t4\tonoise.m.xring.xn1.msky130_fd_pr__nfet_01v8.id\tvoltage^2-density
\t5\tonoise_r.xv2i.xrfix.rbody\tvoltage^2-density
\t6\tonoise_r.xv2i.xrfix.rbody_thermal\tvoltage^2-density
\t7\tonoise_spectrum\tvoltage^2-density
Values:
"""


def raw_text(points=4, frequencies=noise.NOISE_FREQUENCIES):
    lines = [RAW]
    for index, hertz in enumerate(frequencies[:points]):
        flicker = 1e-20 * 1e5 / hertz
        values = [hertz, 1.0, flicker + 2e-22, flicker, 2e-22, 3e-23, 3e-23, flicker + 2e-22 + 3e-23]
        lines.append(f" {index}\t{values[0]:.15e}\n" + "".join(f"\t{value:.15e}\n" for value in values[1:]) + "\n")
    return "".join(lines)


def test_raw_file_is_read_by_device(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(raw_text())
    found = noise.read_noise(path, {"xring"})
    white, flicker = found["m.xring.xn1.msky130_fd_pr__nfet_01v8"]
    assert white == pytest.approx([2e-22] * 4)
    assert flicker[noise.REFERENCE] == pytest.approx(1e-21)
    resistor_white, resistor_flicker = noise.read_noise(path, {"xv2i"})["r.xv2i.xrfix.rbody"]
    assert resistor_white == pytest.approx([3e-23] * 4) and not resistor_flicker.any()


def test_missing_or_garbled_noise_output_fails(tmp_path):
    with pytest.raises(noise.NoiseError, match="was not written"):
        noise.read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(raw_text()[:-200])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(garbled)
    text = tmp_path / "text.raw"
    text.write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(noise.NoiseError, match="not an ASCII raw file"):
        noise.read_raw(text)
    nan = tmp_path / "nan.raw"
    nan.write_text(raw_text().replace("2.000000000000000e-22", "nan", 1))
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.read_raw(nan)
    other = tmp_path / "other.raw"
    other.write_text(raw_text(frequencies=(1e3, 1e4, 1e5, 1e6)))
    with pytest.raises(noise.NoiseError, match="is not a noise run"):
        noise.read_noise(other, {"xring"})
    with pytest.raises(noise.NoiseError, match="holds no device"):
        noise.read_noise(tmp_path / "case.raw" if (tmp_path / "case.raw").write_text(raw_text()) else None, {"xpump"})


def test_a_spectrum_without_devices_fails():
    with pytest.raises(noise.NoiseError, match="lists no device"):
        noise.device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


# NETLIST
NETLIST = """* cells
.subckt vco_v2i vdd vss vtune ibias preset vbn vbp vr
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 $ diode
.ends vco_v2i
.subckt vco_ring vdd vss vbn vbp vr band4 band3 band2 band1 band0 osc
xn1 ph1 osc sn1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3
xn2 ph2 ph1 sn2 vss sky130_fd_pr__nfet_01v8 w=24
+ l=0.3
xn3 osc ph2 sn3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.3
.ends vco_ring
.subckt vco_buf vdd vss osc clk clkb
.ends vco_buf
.subckt bias_ref vdd vss en ibias_pump ibias_vco
.ends bias_ref
.subckt charge_pump vdd vss up upb dn dnb en ibias vctrl
.ends charge_pump
.subckt loop_filter vdd vss vctrl vtune preset
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=64 $ R1
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=97.5
.ends loop_filter
"""


def test_oscillator_follows_the_ports_of_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    cells = noise.subcircuits(path)
    assert cells["vco_ring"][1][1].endswith("l=0.3")
    lines = noise.oscillator(cells, VDD, 5, 0.8)
    assert "xv2i vdd 0 vtune ibias_vco 0 vbn_v2i vbp_v2i vr_v2i vco_v2i" in lines
    assert "xbias vdd 0 vdd ibias_pump ibias_vco bias_ref" in lines
    assert f"xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {ring.PUMP_LOAD}" in lines
    assert not any(line.startswith("xpump ") for line in lines)
    assert "xring vdd 0 vbn vbp vr band4 band3 band2 band1 band0 osc ph1 ph2 vco_ring_open" in lines
    assert "vband0 band0 0 1.8" in lines and "vband1 band1 0 0" in lines and "vband2 band2 0 1.8" in lines
    pump = noise.pump_deck(tmp_path / "header", path, cells, VDD, 0.8)
    assert "xv2i vdd 0 vtune ibias_vco 0 vbn vbp vdd vco_v2i" in pump and "xpump vdd 0 up upb dn dnb vdd ibias_pump vctrl charge_pump" in pump
    path.write_text(NETLIST.replace("vtune ibias preset vbn", "vtune preset vbn"))
    today = noise.oscillator(noise.subcircuits(path), VDD, 5, 0.8)
    assert "xv2i vdd 0 vtune 0 vbn_v2i vbp_v2i vr_v2i vco_v2i" in today and not any(line.startswith("xbias") for line in today)
    deck = noise.resistor_deck(tmp_path / "header", path, cells)
    assert "xr1 end_r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=64" in deck
    assert "xr3 end_r3 0 0 sky130_fd_pr__res_high_po w=1.41 l=97.5" in deck


def test_an_unknown_port_or_node_stops_the_deck(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace("vtune ibias preset vbn", "vtune trim preset vbn"))
    with pytest.raises(noise.NoiseError, match="port trim"):
        noise.oscillator(noise.subcircuits(path), VDD, 0, 0.8)
    path.write_text(NETLIST.replace("ph2", "stage2"))
    with pytest.raises(noise.NoiseError, match="no node ph2"):
        noise.oscillator(noise.subcircuits(path), VDD, 0, 0.8)
    path.write_text(NETLIST.replace(".subckt vco_buf", ".subckt other_buf"))
    with pytest.raises(noise.NoiseError, match="holds no vco_buf"):
        noise.oscillator(noise.subcircuits(path), VDD, 0, 0.8)
    with pytest.raises(noise.NoiseError, match="no netlist"):
        noise.subcircuits(tmp_path / "absent.spice")


def test_settling_takes_the_largest_step_and_drift_in_either_order():
    hertz, charge = 1e9, 1e-15
    big, small = 2 * math.pi * hertz * 1e-12 / charge, 2 * math.pi * hertz * 0.2e-12 / charge  # 1 ps and 0.2 ps steps
    responses = [(0, 0.1, small, 20e-15), (1, 0.4, -big, 5e-15)]
    for order in (responses, list(reversed(responses))):
        largest, drift = noise.settled(order, charge, hertz)
        assert largest == pytest.approx(1e-12) and drift == pytest.approx(20e-15)
    with pytest.raises(noise.NoiseError, match="drifts"):
        noise.settled([(0, 0.1, small, 120e-15), (1, 0.4, big, 5e-15)], charge, hertz)
    with pytest.raises(noise.NoiseError, match="drifts"):
        noise.settled([(1, 0.4, big, 5e-15), (0, 0.1, small, 120e-15)], charge, hertz)


def test_frozen_points_start_at_a_rising_edge_of_the_last_node():
    time = np.arange(0, 20 * PERIOD, PERIOD / 400)
    waves = ring_waves(time, []) + [np.full(time.size, 0.9), np.full(time.size, 0.8)]
    phases, volts = noise.frozen_points(time, waves, PERIOD, 10.3 * PERIOD, points=8)
    assert phases == pytest.approx(np.arange(8) / 8)
    assert volts[0, 2] == pytest.approx(VDD / 2, abs=1e-3)
    assert volts[2, 2] == pytest.approx(VDD, abs=1e-3)  # a quarter cycle after the rising edge
    assert volts[:, 3] == pytest.approx(0.9) and volts[:, 4] == pytest.approx(0.8)
    with pytest.raises(noise.NoiseError):
        noise.frozen_points(time, waves, PERIOD, 1.5 * PERIOD)
