from pathlib import Path

import numpy as np
import pytest

from omel import loop, mash, spice

VDD = 1.8
TOP = """.subckt omel_pll vdd vss ref_clk bias_en pump_en fb_clk
+ vctrl_out
xbias vdd vss bias_en ibias_pump ibias_vco bias_ref
xpump vdd vss up upb dn dnb pump_en ibias_pump vctrl charge_pump
xpfd vdd vss ref fb_clk pfd_rst up upb dn dnb pfd
* ESTIMATED WIRE LOADS
cw_up up vss 2f
cw_fb_clk fb_clk vss 15f
cw_ibias_vco ibias_vco vss 1f
.ends omel_pll
"""
BUFFER = """.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=520000u l=150000u
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
.ends
"""


def square(time, edges, width=5e-9, ramp=100e-12):
    """A clock that rises at each of the given times, with linear ramps."""
    value = np.zeros_like(time)
    for edge in edges:
        rising = np.clip((time - edge) / ramp + 0.5, 0, 1)
        falling = np.clip((time - edge - width) / ramp + 0.5, 0, 1)
        value += VDD * (rising - falling)
    return value


def setup(folder, band=17):
    return loop.Setup(folder / "header.spice", folder / "cells.spice", folder, folder, folder / "kit_buffer.spice",
                      loop.Corner("tt", VDD), band, 10, 19661, "a_27_47#")


# BLOCK FIGURES
def test_pump_figures_take_their_signs_from_the_current_into_vctrl():
    figures = loop.pump_figures(idle=-7.5e-6, rise=42.5e-6, fall=-57.5e-6)
    assert figures == pytest.approx({"icp_up_ua": 50.0, "icp_dn_ua": 50.0, "offset_ua": 7.5})
    with pytest.raises(loop.BenchError):
        loop.pump_figures(idle=7.5e-6, rise=42.5e-6, fall=-57.5e-6)


def test_ratio_comes_from_the_environment_or_the_bench(monkeypatch):
    monkeypatch.delenv("OMEL_N_INT", raising=False)
    monkeypatch.delenv("OMEL_N_FRAC", raising=False)
    assert loop.ratio_from_environment() == (10, 19661)
    monkeypatch.setenv("OMEL_N_INT", "8")
    monkeypatch.setenv("OMEL_N_FRAC", "32768")
    assert loop.ratio_from_environment() == (8, 32768)
    for n_int, n_frac in (("8.5", "0"), ("8", "65536"), ("7", "0"), ("12", "0"), ("", "0")):
        monkeypatch.setenv("OMEL_N_INT", n_int)
        monkeypatch.setenv("OMEL_N_FRAC", n_frac)
        with pytest.raises(loop.BenchError):
            loop.ratio_from_environment()


# START
def test_control_levels_hold_the_band_and_the_reset_ratio():
    levels = loop.control_levels(0b10110)
    assert [levels[f"band{index}"] for index in range(5)] == [0, 1, 1, 0, 1]
    div_p, div_ext = mash.divider_code(mash.RESET_RATIO)
    assert sum(levels[f"div_p{index}"] << index for index in range(4)) == div_p
    assert sum(levels[f"div_ext{index}"] << index for index in range(2)) == div_ext
    assert (levels["pfd_rst"], levels["pump_en"], levels["preset"], levels["bias_en"]) == (1, 0, 0, 1)
    assert set(levels) == set(loop.LOGIC_OUTPUTS)


def test_part_of_top_keeps_the_blocks_asked_for_and_their_wire_loads(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / loop.TOP).write_text(TOP)
    text, instances, nets = loop.part_of_top(tmp_path, "part", ("bias_ref", "charge_pump"), extra_lines=["vhold up vss 0"])
    assert text.startswith(".subckt part vdd vss ref_clk bias_en pump_en fb_clk vctrl_out\n")
    assert instances == ["xbias", "xpump"]
    assert "xpfd" not in text and "cw_fb_clk" not in text
    assert "cw_up up vss 2f" in text and "cw_ibias_vco" in text and "vhold up vss 0" in text
    assert {"up", "ibias_vco", "vctrl"} <= nets
    with pytest.raises(loop.BenchError):
        loop.part_of_top(tmp_path, "part", ("bias_ref", "vco_ring"))


