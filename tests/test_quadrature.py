import json

import numpy as np
import pytest

from omel import quadrature as quad

SUPPLY = 1.8
PERIOD = 2e-9  # output
EDGE = 40e-12
STEP = PERIOD / 800


def square(time, rise, high, period=PERIOD):
    """A clock whose edges, EDGE long, are centred on rise plus whole periods and high later."""
    phase = np.mod(time - rise + EDGE / 2, period) - EDGE / 2
    corners = [-EDGE / 2, EDGE / 2, high - EDGE / 2, high + EDGE / 2, period - EDGE / 2]
    return SUPPLY * np.interp(phase, corners, [0, 1, 1, 0, 0])


def phases(offsets=(0, 0, 0, 0), duties=(50, 50, 50, 50), cycles=12, order=quad.PHASES):
    """The four outputs a quarter period apart plus offsets (degrees), with duties (percent)."""
    time = np.arange(0, cycles * PERIOD, STEP)
    waves = {}
    for index, phase in enumerate(order):
        rise = 0.1 * PERIOD + (index * 90 + offsets[index]) / 360 * PERIOD
        waves[phase] = square(time, rise, duties[index] / 100 * PERIOD)
    return time, waves


# SPACING
def test_ideal_quadrature():
    time, waves = phases()
    found = quad.spacing(time, waves, SUPPLY / 2, count=8)
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    assert list(found.rising.values()) == pytest.approx([90] * 4, abs=1e-3)
    assert list(found.falling.values()) == pytest.approx([90] * 4, abs=1e-3)
    assert list(found.duty.values()) == pytest.approx([50] * 4, abs=1e-3)
    assert found.error[0] == pytest.approx(0, abs=1e-3)


def test_known_spacing_and_duty():
    time, waves = phases(offsets=(0, 3, -1, 2), duties=(48, 50, 51, 49.5))
    found = quad.spacing(time, waves, SUPPLY / 2, count=8)
    assert list(found.rising.values()) == pytest.approx([93, 86, 93, 88], abs=1e-3)
    # a falling edge moves by the duty error: 3.6 degrees for each percent
    falls = [90 * index + offset + 3.6 * (duty - 50) for index, (offset, duty) in enumerate(zip((0, 3, -1, 2), (48, 50, 51, 49.5)))]
    expected = [falls[1] - falls[0], falls[2] - falls[1], falls[3] - falls[2], 360 + falls[0] - falls[3]]
    assert list(found.falling.values()) == pytest.approx(expected, abs=1e-3)
    assert list(found.duty.values()) == pytest.approx([48, 50, 51, 49.5], abs=1e-3)
    assert found.error == (pytest.approx(expected[0] - 90, abs=1e-3), ("fall", "clk_0", "clk_90"))


@pytest.mark.parametrize("offsets,worst", [((0, 3, 1, 0), ("clk_0", "clk_90")), ((0, 0, 1, -2), ("clk_180", "clk_270"))])
def test_worst_pair_in_either_order(offsets, worst):
    time, waves = phases(offsets=offsets)
    error, (_, first, second) = quad.spacing(time, waves, SUPPLY / 2, count=8).error
    assert (first, second) == worst
    assert error == pytest.approx(3, abs=1e-3)


def test_swapped_phases_read_far_from_90():
    time, waves = phases(order=("clk_0", "clk_270", "clk_180", "clk_90"))
    assert quad.spacing(time, waves, SUPPLY / 2, count=8).error[0] == pytest.approx(180, abs=1e-3)


def test_a_phase_at_another_rate_fails():
    time, waves = phases()
    waves["clk_180"] = square(time, 0.6 * PERIOD, PERIOD / 4, period=PERIOD / 2)
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)


def test_missing_edges_fail():
    time, waves = phases()
    waves["clk_90"] = np.where(time > 5 * PERIOD, 0.0, waves["clk_90"])
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)
    time, waves = phases(cycles=5)
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)


def test_garbled_input_fails():
    time, waves = phases()
    del waves["clk_270"]
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)
    time, waves = phases()
    waves["clk_180"] = waves["clk_180"].copy()
    waves["clk_180"][100] = np.nan
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)
    time, waves = phases()
    waves["clk_0"] = waves["clk_0"][:-1]
    with pytest.raises(quad.QuadratureError):
        quad.spacing(time, waves, SUPPLY / 2, count=8)


