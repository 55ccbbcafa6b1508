import json
import math

import numpy as np
import pytest
from scipy import linalg

from omel import lock, mash, model

VOLTS = (0.45, 0.85, 1.25)
REFERENCE = 100e6


def table(kvco_per_v=0.16, bend=-0.02, special=None):
    """32 bands 4.6% apart, band 0 fastest; special = (band, Kvco/f) gives one band another gain."""
    rows = []
    for band in range(model.BANDS):
        slope = special[1] if special and special[0] == band else kvco_per_v
        centre = 1.44e9 / 1.046 ** band
        rows.append([centre * (1 + slope * (v - 0.85) + bend * (v - 0.85) ** 2) for v in VOLTS])
    return rows


def parameters(**changes):
    values = dict(corner="tt", vdd=1.8, temperature=25.0, icp_up=31e-6, icp_dn=31e-6, offset=4.65e-6, leak=0.0,
                  reset_width=300e-12, r1=15e3, c1=70e-12, c2=1.2e-12, r3=22.7e3, c3=0.5e-12, preset_tau=0.55e-6,
                  volts=VOLTS, table=table())
    values.update(changes)
    return model.LoopParameters(**values)


def charge(plant):
    p = plant.parameters
    return p.c2 * plant.vctrl + p.c1 * plant.zero + p.c3 * plant.vtune


# PARAMETERS
def test_frequency_and_gain_follow_the_table():
    p = parameters()
    centre = 1.44e9 / 1.046 ** 5
    assert p.frequency(5, 0.85) == pytest.approx(centre, rel=1e-12)
    assert p.frequency(5, 1.05) == pytest.approx(centre * (1 + 0.16 * 0.2 - 0.02 * 0.04), rel=1e-12)
    assert p.gain(5, 1.05) == pytest.approx(centre * (0.16 - 0.04 * 0.2), rel=1e-12)
    assert p.frequency(0, 0.85) > p.frequency(31, 0.85)


def test_a_table_of_some_bands_serves_those_bands_only():
    rows = table()
    full = parameters()
    some = parameters(table=[rows[8], rows[20]], bands=(8, 20))
    assert parameters(table=[rows[8]], bands=(8,)).frequency(8, 0.9) == pytest.approx(full.frequency(8, 0.9), rel=1e-12)
    assert some.frequency(20, 0.9) == pytest.approx(full.frequency(20, 0.9), rel=1e-12)
    assert some.gain(8, 0.7) == pytest.approx(full.gain(8, 0.7), rel=1e-12)
    assert some.lock_voltage(8, full.frequency(8, 1.0)) == pytest.approx(1.0, abs=1e-9)
    plant = model.Plant(some, 20, 0.85)
    assert plant.band == 20 and plant.frequency == pytest.approx(full.frequency(20, 0.85), rel=1e-12)
    with pytest.raises(model.ModelError):
        some.frequency(9, 0.85)
    with pytest.raises(model.ModelError):
        model.Plant(some, 9, 0.85)
    with pytest.raises(model.ModelError):
        parameters(table=[rows[8]], bands=(8, 20))
    with pytest.raises(model.ModelError):
        parameters(table=[rows[20], rows[8]], bands=(20, 8))


def test_a_table_of_nine_points_gives_the_local_gain():
    volts = tuple(np.linspace(0.45, 1.25, 9))

    def shape(v):
        return 1 + 0.16 * (v - 0.85) + 0.3 * (v - 0.85) ** 3

    rows = [[1.44e9 / 1.046 ** band * shape(v) for v in volts] for band in range(model.BANDS)]
    p = parameters(volts=volts, table=rows)
    centre = 1.44e9 / 1.046 ** 4
    assert p.frequency(4, volts[3]) == pytest.approx(rows[4][3], rel=1e-12)
    assert p.gain(4, 0.7) == pytest.approx(centre * (0.16 + 0.9 * 0.15 ** 2), rel=1e-9)
    assert p.lock_voltage(4, centre * shape(0.93)) == pytest.approx(0.93, abs=1e-9)
    assert p.frequency(4, np.array([0.5, 1.2])) == pytest.approx([p.frequency(4, 0.5), p.frequency(4, 1.2)], rel=1e-12)
    with pytest.raises(model.ModelError):
        p.lock_voltage(4, 3e9)


def test_scaled_multiplies_the_pump_only():
    p = parameters(icp_dn=33e-6, pulse_charge=-2.6e-15)
    q = p.scaled(1.5)
    assert (q.icp_up, q.icp_dn, q.offset, q.pulse_charge) == pytest.approx((46.5e-6, 49.5e-6, 6.975e-6, -3.9e-15))
    assert q.lead == pytest.approx(p.lead)
    assert (q.r1, q.c1, q.leak, q.table) == (p.r1, p.c1, p.leak, p.table)
    with pytest.raises(model.ModelError):
        p.scaled(0)


def test_lead_from_the_offset_and_the_mismatch():
    p = parameters(icp_up=30e-6, icp_dn=33e-6, offset=4.5e-6, reset_width=300e-12)
    assert p.lead == pytest.approx((4.5e-6 * 10e-9 + 3e-6 * 300e-12) / 30e-6)


