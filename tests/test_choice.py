import math
from pathlib import Path

import pytest

from omel import choice, model, ring
from tests.test_model import parameters

NETLIST = """* cells
.subckt charge_pump vdd vss up upb dn dnb en ibias vctrl
xnb nbx ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=16 mult=16 $ units
xdn_src ns ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m=40 mult=40
.ends charge_pump
.subckt loop_filter vdd vss vctrl vtune preset
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=64
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.34 l=24.34
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=97.5
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
.ends loop_filter
"""


def test_the_design_is_read_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    design = choice.read_design(path)
    assert design == choice.Design(16, 64.0, (30.0, 30.0), 97.5, 7.0, 24.34)
    assert design.mim_area == pytest.approx(2 * 900 + 24.34 ** 2 + 49)


@pytest.mark.parametrize("broken", ["m=16 mult=16", "w=1.41 l=64", "w=30 l=30\nxc1_2"])
def test_a_netlist_the_choice_cannot_scale_fails(tmp_path, broken):
    replacement = {"m=16 mult=16": "", "w=1.41 l=64": "w=2 l=64", "w=30 l=30\nxc1_2": "w=30 l=20\nxc1_2"}[broken]
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST.replace(broken, replacement, 1))
    with pytest.raises(choice.ChoiceError):
        choice.read_design(path)


def test_a_candidate_scales_each_measured_value():
    measured = parameters(icp_up=25e-6, r1=15e3, c1=3.6e-12, r3=22e3, c3=0.5e-12, tune_pole=20e6, tune_delay=5e-9)
    old = choice.Design(16, 64.0, (30.0, 30.0), 97.5, 7.0, 24.34)
    corner = choice.Corner("tt", measured, old, "run", "run")
    new = choice.Design(32, 128.0, (30.0,) * 4, 48.75, 14.0, 24.34)
    loop = corner.candidate(new)
    assert loop.icp_up == pytest.approx(12.5e-6)
    assert loop.r1 == pytest.approx(15e3 * (128 + choice.END_LENGTH) / (64 + choice.END_LENGTH))
    assert loop.r3 == pytest.approx(22e3 * (48.75 + choice.END_LENGTH) / (97.5 + choice.END_LENGTH))
    assert 29e3 < loop.r1 < 30e3 and 11e3 < loop.r3 < 11.2e3
    assert loop.c1 == pytest.approx(7.2e-12)
    scale = 3.6e-12 / (2 * choice.mim(30.0))
    assert loop.c3 == pytest.approx(0.5e-12 + scale * (choice.mim(14.0) - choice.mim(7.0)))
    assert (loop.tune_pole, loop.tune_delay, loop.period) == (20e6, 5e-9, measured.period)
    assert choice.mim(0.0) == 0 and choice.mim(30.0) == pytest.approx(2e-15 * 30.15 ** 2)


def test_the_candidate_loop_matches_the_model_with_the_same_values():
    measured = parameters(tune_pole=20e6, tune_delay=5e-9)
    corner = choice.Corner("tt", measured, choice.Design(16, 64.0, (30.0,), 97.5, 7.0, 24.34), "run", "run")
    loop = corner.candidate(corner.design)
    assert model.phase_margin(loop, 16e6) == pytest.approx(model.phase_margin(measured, 16e6), rel=1e-12)
    assert math.isclose(model.crossover(loop, 16e6), model.crossover(measured, 16e6), rel_tol=1e-12)


def test_runs_without_the_judged_corner_fail(tmp_path):
    with pytest.raises(choice.ChoiceError):
        choice.load_corners([tmp_path])
    with pytest.raises(choice.ChoiceError):
        choice.load_corners([tmp_path / "missing"])


def test_the_ring_benches_load_ibias_pump_as_the_pump_does(tmp_path):
    root = Path(__file__).resolve().parents[1]
    path = tmp_path / "cells.spice"
    path.write_text((root / "spice/charge_pump.spice").read_text() + (root / "spice/loop_filter.spice").read_text())
    design = choice.read_design(path)
    assert f"m={design.units} mult={design.units}" in ring.PUMP_LOAD
    assert design.mim_area <= choice.MIM_BUDGET