# DUTY AND AVERAGE
def test_duty_and_average_of_a_known_clock():
    time = np.arange(0, 20 * PERIOD, STEP)
    wave = square(time, 0.3 * PERIOD, 0.3 * PERIOD)
    assert quad.duty(time, wave, SUPPLY / 2, 10, "clk") == pytest.approx(30, abs=1e-3)
    start, stop = quad.window(time, wave, SUPPLY / 2, 10, "clk")
    assert stop - start == pytest.approx(10 * PERIOD, rel=1e-6)
    assert quad.average(time, wave, start, stop) == pytest.approx(0.3 * SUPPLY, rel=1e-4)
    with pytest.raises(quad.QuadratureError):
        quad.duty(time, wave, SUPPLY / 2, 25, "clk")
    with pytest.raises(quad.QuadratureError):
        quad.average(time, wave, start, 30 * PERIOD)


def test_edge_skew_of_a_late_falling_clock():
    time = np.arange(0, 20 * PERIOD, STEP)
    clk = square(time, 0.0, 0.5 * PERIOD + 6e-12)
    clkb = square(time, 0.5 * PERIOD, 0.5 * PERIOD)
    assert quad.edge_skew(time, clk, clkb, SUPPLY / 2, 10, PERIOD / 4, rising=True) == pytest.approx(0, abs=STEP)
    assert quad.edge_skew(time, clk, clkb, SUPPLY / 2, 10, PERIOD / 4, rising=False) == pytest.approx(6e-12, abs=STEP)
    with pytest.raises(quad.QuadratureError):
        quad.edge_skew(time, clk, clkb, SUPPLY / 2, 30, 0.0, rising=True)


def test_a_stuck_clock_has_no_duty():
    time = np.arange(0, 20 * PERIOD, STEP)
    with pytest.raises(quad.QuadratureError):
        quad.duty(time, np.full(time.shape, SUPPLY), SUPPLY / 2, 4, "clk")


# OPERATING POINT
def test_integrator_offset_of_a_linear_integrator():
    def current(difference):
        return 20e-6 * (difference - 0.7e-3)

    step = quad.OFFSET_STEP
    assert quad.integrator_offset(current(step), current(-step)) == pytest.approx(0.7e-3, rel=1e-9)
    assert quad.integrator_offset(-current(step), -current(-step)) == pytest.approx(0.7e-3, rel=1e-9)
    with pytest.raises(quad.QuadratureError):
        quad.integrator_offset(1e-7, 1e-7)
    with pytest.raises(quad.QuadratureError):
        quad.integrator_offset(float("nan"), 1e-7)


def test_secant_finds_the_root_of_a_line():
    assert quad.secant([(0.5, 0.01)], 0.0, -0.5) == pytest.approx(0.52)
    assert quad.secant([(0.5, 0.01), (0.52, 0.002)], 0.0, -0.5) == pytest.approx(0.525)
    assert quad.secant([(0.5, 0.01), (0.501, 0.002)], 0.0, -0.5, least=0.002) == pytest.approx(0.505)
    with pytest.raises(quad.QuadratureError):
        quad.secant([], 0.0, -0.5)


def test_frequency_guess_follows_the_inverse_line():
    measured = {code: 1 / (0.7e-9 + 0.012e-9 * code) for code in (16, 8)}
    assert quad.frequency_guess(measured, 4) == pytest.approx(1 / (0.7e-9 + 0.048e-9))
    assert quad.frequency_guess({}, 4) is None
    single = quad.frequency_guess({16: 840e6}, 0)
    assert single == pytest.approx(840e6 * (1 + quad.SPAN_GUESS * 16 / 31))