def test_part_of_top_refuses_a_missing_top(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.part_of_top(tmp_path, "part", ("bias_ref",))


def test_kit_buffer_is_copied_with_its_inner_node(tmp_path, monkeypatch):
    library = tmp_path / loop.KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text("* cells\n" + BUFFER + ".subckt other A X\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path, inner = loop.kit_buffer(tmp_path)
    assert inner == "a_27_47#"
    assert path.read_text().startswith(".subckt sky130_fd_sc_hd__buf_1 ")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(loop.BenchError):
        loop.kit_buffer(tmp_path)


def test_initial_conditions_cover_supplies_controls_and_set_nodes(tmp_path):
    lines = loop.initial_conditions(setup(tmp_path, band=1), {"xpll.vctrl": 0.74}, settled={"xpll.xbuf.ctl": 0.61}).splitlines()
    values = {line.split("(")[1].split(")")[0]: float(line.split("=")[-1]) for line in lines}
    assert values["vdd"] == VDD and values["vlogic"] == VDD and values["rst_n"] == VDD and values["xpll.vctrl"] == 0.74
    assert values["band0"] == VDD and values["band1"] == 0 and values["band0_a"] == VDD
    assert values["xdrive_band0.a_27_47#"] == 0 and values["xdrive_band1.a_27_47#"] == VDD
    assert values["pfd_rst"] == VDD and values["pump_en"] == 0
    assert values["xpll.xbuf.ctl"] == 0.61
    assert values["xpll.ib"] == pytest.approx(VDD) and values["xpll.i"] == 0
    assert values["xpll.xring.ph1"] != values["xpll.xring.ph2"]


def test_settled_levels_are_means_of_the_last_span():
    time = np.linspace(0, 120e-9, 1201)
    waves = {f"v({node})": np.where(time < 100e-9, 0.0, 0.5) + 0.1 * np.sin(2 * np.pi * 1e9 * time) for node in loop.SLOW_NODES}
    levels = loop.settled_levels(time, waves)
    assert set(levels) == set(loop.SLOW_NODES)
    assert all(value == pytest.approx(0.5, abs=0.01) for value in levels.values())



def test_bank_plates_start_on_their_line_against_the_stage_output():
    time = np.linspace(0, 0.8e-6, 8001)
    swing = 0.675 + 0.675 * np.sin(2 * np.pi * 1.03e9 * time)
    waves = {f"v({output})": swing for output in set(loop.BANK_PLATES.values())}
    waves.update({f"v({plate})": 0.45 + 0.84 * swing + 1e-3 * np.cos(2 * np.pi * 3e9 * time) for plate in loop.BANK_PLATES})
    levels = loop.plate_levels(time, waves, VDD)
    assert set(levels) == set(loop.BANK_PLATES) and len(levels) == 15
    for plate, output in loop.BANK_PLATES.items():
        assert levels[plate] == pytest.approx(0.45 + 0.84 * VDD * loop.SET_NODES[output], abs=2e-3)
    waves["v(xpll.osc)"] = np.full(time.size, 0.1)
    with pytest.raises(loop.BenchError):
        loop.plate_levels(time, waves, VDD)


# LOGIC
def test_logic_refuses_a_missing_wrapper(tmp_path, monkeypatch):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "mash11.sv").write_text("module mash11; endmodule\n")
    monkeypatch.delenv("OMEL_COSIM", raising=False)
    with pytest.raises(loop.BenchError):
        loop.logic_sources(tmp_path)
    monkeypatch.setenv("OMEL_COSIM", "nowhere/omel_ctrl_cosim.sv")
    with pytest.raises(loop.BenchError):
        loop.logic_sources(tmp_path)


def test_logic_refuses_a_release_that_does_not_fit_in_ps(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.build_logic(setup(tmp_path), "free", 1.0)
    with pytest.raises(loop.BenchError):
        loop.build_logic(setup(tmp_path), "free", -1e-9)


# FREE RUNS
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


def test_divider_delay_is_read_from_the_edge_that_ends_each_division():
    time = np.arange(0, 200e-9, 5e-12)
    osc = VDD / 2 * (1 + np.sin(2 * np.pi * 1e9 * time))
    rising = np.arange(1, 200) * 1e-9
    feedback = rising[9::10] + 0.42e-9
    assert loop.divider_delay(time, osc, feedback) == pytest.approx(0.42e-9, abs=2e-12)


# SPLIT DECISION
def test_split_is_taken_when_the_early_rate_projects_past_the_budget():
    projection = {}
    watch = loop.decide_split(projection)
    assert watch("Total analysis time (seconds) = 150\npoints = 1.6e4\nend\n")
    assert projection["projected_s"] == pytest.approx(150 * loop.RUN / loop.PROJECT_AT)
    assert projection["timepoints"] == 16000
    assert not watch("Total analysis time (seconds) = 200\npoints = 1.6e4\nend\n")
    assert projection["projected_s"] == pytest.approx(2000)
    with pytest.raises(loop.BenchError):
        watch("points = 1.6e4\nend\n")


def test_watched_run_is_stopped_or_finished_as_the_watch_decides(tmp_path):
    deck = """watched rc
v1 a 0 pulse(0 1 0 1n 1n 5n 12n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
stop when time > 30n
tran 10p 100n
delete all
rusage time > marker.txt
let points = length(time)
print points >> marker.txt
echo end >> marker.txt
resume
rusage all
.endc
.end
"""
    seen = []
    run = spice.run_watched(deck, tmp_path, "rc", "marker.txt", lambda text: seen.append(text) or True)
    assert run is not None and run.timepoints > 0 and "points =" in seen[0]
    assert spice.run_watched(deck, tmp_path, "rc", "marker.txt", lambda text: False) is None


def test_watched_run_that_is_refused_goes_on_to_its_second_marker(tmp_path):
    deck = """watched rc, two markers
v1 a 0 pulse(0 1 0 1n 1n 5n 12n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
stop when time > 30n
tran 10p 1u
delete all
stop when time > 60n
rusage time > first.txt
let points = length(time)
print points >> first.txt
echo end >> first.txt
resume
delete all
wrdata part.dat v(b)
rusage time > second.txt
let points = length(time)
print points >> second.txt
echo end >> second.txt
resume
wrdata whole.dat v(b)
.endc
.end
"""
    assert spice.run_watched(deck, tmp_path, "rc", "first.txt", lambda text: False, until="second.txt") is None
    time, (wave,) = spice.read_table(tmp_path / "part.dat", 1)
    assert time[-1] == pytest.approx(60e-9, abs=0.1e-9)
    assert spice.watched_figures((tmp_path / "second.txt").read_text())["timepoints"] > \
        spice.watched_figures((tmp_path / "first.txt").read_text())["timepoints"]
    assert spice.run_watched(deck, tmp_path, "rc", "first.txt", lambda text: True, until="second.txt") is not None
    time, (wave,) = spice.read_table(tmp_path / "whole.dat", 1)
    assert time[-1] == pytest.approx(1e-6)


def test_watched_figures_refuse_a_marker_without_them():
    with pytest.raises(spice.SimulationError):
        spice.watched_figures("points = 12\nend\n")
    assert spice.watched_figures("Total analysis time (seconds) = 3.5\npoints = 1.2e3\nend\n") == {"cpu_s": 3.5, "timepoints": 1200}


def test_watched_run_without_its_marker_fails(tmp_path):
    deck = "no marker\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run_watched(deck, tmp_path, "plain", "marker.txt", lambda text: True)


# ANALYSIS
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
    figures, _, edges_ref, edges_fb = loop.analyse(time, ref_wave, fb_wave, vctrl, current, loop.Corner("tt", VDD), 50e-9,
                                                   lead + 2e-9)
    assert figures["lead_ps"] == pytest.approx(1600, abs=1)
    assert figures["lock_error_ps"] < 1
    assert figures["step_ps"] == pytest.approx(2000, abs=1)
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-3)
    assert figures["vctrl_ripple_mv"] == pytest.approx(20, rel=0.05)
    assert 500 < figures["settling_ns"] < 1000
    assert figures["settling_margin_ns"] > 0
    assert edges_ref.size == count and edges_fb.size == count


def test_analyse_sees_a_drifting_phase():
    count = 300
    reference = 60e-9 + loop.PERIOD * np.arange(count)
    drift = 1.6e-9 + 0.5e-12 * np.arange(count)  # 50 ps over the last 100 cycles
    feedback = reference + drift
    time = np.arange(0, reference[-1] + 8e-9, 10e-12)
    figures, *_ = loop.analyse(time, square(time, reference), square(time, feedback), np.full_like(time, 0.74),
                               np.full_like(time, -3e-3), loop.Corner("tt", VDD), 50e-9, 3.6e-9)
    assert figures["lock_error_ps"] == pytest.approx(18.75, abs=0.5)


def test_analyse_refuses_a_run_that_starts_ahead_of_its_lock():
    count = 300
    reference = 60e-9 + loop.PERIOD * np.arange(count)
    feedback = reference + 1.6e-9
    time = np.arange(0, reference[-1] + 8e-9, 10e-12)
    with pytest.raises(loop.BenchError):
        loop.analyse(time, square(time, reference), square(time, feedback), np.full_like(time, 0.74),
                     np.full_like(time, -3e-3), loop.Corner("tt", VDD), 50e-9, 1.0e-9)


def ten_cycle_waves(sign=1.0, wrong_division=None):
    """Waveforms of ten locked cycles: ring edges that follow the modulator, and a pump that corrects."""
    release = 55e-9
    ratios = mash.ratios(10, 19661, 40)
    period = loop.PERIOD / 10.3
    ends = np.cumsum(ratios) * period + 2e-9  # ring edge that ends each division, from the modulator's reset
    if wrong_division is not None:
        ends[wrong_division:] += period
    feedback = ends + 0.4e-9
    reference = np.round(feedback / loop.PERIOD) * loop.PERIOD - 1.5e-9
    reference = np.arange(reference[0], reference[-1] + 1e-12, loop.PERIOD)
    time = np.arange(0, feedback[-1] + 5e-9, 5e-12)
    osc_edges = np.arange(2e-9 - 40 * period, time[-1], period)
    osc = square(time, osc_edges, width=period / 2, ramp=20e-12)
    errors = feedback[np.searchsorted(feedback, reference - loop.PERIOD / 2)] - reference
    charge = np.cumsum(sign * 60e-6 * np.clip(errors, 0, None))  # charge after each reference edge
    after = np.searchsorted(reference + 1e-9, time, side="right") - 1
    zero = 0.84 + np.where(after >= 0, charge[np.clip(after, 0, None)], 0) / loop.C1
    waves = {"v(ref)": square(time, reference), "v(fb_clk)": square(time, feedback), "v(xpll.osc)": osc,
             "v(xpll.xfilter.zero)": zero, "v(xpll.vctrl)": zero.copy(), "v(xpll.vtune)": zero.copy(),
             "i(vdd)": np.full_like(time, -3.5e-3)}
    return time, waves, release


def test_ten_cycles_show_the_count_and_a_correction_of_the_right_sign():
    time, waves, release = ten_cycle_waves()
    figures = loop.ten_cycle_figures(time, waves, loop.Corner("tt", VDD), release, 10, 19661)
    assert figures["ten_cycle_pairs"] == loop.TEN_CYCLES
    assert figures["ten_cycle_count_errors"] == 0
    assert figures["ten_cycle_divisions"] >= loop.TEN_CYCLES - 1
    scale = (loop.C1 + loop.C2 + loop.C3) / loop.C1
    assert figures["ten_cycle_correction_ua"] == pytest.approx(60 * scale, rel=0.02)
    assert figures["ten_cycle_power_mw"] == pytest.approx(6.3, rel=1e-3)


def test_ten_cycles_see_a_wrong_sign_and_a_miscount():
    time, waves, release = ten_cycle_waves(sign=-1.0)
    assert loop.ten_cycle_figures(time, waves, loop.Corner("tt", VDD), release, 10, 19661)["ten_cycle_correction_ua"] < 0
    time, waves, release = ten_cycle_waves(wrong_division=12)
    assert loop.ten_cycle_figures(time, waves, loop.Corner("tt", VDD), release, 10, 19661)["ten_cycle_count_errors"] > 0


def test_oscillator_curve_follows_the_bench_scaled_to_the_loop():
    point = loop.LockPoint(8, 0.74, 146e6, 0.142, np.array([0.75, 0.85, 0.95]), np.array([1000e6, 1014e6, 1028e6]))
    volts, hertz = loop.oscillator_curve(point, 1.002)
    assert volts[0] == pytest.approx(0.44) and volts[-1] == pytest.approx(1.04)
    assert np.interp(0.85, volts, hertz) == pytest.approx(1014e6 * 1.002, rel=1e-6)
    falling = loop.LockPoint(8, 0.74, 146e6, 0.142, np.array([0.75, 0.85, 0.95]), np.array([1028e6, 1014e6, 1000e6]))
    with pytest.raises(loop.BenchError):
        loop.oscillator_curve(falling, 1.0)


def test_record_is_plain_json(tmp_path):
    loop.write_record(tmp_path / "record.json", band=np.int64(8), edges=np.array([1e-9, 2e-9]), run="lock")
    text = (tmp_path / "record.json").read_text()
    assert '"band": 8' in text and '"run": "lock"' in text and "1e-09" in text
