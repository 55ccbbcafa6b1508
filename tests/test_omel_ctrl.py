import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import loop_cases  # noqa: E402
import runner  # noqa: E402
from omel import flow  # noqa: E402

BUILD = ROOT / "build" / "logic" / "tests"
COSIM = BUILD / "omel_ctrl_cosim.vvp"


# SYNTHESIS
def synthesise(top, sources, log):
    """The Makefile's rtl checks on any design; returns make's exit status and output."""
    log.parent.mkdir(parents=True, exist_ok=True)
    for stale in (log, log.with_name(log.name + ".part")):
        stale.unlink(missing_ok=True)
    done = subprocess.run(["make", "-s", f"TOP={top}", f"SOURCES={' '.join(map(str, sources))}", f"SYNTH={log}", str(log)],
                          cwd=ROOT, capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def test_omel_ctrl_synthesises_without_latch_or_undriven_net():
    log = BUILD / "synth_omel_ctrl.log"
    status, output = synthesise("omel_ctrl", sorted((ROOT / "rtl").glob("*.sv")), log)
    assert status == 0, output[-3000:]
    statistics = log.with_name(log.name + ".stat").read_text()
    cells = re.search(r"^\s+(\d+) cells$", statistics, re.M)
    flops = sum(int(count) for count in re.findall(r"^\s+(\d+)\s+\$_DFFE?_\w+$", statistics, re.M))
    assert cells and int(cells.group(1)) > 500, "no cell count in the statistics"
    assert flops > 200, f"only {flops} flip-flops: the state was optimised away"


@pytest.mark.parametrize("case, parts", [("latch", []), ("flop_latch", []), ("undriven", []),
                                         ("open_input", ["reset_sync"])])
def test_check_refuses_a_planted_fault(case, parts):
    sources = [ROOT / "tests" / "cases" / f"{case}.sv", *(ROOT / "rtl" / f"{part}.sv" for part in parts)]
    status, output = synthesise(case, sources, BUILD / f"synth_{case}.log")
    assert status != 0, f"{case} passed the synthesis checks"
    assert "ERROR" in output


def test_check_fails_on_a_missing_source():
    status, _ = synthesise("omel_ctrl", [ROOT / "rtl" / "nokit.sv"], BUILD / "synth_missing.log")
    assert status != 0


# RESET
def test_reset_leaves_no_unknown_output():
    result = runner.reset_test(BUILD)
    assert result["unknown_outputs"] == 0, result["unknown"]


# CO-SIMULATION WRAPPER
def compile_wrapper(release_ps):
    COSIM.parent.mkdir(parents=True, exist_ok=True)
    COSIM.unlink(missing_ok=True)
    parameters = {"N_INT": 10, "N_FRAC": 19661, "BAND": 8, "RELEASE_PS": release_ps}
    command = ["iverilog", "-g2012", "-s", "omel_ctrl_cosim", "-o", str(COSIM)]
    command += [f"-Pomel_ctrl_cosim.{name}={value}" for name, value in parameters.items()]
    command += ["benches/cosim/omel_ctrl_cosim.sv", *sorted(map(str, (ROOT / "rtl").glob("*.sv")))]
    subprocess.run(command, cwd=ROOT, check=True)
    assert COSIM.is_file(), "iverilog left no compiled wrapper, and d_cosim would wait forever"


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*([-+.\deE]+)\s*$", text, re.M)}


def test_wrapper_starts_locked_and_releases_on_time():
    compile_wrapper(203000)
    deck = (ROOT / "benches" / "cosim" / "omel_ctrl_smoke.sp").read_text()
    local = BUILD / "omel_ctrl_smoke.sp"
    delays = flow.control_delays("tt")
    deck = deck.replace(".param t_insert=200p", f".param t_insert={delays.insertion:.4e}")
    deck = deck.replace(".param t_clock_to_q=400p", f".param t_clock_to_q={delays.clock_to_output:.4e}")
    local.write_text(deck.replace("build/logic/omel_ctrl_cosim.vvp", str(COSIM.relative_to(ROOT)).lower()))
    done = subprocess.run(["ngspice", "-b", str(local)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    found = figures(done.stdout)
    for name in ("held_errors", "closed_errors", "band_errors", "mean_ratio", "pump_en_late", "pfd_rst_late"):
        assert name in found, f"the smoke deck printed no {name}"
    assert found["held_errors"] == 0, "pfd_rst or pump_en moved before the release"
    assert found["closed_errors"] == 0, "the wrapper did not hold the loop closed with the gate open"
    assert found["band_errors"] == 0
    assert abs(found["mean_ratio"] - 10.3) < 0.005
    assert abs(found["pump_en_late"]) < 20e-12 and abs(found["pfd_rst_late"]) < 20e-12


# LOGIC BENCH
def test_split_ratio():
    assert loop_cases.split_ratio(10.3) == (10, 19661)
    assert loop_cases.split_ratio(8.5) == (8, 32768)
    assert loop_cases.split_ratio(11.5 * 1.01) == (11, 40305)
    assert loop_cases.split_ratio(8.9999999999) == (9, 0)


def test_reference_schedule_skips_a_gap_and_delays_one_edge():
    reference = loop_cases.Reference(start=0.0)
    reference.gaps.append((25e-9, 55e-9))
    reference.late[1] = 1e-9
    times = [reference.pop() for _ in range(5)]
    assert times == pytest.approx([0.0, 11e-9, 20e-9, 60e-9, 70e-9], abs=1e-15)


def history(*entries):
    loop = loop_cases.Loop.__new__(loop_cases.Loop)
    loop.history = [(time, word) for time, word in entries]
    return loop


def test_pin_history_finds_the_right_edges():
    pump, gate = 1 << loop_cases.PUMP_EN, 1 << loop_cases.GATE_EN
    loop = history((1e-6, pump | gate), (2e-6, gate), (3e-6, pump | gate), (4e-6, pump))
    assert loop.first(loop_cases.PUMP_EN, 0, 1.5e-6) == 2e-6
    assert loop.first(loop_cases.GATE_EN, 0, 1.5e-6) == 4e-6
    assert loop.first(loop_cases.PUMP_EN, 1, 2.5e-6) == 3e-6
    assert loop.first(loop_cases.PUMP_EN, 1, 1.5e-6) == 1.5e-6  # already high
    assert loop.changes(loop_cases.PUMP_EN, 0, 3.5e-6) == [(1e-6, 1), (2e-6, 0), (3e-6, 1)]
    assert loop.first(loop_cases.GATE_EN, 0, 1.5e-6, 3.5e-6) is None
    assert loop.first(loop_cases.GATE_EN, 1, 0.5e-6) == 1e-6


def trials(counts):
    return [(index * 1e-6, band, count) for index, (band, count) in enumerate(counts)]


def test_predicted_band_follows_search_band():
    # count = 300 - 5 band: 8 is the last band at 256 or more, and 9 lies nearer
    assert loop_cases.predicted_band(trials([(16, 220), (8, 260), (12, 240), (10, 250), (9, 255)]))[0] == 9
    # 258 against 254: a tie keeps the faster band
    assert loop_cases.predicted_band(trials([(16, 200), (8, 258), (12, 230), (10, 245), (9, 254)]))[0] == 8
    # every trial slow: band 0 is tried last
    assert loop_cases.predicted_band(trials([(16, 150), (8, 200), (4, 220), (2, 230), (1, 240), (0, 250)]))[0] == 0


def test_predicted_band_needs_every_trial():
    assert loop_cases.predicted_band(trials([(16, 220), (8, 260), (12, 240)]))[0] is None


@pytest.mark.parametrize("text", [None, "{\"checks\": 3", "[1, 2]"])
def test_results_must_be_there_and_readable(tmp_path, text):
    path = tmp_path / "results.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(runner.BenchError):
        runner.read_results(path, tmp_path / "sim.log")


def test_midpoint_case_runs_around_the_model():
    result = runner.loop_bench(BUILD, ["midpoint"])
    assert result["checks"] == 2 and result["failures"] == 0, [entry for entry in result["results"] if not entry["passed"]]