# DECKS
def test_instances_follow_the_simulated_port_order(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_buf clk_div clkb clk osc vss vdd\n.ends vco_buf\n")
    lines = quad.by_name(["xbuf vdd_buf 0 osc clk clkb clk_div vco_buf", "cclk clk 0 20f"], netlist)
    assert lines == ["xbuf clk_div clkb clk osc 0 vdd_buf vco_buf", "cclk clk 0 20f"]
    netlist.write_text(".subckt vco_buf vdd vss osc clk clkb\n.ends vco_buf\n")
    with pytest.raises(quad.QuadratureError):
        quad.by_name(["xbuf vdd_buf 0 osc clk clkb clk_div vco_buf"], netlist)


def test_the_circuit_releases_preset_and_clocks_the_divider_from_clk_div(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} {ports}\n.ends {cell}\n" for cell, ports in (
        ("bias_ref", "vdd vss en ibias_pump ibias_vco"), ("vco_v2i", "vdd vss vtune ibias preset vbn vbp vr"),
        ("vco_ring", "vdd vss vbn vbp vr band4 band3 band2 band1 band0 osc"), ("vco_buf", "vdd vss osc clk clkb clk_div"),
        ("clock_gate", "vdd vss i q ib qb gate_en preset gi gq gib gqb set"), ("tspc23", "vdd vss ck p mod_in ext ck_out mod_out"),
        ("out_buffer", "vdd vss in out"))))
    point = quad.Point(0.8, 0.65, 1.15e9, 0.85, {"vr": 1.3})
    text = quad.deck("header.spice", netlist, 5, point, 100, 8, 14, ("clk",), "run")
    assert "xquad vdd 0 clk clkb preset i q ib qb div2_quad" in text
    assert "xgate vdd 0 i q ib qb gate_en 0 gi gq gib gqb gate_set clock_gate" in text
    assert "xfirst vdd 0 clk_div 0 vdd vdd first_out first_mod tspc23" in text
    release = float(text.split("vpreset preset 0 pwl(0 {vdd} ")[1].split()[0])
    assert release == pytest.approx(quad.PRESET_CYCLES / point.hertz, rel=1e-4)
    assert release < 8 / point.hertz
    assert "cclk" not in text


# SAMPLES
def sample_log(error, shift=0.0):
    lines = [f"error_deg = {error}"]
    lines += [f"{name} = {shift + index * 0.01}" for index, name in enumerate(quad.ERROR_FIGURES)]
    lines += [f"{name} = {50 + shift}" for name in quad.DUTY_FIGURES]
    return "\n".join(lines) + "\n"


def test_samples_and_their_statistics(tmp_path):
    for number, error in enumerate((1.0, 2.0, 3.0), start=1):
        folder = tmp_path / quad.SAMPLE_FOLDER / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(sample_log(error, shift=error - 2))
    samples = quad.read_samples(tmp_path)
    assert [sample["error_deg"] for sample in samples["tt"]] == [1.0, 2.0, 3.0]
    row = quad.summary(samples)["tt"]
    assert row["error_mean_deg"] == pytest.approx(2.0)
    assert row["error_3sigma_deg"] == pytest.approx(5.0)
    assert row["mismatch_3sigma_deg"] == pytest.approx(3.0)
    assert row["systematic_deg"] == pytest.approx((len(quad.ERROR_FIGURES) - 1) * 0.01)


def test_a_sample_without_its_figures_fails(tmp_path):
    folder = tmp_path / quad.SAMPLE_FOLDER / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("quadrature bench: band 5: no operating point\n")
    with pytest.raises(quad.QuadratureError):
        quad.read_samples(tmp_path)
    with pytest.raises(quad.QuadratureError):
        quad.read_samples(tmp_path / "elsewhere")
    failed = []
    assert quad.read_samples(tmp_path, failed) == {}
    assert failed == [folder / "command.log"]


def test_row_values_are_read_from_values_csv(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\nquadrature,"tt, 3sigma of 20 samples",-0.5,deg,schematic\n'
        'quadrature,"tt, 3sigma of 20 samples",4.2,deg,schematic\nring,tt,1,MHz,schematic\n')
    assert quad.read_row(tmp_path) == {"tt, 3sigma of 20 samples": [-0.5, 4.2]}
    with pytest.raises(quad.QuadratureError):
        quad.read_row(tmp_path / "elsewhere")


# NOMINAL POINTS
def sources(root):
    for number, name in enumerate(quad.STAMPED):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"* source {number}\n")


def entry(tag, band, vtune):
    return {"target_mhz": quad.TARGETS[tag] / 1e6, "band": band, "vtune_v": vtune, "ctl_v": 0.6, "common_v": 0.9,
            "start_v": {node: 0.5 for node in quad.SLOW_NODES}, "osc_mhz": quad.TARGETS[tag] / 1e6 + 1}