@pytest.mark.parametrize("change", [{"icp_up": -1e-6}, {"c1": 0.0}, {"reset_width": -1e-12}, {"leak": math.nan},
                                    {"table": table()[:31]}, {"volts": (0.85, 0.45, 1.25)}])
def test_bad_parameters_are_refused(change):
    with pytest.raises(model.ModelError):
        parameters(**change)


def test_parameters_round_trip_through_a_file(tmp_path):
    p = parameters()
    path = tmp_path / "loop.json"
    path.write_text(json.dumps({"generated": "test", "parameters": p.to_dict()}))
    assert model.LoopParameters.load(path) == p


def test_missing_or_garbled_parameter_files_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.LoopParameters.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{parameters: ")
    with pytest.raises(model.ModelError):
        model.LoopParameters.load(tmp_path / "bad.json")
    data = parameters().to_dict()
    del data["r1"]
    (tmp_path / "short.json").write_text(json.dumps({"parameters": data}))
    with pytest.raises(model.ModelError):
        model.LoopParameters.load(tmp_path / "short.json")


def test_nominal_parameters_are_generated_at_tt():
    document = json.loads(model.NOMINAL.read_text())
    assert "Generated by omel.modelbench" in document["generated"]
    nominal = model.LoopParameters.nominal()
    assert nominal.corner == "tt" and len(nominal.table) == model.BANDS


# FILTER
def test_filter_matches_the_matrix_exponential_and_keeps_charge():
    p = parameters(leak=3e-6)
    plant = model.Plant(p, 10, 0.8, nodes=(0.8, 0.7, 0.9))
    plant.pump_en = False
    before = charge(plant)
    plant.advance(40e-9)

    g1, g3 = 1 / p.r1, 1 / p.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    capacitance = np.diag([p.c2, p.c1, p.c3])
    system = np.zeros((4, 4))
    system[:3, :3] = -np.linalg.solve(capacitance, conductance)
    system[0, 3] = 3e-6 / p.c2
    expected = linalg.expm(system * 40e-9) @ np.array([0.8, 0.7, 0.9, 1.0])
    assert [plant.vctrl, plant.zero, plant.vtune] == pytest.approx(expected[:3], abs=1e-12)
    assert charge(plant) - before == pytest.approx(3e-6 * 40e-9, rel=1e-9)


def test_preset_pulls_every_node_to_vmid_with_its_time_constant():
    p = parameters()
    plant = model.Plant(p, 10, 0.45)
    plant.preset, plant.pump_en = True, False
    plant.advance(p.preset_tau)
    for node in (plant.vctrl, plant.zero, plant.vtune):
        assert (node - p.vmid) / (0.45 - p.vmid) == pytest.approx(math.exp(-1), rel=1e-9)


# RING AND DIVIDER
def test_feedback_edge_at_constant_control_voltage():
    p = parameters()
    plant = model.Plant(p, 12, 0.9, time=1e-6)
    plant.pump_en = False
    plant.start_division(11)
    edge = plant.next_feedback()
    assert edge == pytest.approx(1e-6 + 11 / p.frequency(12, 0.9), abs=1e-16)
    assert plant.feedback_edge() == edge and plant.time == edge


def test_a_settling_bias_gains_the_cycles_of_its_time_constant():
    # At constant vtune the ring gains f (T - tau (1 - exp(-T / tau))) cycles in the T after bias_en.
    p = parameters()
    hertz, tau, span = p.frequency(12, 0.9), 0.3e-6, 2e-6
    plant = model.Plant(p, 12, 0.9, time=1e-6)
    plant.pump_en = False
    plant.settling = model.BiasSettling(1e-6, tau)
    cycles = 0
    while True:
        plant.start_division(11)
        if plant.next_feedback() > 1e-6 + span:
            break
        plant.feedback_edge()
        cycles += 11
    plant.advance(1e-6 + span)
    expected = hertz * (span - tau * (1 - math.exp(-span / tau)))
    # The share is taken afresh every MAX_SEGMENT, at the start of each piece: at most half a piece's
    # cycles early on each piece of the rise.
    assert cycles + plant.phase == pytest.approx(expected, abs=hertz * model.MAX_SEGMENT)
    assert plant.frequency == pytest.approx(hertz * (1 - math.exp(-span / tau)), rel=1e-12)


def test_bias_settling_within_a_share():
    settling = model.BiasSettling.within(2e-6, 1.8e-6, 0.005)
    assert settling(2e-6 + 1.8e-6) == pytest.approx(0.995, rel=1e-12)
    assert settling(1e-6) == settling.floor == settling(2e-6)
    with pytest.raises(model.ModelError):
        model.BiasSettling(0.0, 0.0)


def test_band_change_acts_from_the_present_time():
    p = parameters()
    plant = model.Plant(p, 12, 0.9)
    plant.pump_en = False
    plant.start_division(10)
    plant.advance(2e-9)
    plant.band = 13
    done = 2e-9 * p.frequency(12, 0.9)
    assert plant.next_feedback() == pytest.approx(2e-9 + (10 - done) / p.frequency(13, 0.9), abs=1e-16)


def cycles_to_the_edge(p, node):
    """The plant's next feedback edge after 10 cycles, and the cycles that a fine sampling of node gives up to it."""
    plant = model.Plant(p, 12, 0.9)
    plant.pump_en = False
    plant.start_division(10)
    edge = plant.next_feedback()
    check = model.Plant(p, 12, 0.9)
    check.pump_en = False
    steps = np.linspace(0, edge, 20001)
    volts = []
    for time in steps[1:]:
        check.advance(time)
        volts.append(getattr(check, node))
    hertz = p.frequency(12, np.concatenate(([0.9], volts)))
    return edge, np.trapezoid(hertz, steps)


def test_feedback_edge_follows_a_moving_control_voltage():
    _, cycles = cycles_to_the_edge(parameters(leak=2e-6), "vtune")
    assert cycles == pytest.approx(10, abs=1e-6)



# TUNING PATH IN TIME
def test_the_ring_control_lags_vtune_through_the_tuning_path():
    p = parameters(leak=3e-6, tune_pole=20e6, tune_delay=2e-9)
    lag = 1 / (2 * math.pi * 20e6) + 2e-9
    assert p.tune_lag == pytest.approx(lag, rel=1e-12) and parameters().tune_lag == 0
    plant = model.Plant(p, 10, 0.8, nodes=(0.8, 0.7, 0.9))
    assert plant.control == plant.vtune == 0.9
    plant.pump_en = False
    plant.advance(40e-9)

    g1, g3 = 1 / p.r1, 1 / p.r3
    conductance = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]])
    system = np.zeros((5, 5))
    system[:3, :3] = -np.linalg.solve(np.diag([p.c2, p.c1, p.c3]), conductance)
    system[0, 4] = 3e-6 / p.c2
    system[3, 2], system[3, 3] = 1 / lag, -1 / lag
    expected = linalg.expm(system * 40e-9) @ np.array([0.8, 0.7, 0.9, 0.9, 1.0])
    assert [plant.vctrl, plant.zero, plant.vtune, plant.control] == pytest.approx(expected[:4], abs=1e-12)


