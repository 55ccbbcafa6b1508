from pathlib import Path

from omel import crossings

TABLE = Path(__file__).parent / "cases" / "crossings_table.md"


def test_rows_are_named_and_kept_to_their_crossing():
    assert crossings.rows(TABLE, "ss_cold") == ["ref_spur -65.58 dBc against at most -35: met on the schematic"]
    assert crossings.rows(TABLE, "ff_hot") == ["vco_low 901.2 MHz against at most 850: FAIL"]
    assert crossings.rows(TABLE, "ss") == []


def test_a_missing_table_gives_no_rows(tmp_path):
    assert crossings.rows(tmp_path / "table.md", "ss_cold") == []


def test_the_loop_runs_start_first_and_then_the_likely_failures():
    runs = crossings.order(list(crossings.BENCHES), list(crossings.CROSSINGS))
    loops = [("loop", crossing) for crossing in crossings.CROSSINGS]
    first = [(run.bench, run.crossing) for run in runs[:len(loops) + len(crossings.FIRST)]]
    assert first == loops + crossings.FIRST
    assert len(runs) == len(crossings.BENCHES) * len(crossings.CROSSINGS)
    assert len({(run.bench, run.crossing) for run in runs}) == len(runs)


def test_a_run_without_figures_has_failed():
    run = crossings.Run("divider", "ss_cold", exit_code=0)
    assert run.failed
    run.figures = {"count_errors": "0"}
    assert not run.failed


def test_a_sampled_row_is_marked_unjudged():
    run = crossings.Run("div2_start", "ss_cold", exit_code=0, cpu_min=0.7, wall_min=1.0, figures={"start_ns": "2.509"})
    line = crossings.table([run]).splitlines()[-1]
    assert "div2_start: sampled row, not judged nominally" in line
    assert "start_ns 2.509" in line


def test_the_reason_is_the_tool_line_not_the_figures():
    run = crossings.Run("quadrature", "ss_cold")
    stopped = "quadrature ss_cold: the command of bench quadrature had not finished after 10 minutes (patience = 3)"
    said = f"quadrature ss_cold: search_runs=8, transition_errors=0\n{stopped}\nNot a sign-off. Schematic of out_buffer\n"
    assert crossings.reason(said, run) == stopped
    assert crossings.reason("", run) == "no output"


def test_a_figure_with_a_note_is_read_and_a_garbled_one_is_not():
    text = "tune_pole_mhz = 23.6  (from its magnitude)\nband = 2\nlead = 3 ps\njitter_ps = nan\n"
    assert dict(crossings.VALUE.findall(text)) == {"tune_pole_mhz": "23.6", "band": "2"}