def search_runs(root):
    stamp = quad.stamp(root)
    runs = {}
    for index, corner in enumerate(quad.POINTS_CORNERS):
        runs[corner] = {"corner": corner, "stamp": stamp, "netlist": "extracted",
                        "low": entry("low", 15 + index, 0.81 + index / 100), "high": entry("high", 5 - index, 0.93 - index / 100)}
    return runs


def write_table(root):
    sources(root)
    path = root / "points.json"
    path.write_text(json.dumps(quad.points_table(search_runs(root), root)))
    return path


def test_point_lookup_for_both_targets(tmp_path):
    path = write_table(tmp_path)
    assert list(json.loads(path.read_text()))[0] == "generated"
    points = quad.read_points("ss", path, tmp_path)
    assert (points["low"].band, points["low"].vtune) == (16, pytest.approx(0.82))
    assert (points["high"].band, points["high"].vtune) == (4, pytest.approx(0.92))
    assert points["high"].hertz == pytest.approx(1151e6)
    assert points["low"].start == {node: 0.5 for node in quad.SLOW_NODES}
    points = quad.read_points("ff", path, tmp_path)
    assert (points["low"].band, points["high"].band) == (17, 3)


def test_a_changed_source_makes_the_table_stale(tmp_path):
    path = write_table(tmp_path)
    (tmp_path / "spice" / "vco_v2i.spice").write_text("* resized\n")
    with pytest.raises(quad.QuadratureError, match=r"stale: spice/vco_v2i.spice.*make quadrature_points"):
        quad.read_points("tt", path, tmp_path)
    (tmp_path / "spice" / "vco_v2i.spice").unlink()
    with pytest.raises(quad.QuadratureError):
        quad.read_points("tt", path, tmp_path)


def test_a_missing_corner_fails(tmp_path):
    path = write_table(tmp_path)
    table = json.loads(path.read_text())
    del table["corners"]["ss"]
    path.write_text(json.dumps(table))
    assert quad.read_points("tt", path, tmp_path)["low"].band == 15
    with pytest.raises(quad.QuadratureError, match="no ss corner.*make quadrature_points"):
        quad.read_points("ss", path, tmp_path)
    runs = search_runs(tmp_path)
    del runs["ff"]
    with pytest.raises(quad.QuadratureError):
        quad.points_table(runs, tmp_path)


@pytest.mark.parametrize("garble", [
    lambda table: "{" + json.dumps(table)[:40],
    lambda table: json.dumps({"stamp": table["stamp"], "generated": table["generated"], "corners": table["corners"]}),
    lambda table: json.dumps([table]),
    lambda table: json.dumps({**table, "corners": {"tt": {"low": table["corners"]["tt"]["low"]}}}),
    lambda table: json.dumps({**table, "corners": {"tt": {**table["corners"]["tt"],
                                                          "low": {**table["corners"]["tt"]["low"], "band": 32}}}}),
    lambda table: json.dumps({**table, "corners": {"tt": {**table["corners"]["tt"],
                                                          "high": {**table["corners"]["tt"]["high"], "vtune_v": "0.9"}}}}),
    lambda table: json.dumps({**table, "corners": {"tt": {**table["corners"]["tt"],
                                                          "high": {**table["corners"]["tt"]["low"]}}}}),
    lambda table: json.dumps({**table, "corners": {"tt": {**table["corners"]["tt"],
                                                          "low": {**table["corners"]["tt"]["low"], "start_v": {}}}}}),
])
def test_a_garbled_table_fails(tmp_path, garble):
    path = write_table(tmp_path)
    path.write_text(garble(json.loads(path.read_text())))
    with pytest.raises(quad.QuadratureError):
        quad.read_points("tt", path, tmp_path)
    path.unlink()
    with pytest.raises(quad.QuadratureError, match="make quadrature_points"):
        quad.read_points("tt", path, tmp_path)