def test_under_preset_the_control_follows_vtune_as_a_first_order_lag():
    p = parameters(tune_pole=1 / (2 * math.pi * 50e-9))
    plant = model.Plant(p, 10, 0.45)
    plant.preset, plant.pump_en = True, False
    plant.advance(100e-9)
    share = 50e-9 / p.preset_tau
    expected = (math.exp(-100e-9 / p.preset_tau) - share * math.exp(-100e-9 / 50e-9)) / (1 - share)
    assert (plant.control - p.vmid) / (0.45 - p.vmid) == pytest.approx(expected, rel=1e-9)
    assert (plant.vtune - p.vmid) / (0.45 - p.vmid) == pytest.approx(math.exp(-100e-9 / p.preset_tau), rel=1e-9)


def test_the_feedback_edge_integrates_the_lagged_control():
    p = parameters(leak=2e-6, tune_pole=10e6, table=table(bend=0.0))
    edge, cycles = cycles_to_the_edge(p, "control")
    assert cycles == pytest.approx(10, abs=1e-6)

    # vtune rises with the leak, so the lagging ring gains its cycles later
    plain = model.Plant(parameters(leak=2e-6, table=table(bend=0.0)), 12, 0.9)
    plain.pump_en = False
    plain.start_division(10)
    assert edge > plain.next_feedback()


# DETECTOR AND PUMP
@pytest.mark.parametrize("reference_first", [True, False])
def test_detector_charge_in_either_order(reference_first):
    p = parameters(icp_up=30e-6, icp_dn=36e-6, offset=4e-6, reset_width=350e-12)
    plant = model.Plant(p, 10, 0.85)
    plant.start_division(10)
    before = charge(plant)
    edge_guess = plant.next_feedback()
    if reference_first:
        reference = edge_guess - 1.2e-9
        plant.reference_edge(reference)
        edge = plant.feedback_edge()
        up, down = edge - reference + p.reset_width, p.reset_width
    else:
        edge = plant.feedback_edge()
        reference = edge + 0.9e-9
        plant.reference_edge(reference)
        up, down = p.reset_width, reference - edge + p.reset_width
    plant.advance(edge + 3e-9)
    expected = p.icp_up * up - p.icp_dn * down - p.offset * plant.time
    assert charge(plant) - before == pytest.approx(expected, rel=1e-9, abs=1e-20)
    assert not plant.up and not plant.dn


def test_reset_input_holds_the_detector_and_the_pump_enable_gives_the_leak():
    p = parameters(leak=-2e-9)
    plant = model.Plant(p, 10, 0.85)
    plant.pfd_rst = True
    plant.reference_edge(1e-9)
    assert not plant.up and plant.current == -p.offset
    plant.pfd_rst = False
    plant.reference_edge(2e-9)
    assert plant.up and plant.current == p.icp_up - p.offset
    plant.pump_en = False
    assert plant.current == -2e-9


