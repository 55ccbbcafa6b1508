import os
import re
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/crossings/omel_crossings.toml"
SPECS = ("signoff/omel.limits.toml", "signoff/omel.toml")  # where the rows that the benches print are written
OUT = Path("build/crossings")

CROSSINGS = {
    "ss_cold": "ss devices, 1.71 V, -40 C, R and C high",
    "ff_hot": "ff devices, 1.71 V, 105 C, R and C low",
    "ss_rc_low": "ss devices, 1.71 V, 105 C, R and C low",
    "ff_rc_high": "ff devices, 1.89 V, -40 C, R and C high",
}


@dataclass
class Bench:
    blocks: str
    figures: tuple
    options: tuple = ()
    cores: int = 1
    sampled: str = ""  # a sampled row that --samples 0 leaves out
    environment: dict = field(default_factory=dict)


# The ring bench runs two ngspice processes side by side, so it takes both cores of the default budget.
# The quadrature bench runs its own nominal search, since its table of nominal points holds the
# locked corners only.
BENCHES = {
    "ring": Bench("bias_ref, vco_v2i, vco_ring, vco_buf",
                  ("f_low_mhz", "f_high_mhz", "overlap_pct", "step_max_pct", "kvco_min_per_v", "kvco_max_per_v",
                   "win_lo_min_v", "win_hi_max_v", "bands_outside_window"), cores=2),
    "divider": Bench("tspc23", ("ring_top_mhz", "clock_top_mhz", "control_top_ns", "count_errors_lock",
                                "count_errors_top", "fb_clk_runts_top", "count_errors")),
    "pump": Bench("ref_buffer, pfd, charge_pump, loop_filter",
                  ("band", "vlock_v", "kvco_per_v", "icp_up_ua", "icp_dn_ua", "offset_pct", "mismatch_pct",
                   "leak_low_na", "leak_high_na", "lead_ps", "spur_dbc")),
    "div2_start": Bench("div2_latch, clock_gate", ("start_850_high_ns", "start_850_low_ns", "start_1150_high_ns",
                                                    "start_1150_low_ns", "start_ns"), ("--samples", "0"),
                        sampled="div2_start"),
    "gate_arrivals": Bench("clock_gate", ("set_delay_min_ns", "set_delay_max_ns", "close_periods_max", "hold_edges",
                                          "order_errors", "held_end_v_max", "unshown", "misses", "min_pulse_pct"), cores=3),
    "quadrature": Bench("out_buffer", ("band_low", "band_high", "osc_mhz_low", "osc_mhz_high", "error_deg"),
                        ("--samples", "0"), sampled="quadrature", environment={"OMEL_QUADRATURE_SEARCH": "1"}),
    "bias_start": Bench("bias_ref", ("pump_start_max_us", "vco_start_max_us", "start_max_us", "pump_min_ua",
                                     "vco_min_ua", "ibias_r1_mv")),
    "pump_start": Bench("bias_ref, charge_pump", ("op_bias_ua", "op_vcas_v", "fast_bias_ua", "slow_bias_ua", "late_bias_ua",
                                                  "late_vcas_v", "start_ratio")),
    "band_hold": Bench("bias_ref, vco_v2i, vco_ring, vco_buf", ("drift_max_pct", "margin_v"), cores=2),
    "model": Bench("every analog block (loop model)",
                   ("band", "vlock_v", "icp_up_ua", "kvco_per_v", "tune_pole_mhz", "tune_delay_ns", "phase_margin_deg",
                    "pm_worst_band", "top_crossover_mhz", "top_bandwidth_mhz", "relock_us", "mash_worst_ps", "jitter_ps"),
                   cores=2, environment={"OMEL_MODEL_JITTER": "1"}),
}
# The loop bench is the whole transistor loop, about 45 CPU minutes a crossing (three hours over the four),
# so its runs start first: they set the length of the sweep.
BENCHES["loop"] = Bench("every block (whole transistor loop)",
                        ("band", "lock_error_ps", "model_error_pct", "lead_ps", "power_mw", "split"))

# The likeliest failures run first, so a run cut short still has them.
FIRST = [("divider", "ss_cold"), ("div2_start", "ss_cold"), ("ring", "ff_hot"), ("divider", "ff_hot"),
         ("pump", "ss_rc_low"), ("pump", "ff_rc_high")]

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+\(.*\))?\s*$", re.M)


@dataclass
class Run:
    bench: str
    crossing: str
    exit_code: int = -1
    cpu_min: float = float("nan")
    wall_min: float = float("nan")
    figures: dict = field(default_factory=dict)
    rows: list = field(default_factory=list)
    error: str = ""

    @property
    def failed(self):
        return self.exit_code != 0 or not self.figures

    @property
    def folder(self):
        return OUT / f"{self.bench}.{self.crossing}"

    def command(self):
        return ["signoff", "sim", CONFIG, self.bench, "--corner", self.crossing, "--out", str(self.folder),
                *BENCHES[self.bench].options]