def test_search_runs_from_other_sources_or_the_schematic_fail(tmp_path):
    sources(tmp_path)
    runs = search_runs(tmp_path)
    (tmp_path / "layout" / "vco_ring.tcl").write_text("* redrawn\n")
    with pytest.raises(quad.QuadratureError):
        quad.points_table(runs, tmp_path)
    runs = search_runs(tmp_path)
    runs["tt"]["netlist"] = "schematic"
    with pytest.raises(quad.QuadratureError):
        quad.points_table(runs, tmp_path)


def test_frequency_beyond_the_limit_fails():
    quad.check_frequency(15, 0.8, 850e6 * 1.019, 850e6, 0.02)
    quad.check_frequency(15, 0.8, 850e6 * 0.981, 850e6, 0.02)
    with pytest.raises(quad.QuadratureError, match=r"\+2\.10%"):
        quad.check_frequency(15, 0.8, 850e6 * 1.021, 850e6, 0.02)
    with pytest.raises(quad.QuadratureError, match=r"-2\.10%"):
        quad.check_frequency(4, 0.9, 1150e6 * 0.979, 1150e6, 0.02)


# HELD RUNS
def held_waves(folder, name, ringing, bias=0.75, supply_node=1.0):
    step = 1 / (100 * 850e6)
    time = np.arange(0, 30 / 850e6, step)
    clock = square(time, 0.2e-9, 0.5 / 850e6, period=1 / 850e6) if ringing else np.full(time.shape, SUPPLY)
    levels = {node: bias if node in quad.BIAS_NODES else 1.0 for node in quad.SLOW_NODES}
    levels["vr"] = supply_node
    columns = [clock, SUPPLY - clock, clock] + [np.full(time.shape, levels[node]) for node in quad.SLOW_NODES]
    np.savetxt(folder / name, np.column_stack([value for column in columns for value in (time, column)]))


@pytest.mark.parametrize("first", ["still", "short", "supply", "settled"])
def test_a_run_left_still_by_the_transient_start_is_repeated(tmp_path, monkeypatch, first):
    names = []

    def run(text, folder, name, expect=()):
        names.append(name)
        bad = len(names) == 1
        held_waves(folder, name, ringing=not (bad and first == "still"), bias=0.5 if bad and first == "short" else 0.75,
                   supply_node=0.93 if bad and first == "supply" else 1.0)
        log = "Note: Transient op started\n" if bad else ""
        return quad.spice.Run(log, {"integrator_plus": 1e-6, "integrator_minus": -1e-6})

    forced = []
    monkeypatch.setattr(quad.spice, "run", run)
    monkeypatch.setattr(quad, "deck", lambda *arguments: forced.append(arguments[-1]) or "deck")
    start = {node: 0.75 if node in quad.BIAS_NODES else 1.0 for node in quad.SLOW_NODES}
    point = quad.Point(0.8, 0.7, 850e6, 0.9, start)
    held = quad.held_run("header", "cells", tmp_path, 15, point, 100, 10, 6, "held0")
    if first == "settled":
        assert names == ["held0"]
        return
    assert names == ["held0", "held0_retry1"]
    assert forced == [False, True]
    assert held.point.control == pytest.approx(0.7 + quad.START_NUDGE)
    assert held.hertz == pytest.approx(850e6, rel=1e-3)


def test_a_still_ring_without_the_transient_start_fails(tmp_path, monkeypatch):
    def run(text, folder, name, expect=()):
        held_waves(folder, name, ringing=False)
        return quad.spice.Run("", {"integrator_plus": 1e-6, "integrator_minus": -1e-6})

    monkeypatch.setattr(quad.spice, "run", run)
    monkeypatch.setattr(quad, "deck", lambda *arguments: "deck")
    with pytest.raises(quad.QuadratureError):
        quad.held_run("header", "cells", tmp_path, 15, quad.Point(0.8, 0.7, 850e6, 0.9, {}), 100, 10, 6, "held0")


def test_bias_nodes_are_forced_only_when_asked():
    values = {node: 0.5 for node in quad.SLOW_NODES}
    forced, hinted = quad.start_line(values).splitlines()
    assert "v(vbn)=0.50000" in forced and "v(xbias.sense)" not in forced and "v(xbuf.a)" not in forced
    assert "v(xbuf.a)=0.50000" in hinted
    forced, _ = quad.start_line(values, bias=True).splitlines()
    assert all(f"v({node})=0.50000" in forced for node in quad.BIAS_NODES)