def test_each_detector_cycle_adds_the_pulse_charge():
    p = parameters(pulse_charge=-3e-15, reset_width=300e-12)
    plant = model.Plant(p, 10, 0.85)
    plant.start_division(10)
    before = charge(plant)
    plant.reference_edge(1e-9)
    edge = plant.next_feedback()
    plant.feedback_edge()
    plant.advance(edge + 1e-9)
    expected = p.icp_up * (edge - 1e-9 + 300e-12) - p.icp_dn * 300e-12 - p.offset * (edge + 1e-9) - 3e-15
    assert charge(plant) - before == pytest.approx(expected, rel=1e-9)
    assert p.lead - parameters(reset_width=300e-12).lead == pytest.approx(3e-15 / p.icp_up, rel=1e-12)
    with pytest.raises(model.ModelError):
        parameters(pulse_charge=p.icp_up * p.period)


def test_the_locked_loop_settles_at_its_lead():
    p = parameters(icp_up=30e-6, icp_dn=33e-6, offset=4.5e-6)
    point = model.lock_point(p, 10.0)
    plant = model.Plant(p, point.band, point.vtune)
    plant.start_division(10)
    first = plant.next_feedback() - 1e-9
    references = first + p.period * np.arange(800)
    applied, edges = model.drive(plant, references, references[-1] + 1e-9, lambda time: 10)
    times, errors = lock.phase_errors(applied, edges, p.period)
    assert np.mean(errors[-100:]) == pytest.approx(p.lead, abs=2e-12)


# MISUSE
def test_misuse_is_refused():
    p = parameters()
    plant = model.Plant(p, 10, 0.85, time=5e-9)
    with pytest.raises(model.ModelError):
        plant.next_feedback()
    with pytest.raises(model.ModelError):
        plant.advance(1e-9)
    for ratio in (3, 32, 10.5, True):
        with pytest.raises(model.ModelError):
            plant.start_division(ratio)
    plant.start_division(10)
    with pytest.raises(model.ModelError):
        plant.start_division(10)
    with pytest.raises(model.ModelError):
        plant.advance(plant.next_feedback() + 1e-9)
    with pytest.raises(model.ModelError):
        plant.band = 32
    with pytest.raises(model.ModelError):
        model.Plant(p, 10, 0.85, nodes=(0.85, 0.85))


# LINEAR LOOP
def test_transimpedance_matches_the_node_matrix():
    p = parameters()
    hertz = np.geomspace(1e3, 1e9, 40)
    assert np.allclose(model.transimpedance(p, hertz), model.impedances(p, hertz)[:, 2, 0], rtol=1e-10)


def test_phase_margin_of_a_plain_second_order_loop():
    p = parameters(c2=1e-18, c3=1e-18, r3=1e-3, reference_hz=1e15)
    degrees, hertz = model.phase_margin(p, 16e6)
    omega = 2 * math.pi * hertz
    assert p.icp_up * 16e6 * math.hypot(p.r1, 1 / (omega * p.c1)) / omega == pytest.approx(1, rel=1e-6)
    assert degrees == pytest.approx(math.degrees(math.atan(omega * p.r1 * p.c1)), abs=1e-3)


def test_half_cycle_delay_and_up_current_set_the_margin():
    fast = parameters(reference_hz=1e15)
    slow = parameters()
    degrees, hertz = model.phase_margin(slow, 16e6)
    assert model.phase_margin(fast, 16e6)[0] - degrees == pytest.approx(180 * hertz / 100e6, rel=1e-6)
    assert model.phase_margin(parameters(icp_dn=62e-6), 16e6) == (degrees, hertz)
    assert model.phase_margin(parameters(icp_up=62e-6), 16e6)[1] > 1.5 * hertz


def test_the_plant_follows_the_linear_loop_after_a_phase_step():
    p = parameters()
    point = model.lock_point(p, 10.0)
    plant = model.Plant(p, point.band, point.vtune)
    plant.start_division(10)
    references = plant.next_feedback() - p.lead + p.period * np.arange(1100)
    references[500:] -= 0.2e-9
    applied, edges = model.drive(plant, references, references[-1] + 1e-9, lambda time: 10)
    times, errors = lock.phase_errors(applied, edges, p.period)
    after = times >= references[500]
    response = (errors[after] - errors[450:500].mean()) / 0.2e-9
    linear = model.error_step(p, point.kvco_per_n, times[after] - references[500])
    assert response[0] == pytest.approx(1, abs=0.01)
    assert np.max(np.abs(response - linear)) < 0.08
    assert np.max(np.abs(response - linear)[times[after] - references[500] > 1e-6]) < 0.005
    assert np.min(response) < -0.05  # the loop overshoots


@pytest.mark.parametrize("band", [3, 28])
def test_worst_margin_is_found_in_any_band(band):
    p = parameters(table=table(special=(band, 0.45)))
    windows = [(0.65, 1.05)] * model.BANDS
    result = model.margin_over_bands(p, windows)
    points = model.gain_points(p, windows)
    margins = [model.phase_margin(p, point.kvco_per_n)[0] for point in points]
    assert result.degrees == pytest.approx(min(margins))
    assert result.worst.band == band and result.top.band == band
    assert result.worst.end == "high"