def order(benches, crossings):
    longest = [("loop", crossing) for crossing in crossings if "loop" in benches]
    chosen = longest + [(bench, crossing) for bench, crossing in FIRST if bench in benches and crossing in crossings]
    rest = [(bench, crossing) for crossing in crossings for bench in benches if (bench, crossing) not in chosen]
    return [Run(bench, crossing) for bench, crossing in chosen + rest]


# RUNS
def run_all(runs, cores):
    """Start each run, in order, as soon as its cores fit the budget; a run larger than the budget runs alone."""
    waiting, going = list(runs), {}
    while waiting or going:
        while waiting:
            used = sum(BENCHES[run.bench].cores for run in going.values())
            fits = [run for run in waiting if not going or used + BENCHES[run.bench].cores <= cores]
            if not fits:
                break
            run = fits[0]
            waiting.remove(run)
            run.folder.parent.mkdir(parents=True, exist_ok=True)
            with open(OUT / f"{run.bench}.{run.crossing}.log", "w") as log:
                process = subprocess.Popen(run.command(), stdout=log, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL, env={**os.environ, **BENCHES[run.bench].environment})
            run.wall_min = time.monotonic()
            going[process.pid] = run
            print(f"started: {' '.join(run.command())}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in going:
            continue
        run = going.pop(pid)
        run.exit_code = os.waitstatus_to_exitcode(status)
        run.cpu_min = (usage.ru_utime + usage.ru_stime) / 60
        run.wall_min = (time.monotonic() - run.wall_min) / 60
        read(run)
        state = "done" if not run.failed else f"failed (exit {run.exit_code})"
        print(f"{run.bench} at {run.crossing}: {state}, {run.cpu_min:.1f} CPU minutes, {run.wall_min:.1f} minutes",
              flush=True)
        if run.error:
            print(f"  {run.error}", flush=True)


def read(run):
    folders = sorted((run.folder / "spec" / run.bench).glob(f"{run.crossing}*"))
    logs = [folder / name for folder in folders for name in ("command.log", "run.log") if (folder / name).is_file()]
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    found = dict(VALUE.findall(text))
    run.figures = {name: f"{float(found[name]):.4g}" for name in BENCHES[run.bench].figures if name in found}
    run.rows = rows(run.folder / "spec" / "table.md", run.crossing)
    missed = any(": missed" in row for row in run.rows)
    if run.failed and not (missed and run.figures):
        run.error = reason((OUT / f"{run.bench}.{run.crossing}.log").read_text(errors="replace"), run)


def reason(said, run):
    """The line of signoff's output that says why a run failed; its figure summary is left out."""
    summary = f"{run.bench} {run.crossing}: "
    lines = [line.strip() for line in said.splitlines() if line.strip()]
    found = [line for line in lines if re.search(r"exited with|had not finished|bench: |error|failed", line, re.I)
             and not (line.startswith(summary) and all(re.fullmatch(r"\w+=\S+", part)
                                                       for part in line[len(summary):].split(", ")))]
    return (found or lines or ["no output"])[-1][:300]


def row_names(paths=SPECS):
    """Row names by the words that signoff's table shows for them."""
    names = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                names[spec.get("about", spec["name"])] = spec["name"]
    return names


def rows(table, crossing, names=None):
    """Row, figure, limit and status of each row that signoff judged at the crossing."""
    if not table.is_file():
        return []
    names = row_names() if names is None else names
    found = []
    for line in table.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] == "Row" or set(cells[0]) <= {"-"}:
            continue
        about, limit, worst, unit, where, *_, status = cells
        if crossing in where.split(", "):
            figure = f"{worst} {unit}".strip()
            found.append(f"{names.get(about, about)} {figure} against {limit}: {status}")
    return found


# TABLE
def table(runs):
    lines = ["| block | bench | crossing | figures | rows | CPU min | min |", "|---|---|---|---|---|---|---|"]
    for run in runs:
        figures = ", ".join(f"{name} {value}" for name, value in run.figures.items()) or "none"
        if run.error:
            figures += f"; failed: {run.error}"
        judged = "; ".join(run.rows) or ("no row" if not BENCHES[run.bench].sampled
                                         else f"{BENCHES[run.bench].sampled}: sampled row, not judged nominally")
        lines.append(f"| {BENCHES[run.bench].blocks} | {run.bench} | {run.crossing} | {figures} | {judged} "
                     f"| {run.cpu_min:.1f} | {run.wall_min:.1f} |")
    return "\n".join(lines) + "\n"