def test_a_tuning_pole_costs_its_phase_at_the_crossover():
    without = parameters()
    degrees, hertz = model.phase_margin(without, 16e6)
    with_pole = parameters(tune_pole=20e6)
    icp = model.icp_for_crossover(with_pole, 16e6, hertz)
    lowered, crossing = model.phase_margin(with_pole.scaled(icp / with_pole.icp_up), 16e6)
    assert crossing == pytest.approx(hertz, rel=1e-9)
    assert degrees - lowered == pytest.approx(math.degrees(math.atan(hertz / 20e6)), abs=1e-6)
    assert 2.5 < degrees - lowered < 3.5  # about 2.9 degrees near 1 MHz
    assert model.phase_margin(parameters(tune_pole=10e6), 16e6)[0] < model.phase_margin(with_pole, 16e6)[0]
    with pytest.raises(model.ModelError):
        parameters(tune_pole=0.0)
    with pytest.raises(model.ModelError):
        parameters(tune_pole=-20e6)


def test_the_tuning_pole_enters_the_loop_gain_and_the_step():
    p = parameters(tune_pole=20e6)
    hertz = np.geomspace(1e4, 1e8, 30)
    plain = model.open_loop(parameters(), 16e6, hertz)
    assert np.allclose(model.open_loop(p, 16e6, hertz), plain / (1 + 1j * hertz / 20e6), rtol=1e-12)
    times = np.linspace(0, 4e-6, 400)
    assert not np.allclose(model.error_step(p, 16e6, times), model.error_step(parameters(), 16e6, times), atol=1e-3)
    assert np.allclose(model.error_step(parameters(tune_pole=1e15), 16e6, times),
                       model.error_step(parameters(), 16e6, times), atol=1e-6)


def test_a_tuning_delay_costs_its_phase_and_the_pole_its_own():
    p = parameters(tune_pole=20e6, tune_delay=8e-9)
    degrees, hertz = model.phase_margin(p, 16e6)
    plain = parameters(reference_hz=1e15)
    icp = model.icp_for_crossover(plain, 16e6, hertz)
    reference, _ = model.phase_margin(plain.scaled(icp / plain.icp_up), 16e6)
    expected = math.degrees(math.atan(hertz / 20e6)) + 360 * hertz * (5e-9 + 8e-9)
    assert reference - model.phase_margin(p.scaled(model.icp_for_crossover(p, 16e6, hertz) / p.icp_up), 16e6)[0] == \
        pytest.approx(expected, abs=1e-6)
    with pytest.raises(model.ModelError):
        parameters(tune_delay=-1e-9)


def test_closed_loop_bandwidth_is_where_it_falls_3_db():
    p = parameters(tune_pole=30e6)
    bandwidth = model.closed_loop_bandwidth(p, 16e6)
    through = abs(model.closed_loop(p, 16e6, bandwidth)[0])
    assert through == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert abs(model.closed_loop(p, 16e6, 1.2 * bandwidth)[0]) < through
    assert model.closed_loop_bandwidth(p.scaled(0.5), 16e6) < bandwidth


def test_icp_for_crossover_puts_it_there():
    p = parameters()
    icp = model.icp_for_crossover(p, 17e6, 1.14e6)
    assert model.crossover(p.scaled(icp / p.icp_up), 17e6) == pytest.approx(1.14e6, rel=1e-6)


# MODULATOR
def plan_loop():
    """The architecture's loop: 15 kohm, 70 pF, 1.2 pF, 14 MHz third pole, Kvco/f 0.16/V, 1.14 MHz crossover."""
    p = parameters(table=table(kvco_per_v=0.16, bend=0.0))
    return p.scaled(model.icp_for_crossover(p, 0.16 * REFERENCE, 1.14e6) / p.icp_up)


def plan_point(ratio):
    return model.LockPoint(ratio, 0, 0.85, ratio * REFERENCE, 0.16 * REFERENCE * ratio)


def test_closed_form_holds_the_variance_of_a_first_difference():
    hertz = np.linspace(0, REFERENCE / 2, 200001)
    assert np.trapezoid(model.modulator_closed_form(hertz, REFERENCE), hertz) == pytest.approx(1 / 6, rel=1e-6)


def test_simulated_spectrum_holds_the_divider_phase_variance():
    phase = model.divider_phase(9, 0x8A3D, model.MODULATOR_CYCLES)
    hertz, density = model.modulator_spectrum(9, 0x8A3D, REFERENCE)
    assert np.sum(density) * (hertz[1] - hertz[0]) == pytest.approx(np.var(phase), rel=0.03)
    assert np.all(model.divider_phase(10, 0, 1000) == 0)


@pytest.mark.parametrize("n_frac, ours", [(0x8001, 9.14e-12), (0x9800, 10.28e-12)])
def test_modulator_term_against_the_closed_form(n_frac, ours):
    p = plan_loop()
    point = plan_point(8 + n_frac / mash.MODULUS)
    hertz, density = model.modulator_spectrum(8, n_frac, REFERENCE)
    simulated = model.modulator_jitter(p, point, hertz, density)
    grid = np.linspace(0, REFERENCE / 2, 65537)
    closed = model.modulator_jitter(p, point, grid, model.modulator_closed_form(grid, REFERENCE))
    assert closed == pytest.approx(9.6e-12, rel=0.02)
    assert simulated == pytest.approx(closed, rel=0.15)
    assert simulated == pytest.approx(ours, rel=0.02)


def test_half_is_a_single_tone_well_below_the_rest():
    p = plan_loop()
    hertz, density = model.modulator_spectrum(8, 0x8000, REFERENCE)
    assert model.modulator_jitter(p, plan_point(8.5), hertz, density) < 0.4 * 9.6e-12


def test_fraction_scan_covers_the_range_in_steps_of_a_256th():
    pairs = model.fraction_scan()
    assert len(pairs) == 769
    assert pairs[0] == (8, 0x8000) and pairs[-1] == (11, 0x8000) and pairs[1] == (8, 0x8100)
    assert (10, 0) in pairs


def test_scan_finds_the_worst_fraction():
    p = plan_loop()
    rows = model.scan_modulator(p, [(8, 0x8000), (8, 0x9800), (8, 0x8001)], cycles=1 << 17)
    assert max(rows, key=lambda row: row[2])[0] == (8, 0x9800)
    rows = model.scan_modulator(p, [(8, 0x9800), (8, 0x8000)], cycles=1 << 17)
    assert max(rows, key=lambda row: row[2])[0] == (8, 0x9800)


# WHOLE ESTIMATE
class Sources:
    def __init__(self, hertz, ring=0.0, pump=0.0, r1=0.0, r3=0.0, bias=0.0):
        self.frequency_hz = hertz
        self.levels = dict(ring=ring, pump=pump, r1=r1, r3=r3, bias=bias)

    def __getattr__(self, name):
        if name in ("ring", "bias"):
            return lambda f: self.levels[name] * 1e12 / np.asarray(f) ** 2  # white frequency noise, level at 1 MHz
        if name in ("pump", "r1", "r3"):
            return lambda f: np.full(np.shape(f), self.levels[name])
        raise AttributeError(name)

    def describe(self):
        return "synthetic"


def test_pump_noise_is_referred_to_the_input_below_the_loop():
    p = plan_loop()
    point = plan_point(10.0)
    transfer = model.source_transfers(p, point, np.array([10e3]))["pump"][0]
    assert transfer == pytest.approx((2 * math.pi * point.ratio / p.icp_up) ** 2, rel=0.02)


def test_oscillator_noise_passes_above_the_loop():
    p = plan_loop()
    transfers = model.source_transfers(p, plan_point(10.0), np.array([10e3, 50e6]))
    assert transfers["ring"][1] == pytest.approx(1, rel=0.03)
    assert transfers["ring"][0] < 1e-4


def test_resistor_noise_matches_a_series_source():
    p = plan_loop()
    point = plan_point(10.0)
    hertz = np.array([30e3, 1e6, 20e6])
    transfers = model.source_transfers(p, point, hertz)
    for name, resistor, ends in (("r1", p.r1, (0, 1)), ("r3", p.r3, (0, 2))):
        expected = []
        for f in hertz:
            # Nodal equations with the source in series: the resistor's current is (v_a - v_b - 1) / R.
            s = 2j * math.pi * f
            g1, g3 = 1 / p.r1, 1 / p.r3
            matrix = np.array([[g1 + g3, -g1, -g3], [-g1, g1, 0], [-g3, 0, g3]], complex) + s * np.diag([p.c2, p.c1, p.c3])
            drive = np.zeros(3, complex)
            drive[ends[0]], drive[ends[1]] = 1 / resistor, -1 / resistor
            vtune = np.linalg.solve(matrix, drive)[2]
            gain = p.icp_up * model.transimpedance(p, f) * point.kvco_per_n / s * np.exp(-s * p.period / 2)
            expected.append(abs(vtune * 2 * math.pi * point.kvco / s / (1 + gain)) ** 2)
        assert transfers[name] == pytest.approx(expected, rel=1e-9)


def test_estimate_adds_the_sources_and_checks_them():
    p = plan_loop()
    point = model.lock_point(p, 10.3)
    sources = Sources(point.hertz, ring=1e-9, pump=1e-22, r1=2.5e-16)
    estimate = model.jitter_estimate(p, point, (10, 19661), sources)
    assert set(estimate.seconds) == {"ring", "bias", "pump", "r1", "r3", "modulator"}
    assert estimate.seconds["bias"] == 0 and estimate.seconds["ring"] > 0
    assert estimate.total == pytest.approx(math.sqrt(sum(value ** 2 for value in estimate.seconds.values())))
    doubled = model.jitter_estimate(p, point, (10, 19661), Sources(point.hertz, ring=2e-9, pump=1e-22, r1=2.5e-16))
    assert doubled.seconds["ring"] == pytest.approx(math.sqrt(2) * estimate.seconds["ring"], rel=1e-9)
    with pytest.raises(model.ModelError):
        model.jitter_estimate(p, point, (10, 19661), Sources(1.2 * point.hertz))
    with pytest.raises(model.ModelError):
        model.jitter_estimate(p, point, (10, 19661), Sources(point.hertz, pump=-1e-22))

    class Missing(Sources):
        def __getattr__(self, name):
            if name == "r3":
                raise AttributeError(name)
            return super().__getattr__(name)

    with pytest.raises(model.ModelError):
        model.jitter_estimate(p, point, (10, 19661), Missing(point.hertz))


# PERIOD AND LONG-TERM JITTER
def white_frequency_noise(l_dbc=-100, offset=1e6):
    return lambda f: 2 * 10 ** (l_dbc / 10) * offset ** 2 / f ** 2


def test_period_jitter_is_112_fs_for_minus_100_at_1_mhz_on_2_ghz():
    assert model.period_jitter(-100, 1e6, 2e9) == pytest.approx(112e-15, rel=0.005)
    assert model.sigma_n(white_frequency_noise(), 2e9, 1) == pytest.approx(112e-15, rel=0.005)


def test_free_running_jitter_rises_as_the_root_of_n():
    first = model.sigma_n(white_frequency_noise(), 2e9, 1)
    for cycles in (4, 100, 2500):
        assert model.sigma_n(white_frequency_noise(), 2e9, cycles) == pytest.approx(first * math.sqrt(cycles), rel=1e-4)


def test_closed_loop_jitter_levels_at_the_loop_value():
    p = plan_loop()
    point = plan_point(10.0)
    free = white_frequency_noise(-100, 1e6)

    def locked(f):
        return free(f) / abs(1 + model.open_loop(p, point.kvco_per_n, f)) ** 2

    fosc = point.hertz
    variance = 2 * sum(model.integrate.quad(locked, low, high, epsabs=0, epsrel=1e-9, limit=500)[0]
                       for low, high in ((1, 1e5), (1e5, 1e7), (1e7, 1e9), (1e9, 1e12)))
    level = math.sqrt(variance) / (2 * math.pi * fosc)
    assert model.sigma_n(locked, fosc, 1) == pytest.approx(model.sigma_n(free, fosc, 1), rel=0.01)
    assert model.sigma_n(locked, fosc, 4) == pytest.approx(2 * model.sigma_n(locked, fosc, 1), rel=0.01)
    assert model.sigma_n(locked, fosc, 1e6) == pytest.approx(level, rel=0.02)
    assert model.sigma_n(locked, fosc, 1e6) < 0.1 * model.sigma_n(free, fosc, 1e6)


def test_sigma_n_refuses_nonsense():
    with pytest.raises(model.ModelError):
        model.sigma_n(white_frequency_noise(), 2e9, 0)
    with pytest.raises(model.ModelError):
        model.sigma_n(lambda f: 0.0, 2e9, 1)


# RELOCK
def settling_errors(times, lead=1.5e-9, start=3e-9, tau=1e-6):
    return lead + start * np.exp(-(times - times[0]) / tau) * np.cos(2 * math.pi * 0.3e6 * (times - times[0]))


@pytest.mark.parametrize("lock_after", [1e-6, 8e-6])
def test_relock_time_is_the_later_of_lock_and_settling(lock_after):
    times = 50e-6 + 10e-9 * np.arange(3000)
    errors = settling_errors(times)
    smooth = lock.moving_mean(errors, 10)
    outside = np.flatnonzero(np.abs(smooth - errors[-100:].mean()) > 100e-12)
    settled = times[9:][outside[-1] + 1] - 50e-6
    assert 3e-6 < settled < 5e-6
    assert model.relock_time(50e-6, 50e-6 + lock_after, times, errors) == pytest.approx(max(settled, lock_after))


def test_relock_time_needs_a_lock_and_a_settled_phase():
    times = 50e-6 + 10e-9 * np.arange(3000)
    with pytest.raises(model.ModelError):
        model.relock_time(50e-6, None, times, settling_errors(times))
    with pytest.raises(model.ModelError):
        model.relock_time(50e-6, 51e-6, times, settling_errors(times, tau=1e-3))


def run_with_gap(p, gap, rules=model.MonitorRules()):
    point = model.lock_point(p, 10.3)
    plant = model.Plant(p, point.band, point.vtune)
    modulator = mash.Mash11(10, 19661)
    monitor = model.Monitor(rules)
    plant.start_division(modulator.clock())
    first = plant.next_feedback() - p.lead
    before = first + p.period * np.arange(200)
    after = before[-1] + gap + p.period * np.arange(200)
    edges = []

    def feedback(plant, time):
        edges.append(time)
        monitor.feedback(plant, time)

    model.drive(plant, np.concatenate((before, after)), after[-1], lambda time: modulator.clock(hold=monitor.frozen),
                monitor.reference, feedback)
    return np.array(edges), before[-1], after[0], monitor


def test_monitor_tristates_after_two_empty_periods_and_declares_loss_after_eight():
    p = parameters()
    edges, last, back, monitor = run_with_gap(p, 1e-6)
    events = monitor.events
    after = edges[edges > last]
    assert events["first_empty"] == after[1]  # after[0] closes the period that held the last reference edge
    assert events["tristate_pins"] == after[1 + 1 + model.MonitorRules().latency]
    assert events["loss"] == after[8]
    present = edges[edges > back]
    assert events["return_seen"] == present[3]
    assert events["release_pins"] == present[3 + model.MonitorRules().latency]
    assert events["lock"] > events["release_pins"] + 4 * 32 * p.period - 1e-12


def test_a_single_empty_period_is_ignored():
    p = parameters()
    edges, last, back, monitor = run_with_gap(p, 1.5 * p.period)
    assert "tristate_pins" not in monitor.events and "loss" not in monitor.events and monitor.locked


def test_relock_within_its_limit_and_the_leak_moves_the_droop():
    results = {}
    for leak in (-50e-9, 50e-9):
        results[leak] = model.relock(parameters(leak=leak), 10, 19661, absence=10e-6, phases=2, after=25e-6)
    for result in results.values():
        assert 0.3e-6 < result.seconds < 10e-6
        assert 25e-9 < result.down_pulse < 40e-9
    total = 70e-12 + 1.2e-12 + 0.5e-12
    assert results[50e-9].droop - results[-50e-9].droop == pytest.approx(2 * 50e-9 * 10e-6 / total, rel=0.15)


# MODEL AGAINST TRANSISTORS
def test_division_ratios_count_from_the_modulator_reset():
    assert model.division_ratios(10, 19661, 0, 4) == [mash.RESET_RATIO, *mash.ratios(10, 19661, 3)]
    assert model.division_ratios(10, 19661, 5, 3) == list(mash.ratios(10, 19661, 7)[4:])


def test_step_response_starts_at_the_step_and_settles_at_the_lead():
    p = parameters()
    point = model.lock_point(p, 10.3)
    probe = model.Plant(p, point.band, point.vtune)
    probe.pfd_rst, probe.pump_en = True, False
    probe.start_division(10)
    edge = probe.next_feedback()
    release = edge + 25e-9
    references = edge + 2 * p.period + np.arange(600) * p.period - (p.lead + 2e-9)
    ratios = model.division_ratios(10, 19661, 1, 700)
    times, errors = model.step_response(p, point.band, (point.vtune,) * 3, edge, release, references, ratios[1:])
    assert errors[0] > p.lead + 1.5e-9
    assert lock.window_means(errors).mean() == pytest.approx(p.lead, abs=15e-12)
    with pytest.raises(model.ModelError):
        model.step_response(p, point.band, (point.vtune,) * 3, edge, release, references, ratios[1:50])


def test_model_error_is_the_largest_gap_of_the_smoothed_errors():
    times = 1e-6 + 10e-9 * np.arange(300)
    transistor = settling_errors(times)
    assert model.model_error_pct(times, transistor, times, transistor, 2e-9) == 0
    model_errors = transistor.copy()
    model_errors[100:150] += 0.3e-9
    assert model.model_error_pct(times, transistor, times, model_errors, 2e-9) == pytest.approx(15)
    assert model.model_error_pct(times, model_errors, times, transistor, -2e-9) == pytest.approx(15)
    assert model.model_error_pct(times[5:], transistor[5:], times[:-5], model_errors[:-5], 2e-9) == pytest.approx(15)


def test_model_error_refuses_unmatched_runs():
    times = 1e-6 + 10e-9 * np.arange(300)
    errors = settling_errors(times)
    with pytest.raises(model.ModelError):
        model.model_error_pct(times, errors, times + 3e-9, errors, 2e-9)
    with pytest.raises(model.ModelError):
        model.model_error_pct(times, errors, times, errors, 0.0)
    with pytest.raises(model.ModelError):
        model.model_error_pct(times, errors, np.delete(times, 100), np.delete(errors, 100)[:-1], 2e-9)
    with pytest.raises(model.ModelError):
        gapped = np.delete(np.arange(300), 150)
        model.model_error_pct(times[gapped], errors[gapped], times, errors, 2e-9)


# MODEL BENCH
def test_bench_prints_no_missing_figure(capsys):
    from omel import blocks, modelbench

    modelbench.show("relock_us", 2.5e-6, 1e6)
    assert capsys.readouterr().out == "relock_us = 2.5\n"
    for value in (math.nan, math.inf):
        with pytest.raises(blocks.BlockError):
            modelbench.show("jitter_ps", value, 1e12)


def test_bench_writes_parameters_that_load_and_say_they_are_generated(tmp_path):
    from omel import modelbench

    p = parameters()
    point = model.lock_point(p, 10.3)
    path = tmp_path / "nominal_tt.json"
    modelbench.write_parameters(p, point, path)
    assert model.LoopParameters.load(path) == p
    document = json.loads(path.read_text())
    assert document["generated"].startswith("Generated by omel.modelbench") and "make nominal" in document["generated"]
    assert document["lock_point"]["band"] == point.band


def test_bench_plots_the_phase_noise_by_source(tmp_path):
    from omel import modelbench

    p = plan_loop()
    point = model.lock_point(p, 10.3)
    estimate = model.jitter_estimate(p, point, (10, 19661), Sources(point.hertz, ring=1e-9, pump=1e-22, r1=2.5e-16),
                                     cycles=1 << 17)
    modelbench.plot_phase_noise(estimate, "tt", tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").read_bytes()[:4] == b"\x89PNG"


def test_bench_finds_the_jitter_corners_in_the_limits(tmp_path):
    from omel import blocks, modelbench

    assert modelbench.jitter_corners() == {"ss"}
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'
                    '[[spec]]\nname = "jitter"\nfigure = "model.jitter_ps"\n')
    assert modelbench.jitter_corners(path) == {"tt", "ss"}
    path.write_text('[[corner]]\nname = "tt"\n[[spec]]\nname = "relock"\nfigure = "model.relock_us"\n')
    with pytest.raises(blocks.BlockError):
        modelbench.jitter_corners(path)
    with pytest.raises(blocks.BlockError):
        modelbench.jitter_corners(tmp_path / "missing.toml")
