import argparse
import csv
import json
import math
import re
import shutil
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from fnmatch import fnmatchcase
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from omel import quadrature as quad  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})(?:\s+\((.*)\))?$")
ASSIGNMENT = re.compile(r"^\w+ = ")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ("Row", "Limit", "Unit", "Status")
MODEL_BENCHES = ("model",)
DRAWN_NAMES = {"vco_ring": "ring"}
IMAGES = "datasheet"  # folder beside the generated file, emptied on every run
NOT_MEASURED = "not measured"
NOT_RUN = "not run"

# Short names of the rows; a row not listed here is shown by its own description.
LABELS = {
    "vco_low": "lowest oscillator frequency",
    "vco_high": "highest oscillator frequency",
    "band_overlap": "smallest overlap of adjacent bands",
    "quadrature": "departure of adjacent phases from 90 degrees",
    "pulse_enable": "shortest output pulse through output enable",
    "pulse_ratio_step": "shortest output pulse through a 1% ratio step",
    "pulse_ref_loss": "shortest output pulse through reference loss and return",
    "relock": "relock after a 100 us reference absence",
    "phase_margin": "phase margin, every band",
    "jitter": "integrated jitter, 10 kHz to 50 MHz",
    "jitter_stretch": "integrated jitter, stretch",
    "ref_spur": "reference spur",
    "power": "supply power of the analog blocks in lock",
    "logic_power": "power of the routed logic",
    "lock_typical": "lock error on transistors, tt",
    "lock": "lock error on transistors",
    "model_agreement": "model against transistors, phase step",
    "logic_bench": "failed checks of the logic bench",
    "logic_reset": "outputs unknown after reset",
    "logic_setup": "setup slack of the routed logic",
    "logic_hold": "hold slack of the routed logic",
    "logic_routing": "routing violations of the logic",
    "divider_count": "miscounted divisions",
    "div2_start": "divide-by-two start from i = ib",
    "band_hold": "band held over supply and temperature",
    "bias_start": "bias_ref start from a supply ramp or enable",
    "pump_start": "pump bias 10 us after power-up, share of its operating point",
}

SEQUENCES = (
    ("pulse_enable", "Output enable",
     "When out_en is set in lock, the gate opens and the four outputs start in order, each from its own "
     "low phase."),
    ("pulse_ratio_step", "Ratio change",
     "A commit within 1.1% of the searched ratio keeps the band and the gate. The modulator takes the new "
     "ratio on one fb_clk edge, and the loop pulls in with the outputs running."),
    ("pulse_ref_loss", "Reference loss and return",
     "When the reference stops, the pump is tristated after two empty feedback periods and the loss is "
     "declared after eight, which stops the outputs in their low phases. When the reference returns, the "
     "loop relocks on the old band and the outputs restart after lock."),
    ("pulse_closing", "Band search from lock",
     "A commit more than 1.1% from the searched ratio, or a loss of lock, closes the gate and raises preset "
     "on the same reference edge. preset closes the gate through its synchroniser, and the gate sets the "
     "divide-by-two only about 40 ns later, once every output has stopped in its own low phase, and holds "
     "itself closed while preset is held."),
)

JITTER_SOURCES = {
    "bias": "oscillator bias path (vco_v2i and bias_ref)",
    "ring": "ring devices",
    "modulator": "modulator quantisation",
    "pump": "charge pump",
    "r1": "filter resistor R1",
    "r3": "filter resistor R3",
}

# Printed figures of the block and loop benches: bench, figure, label, unit.
BLOCK_FIGURES = (
    ("ring", "step_max_pct", "largest band step", "%"),
    ("ring", "kvco_per_v", "Kvco/f over every band's lock window", "1/V"),
    ("band_hold", "margin_v", "band hold margin inside 0.45 to 1.25 V", "V"),
    ("band_hold", "low_v", "lowest control voltage a held band needs", "V"),
    ("band_hold", "high_v", "highest control voltage a held band needs", "V"),
    ("band_hold", "drift_max_pct", "drift at a fixed band and control voltage", "%"),
    ("pump", "spur_quad_dbc", "reference spur at the outputs", "dBc"),
    ("pump", "mismatch_pct", "pump up/down mismatch, largest over the window", "%"),
    ("pump", "leak_low_na", "pump off leakage at 0.45 V", "nA"),
    ("pump", "leak_high_na", "pump off leakage at 1.25 V", "nA"),
)

LOOP_FIGURES = (
    ("model", "band", "band at the lock point", ""),
    ("model", "kvco_mhz_per_v", "Kvco at the lock point", "MHz/V"),
    ("model", "icp_up_ua", "pump current, up", "uA"),
    ("model", "icp_dn_ua", "pump current, down", "uA"),
    ("model", "offset_ua", "pump offset", "uA"),
    ("model", "r1_kohm", "R1", "kohm"),
    ("model", "c1_pf", "C1", "pF"),
    ("model", "c2_pf", "C2", "pF"),
    ("model", "icp_r1_v", "icp x R1", "V"),
    ("model", "crossover_mhz", "crossover at the lock point", "MHz"),
    ("model", "phase_margin_deg", "worst phase margin", "deg"),
    ("model", "pm_worst_band", "band of the worst phase margin", ""),
    ("model", "relock_us", "relock after 100 us without reference", "us"),
    ("model", "relock_down_pulse_ns", "down pulse before the pump is tristated", "ns"),
    ("model", "reset_width_ps", "detector reset width", "ps"),
    ("model", "jitter_ps", "integrated jitter, estimate from sensitivities and device noise", "ps"),
    ("loop", "ratio", "mean ratio of the lock run", ""),
    ("loop", "lock_error_ps", "lock error", "ps"),
    ("loop", "lead_ps", "lead in lock", "ps"),
    ("loop", "vctrl_lock_v", "control voltage in lock", "V"),
    ("loop", "settling_ns", "settling of the phase step to within 100 ps", "ns"),
    ("loop", "power_mw", "supply power in lock", "mW"),
    ("loop", "ten_cycle_count_errors", "miscounted divisions in ten cycles", ""),
    ("loop", "ten_cycle_correction_ua", "pump correction in ten cycles", "uA"),
    ("loop", "model_error_pct", "model against transistors", "%"),
)

# The part of the loop bench that makes each row's figure when the bench takes the split.
SPLIT_RUNS = {
    "lock_error_ps": "settling run (behavioural oscillator and dividers)",
    "power_mw": "ten reference cycles on transistors",
    "model_error_pct": "transistor run against the model",
}


class DatasheetError(RuntimeError):
    pass


# INPUTS
@dataclass
class Row:
    name: str
    figure: str
    corners: list
    stretch: bool
    about: str
    project: bool

    @property
    def bench(self):
        return self.figure.partition(".")[0]

    @property
    def printed(self):
        return self.figure.partition(".")[2]

    @property
    def label(self):
        return LABELS.get(self.name) or self.about or self.name


@dataclass
class Config:
    corners: list
    settings: list
    rows: list
    benches: dict
    cells: list
    drawn: list


def load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"configuration {path}: {error}") from error


def read_config(path):
    try:
        return config_from(path)
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"configuration {path}: a corner, row or bench lacks {error}") from error


def config_from(path):
    main = load_toml(path)
    includes = main.get("include", [])
    parts = [(load_toml(ROOT / include), False) for include in ([includes] if isinstance(includes, str) else includes)]
    parts.append((main, True))

    settings, rows = [], []
    for part, project in parts:
        settings += part.get("corner", [])
        rows += [Row(spec["name"], spec["figure"], spec.get("corners"), bool(spec.get("stretch")),
                     spec.get("about", ""), project) for spec in part.get("spec", [])]
    corners = [corner["name"] for corner in settings]
    if not corners or not rows:
        raise DatasheetError(f"configuration {path} names no corner or no row")
    for row in rows:
        row.corners = row.corners or corners

    benches = {bench["name"]: bench for bench in main.get("bench", [])}
    cells = main.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in main.get("cell", []) if "extracted" in cell]
    return Config(corners, settings, rows, benches, cells, drawn)


def read_report(folder):
    path = Path(folder, "report.json")
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"report {path}: {error}") from error
    if missing := [key for key in ("name", "verdict", "inputs", "checks") if key not in report]:
        raise DatasheetError(f"report {path} lacks {', '.join(missing)}")
    return report


def read_values(folder):
    """Figures by row, as (where, value, unit) in the order signoff wrote them."""
    path = Path(folder, "spec", "values.csv")
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"values {path}: {error}") from error
    reader = csv.reader(text.splitlines())
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"values {path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, line in enumerate(reader, 2):
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"values {path}:{number}: {len(line)} fields")
        row, where, value, unit, _ = line
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"values {path}:{number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"values {path}:{number}: {value!r} is not a finite number")
        values.setdefault(row, []).append((where, figure, unit))
    return values


def read_table(folder):
    """signoff's summary table by its Row column."""
    path = Path(folder, "spec", "table.md")
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    except OSError as error:
        raise DatasheetError(f"table {path}: {error}") from error
    cells = [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]
    if len(cells) < 2 or any(column not in cells[0] for column in TABLE_COLUMNS):
        raise DatasheetError(f"table {path}: no header with {', '.join(TABLE_COLUMNS)}")
    header, rows = cells[0], cells[2:]
    table = {}
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"table {path}: row {row[0]!r} has {len(row)} cells for {len(header)} columns")
        table[row[0]] = dict(zip(header, row))
    return table


def read_pending(path):
    pending = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"pending list {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, *reason = line.split(None, 1)
        if not reason:
            raise DatasheetError(f"pending list {path}:{number}: {key} has no reason")
        pending[key] = reason[0].strip()
    return pending


def read_printed(path):
    """name = number lines of a bench log, with the remark in parentheses that may follow."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if found := PRINTED.match(line.strip()):
            figures[found[1]] = (float(found[2]), found[3] or "")
        elif ASSIGNMENT.match(line.strip()):
            raise DatasheetError(f"{path}:{number}: cannot read {line.strip()!r}")
    return figures


class Run:
    def __init__(self, folder, config, pending):
        self.folder = Path(folder)
        self.config = config
        self.report = read_report(folder)
        self.values = read_values(folder)
        self.table = read_table(folder)
        self.pending = pending
        self.logs = {}

    def printed(self, bench, corner):
        """Figures printed by a bench at a corner, or None when the run holds no log of it."""
        key = (bench, corner)
        if key not in self.logs:
            path = self.folder / "spec" / bench / corner / "command.log"
            self.logs[key] = read_printed(path) if path.is_file() else None
        return self.logs[key]

    def bench_ran(self, bench):
        return (self.folder / "spec" / bench).is_dir()

    def table_row(self, row):
        label = row.about or row.name
        if label not in self.table:
            raise DatasheetError(f"row {row.name} is missing from signoff's table")
        return self.table[label]

    def status(self, row):
        text = self.table_row(row)["Status"]
        if self.pending_reason(row):
            word = "not met"
        elif text.startswith("met"):
            word = "met"
        elif text.startswith("missed"):
            word = "not met"
        elif text.startswith(NOT_MEASURED):
            word = NOT_MEASURED
        else:
            raise DatasheetError(f"row {row.name}: unknown status {text!r}")
        return f"{word}, stretch" if row.stretch else word

    def limit(self, row):
        found = self.table_row(row)
        return " ".join(part for part in (found["Limit"], found["Unit"]) if part)

    def pending_reason(self, row):
        for key, reason in self.pending.items():
            parts = key.split(":")
            if (len(parts) == 3 and fnmatchcase(self.report["name"], parts[0]) and parts[1] == "spec"
                    and fnmatchcase(row.name, parts[2])):
                return reason
        return None


# FORMATTING
WIDTH = 100


def number(value, digits=4):
    if value == int(value) and abs(value) < 1e5:
        return str(int(value))
    return f"{value:.{digits}g}"


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def corner_of(where, corners):
    found = re.match(r"\w+", where)
    if not found or found[0] not in corners:
        raise DatasheetError(f"values at {where!r} name no corner of the configuration")
    return found[0]


def figure_cell(values, corner, corners):
    """The figure at a corner: one value, or the range of a sampled row with signoff's own words for it."""
    entries = [(where, value) for where, value, _ in values if corner_of(where, corners) == corner]
    if not entries:
        return NOT_MEASURED
    if len(entries) == 1 and entries[0][0] == corner:
        return number(entries[0][1])
    low, high = min(value for _, value in entries), max(value for _, value in entries)
    places = {where for where, _ in entries}
    remark = places.pop().removeprefix(corner).lstrip(", ") if len(places) == 1 else f"{len(entries)} samples"
    return f"{number(low)} to {number(high)} ({remark or f'{len(entries)} values'})"


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return lines + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [textwrap.fill(text, WIDTH, break_long_words=False, break_on_hyphens=False), ""]


def bullet(text):
    return textwrap.fill(text, WIDTH, initial_indent="- ", subsequent_indent="  ", break_long_words=False,
                         break_on_hyphens=False)


def literal(text):
    return ["::", ""] + [f"   {line}".rstrip() for line in text.strip("\n").splitlines()] + [""]


# SOURCES
def source(config, bench):
    if bench not in config.benches:
        return "bench not built"
    cells = config.benches[bench].get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    drawn = [f"extracted {DRAWN_NAMES.get(cell, cell)}" for cell in cells if cell in config.drawn]
    if bench in MODEL_BENCHES:
        return ", ".join(["model", *drawn])
    if drawn:
        return ", ".join(drawn)
    return "schematic" if cells or "deck" in config.benches[bench] else "RTL"


def run_of(run, row):
    """The bench, and the part of it that made the figure where the loop bench takes the split."""
    part = SPLIT_RUNS.get(row.printed) if row.bench == "loop" else None
    if not part:
        return row.bench
    split = [corner for corner in row.corners if (run.printed("loop", corner) or {}).get("split", (0,))[0] == 1]
    if not split:
        return row.bench
    if len(split) == len([corner for corner in row.corners if run.printed("loop", corner) is not None]):
        return f"{row.bench}, {part}"
    return f"{row.bench}, {part} at {words(split)}"


# SECTIONS
def header_comment(run, commit, generator):
    inputs = run.report["inputs"]
    lines = [
        f".. Generated by {generator} from the sign-off run {run.report['name']!r} in {run.folder}",
        f"   (commit {commit}, verdict {run.report['verdict']}) with the pending list of this checkout.",
        "   Edit the generator, not this file. Inputs of the run, first 16 digits of sha256:",
    ]
    lines += [f"   {path} {digest[:16]}" for path, digest in sorted(inputs.items())]
    return lines + [""]


DESIGN = """\
Omel is a fractional-N ring PLL that makes four clock phases (0, 90, 180 and 270 degrees) at
425 to 575 MHz from a 100 MHz reference. It is built for the wide stacked-memory PHY of a
SKY130 chip at 1.8 V, and runs from 1.71 to 1.89 V over -40 to 105 C. A three-stage
current-starved ring with a 5-bit MiM band bank runs at twice the output frequency, 850 to
1150 MHz, and a static master-slave divide-by-two splits it into quadrature. A MASH 1-1
modulator sets the mean feedback ratio between 8.5 and 11.5, so the divider runs at ratios
7 to 13.

The pump sinks a constant offset of 15% of its current. In lock this holds the detector at a
lead of about 1.5 ns, more than the modulator's swing of one oscillator period either way, so
every swing is taken by the up branch alone and pump mismatch cannot fold quantisation noise
into the loop band. The control logic (omel_ctrl) starts the loop, picks the band by counting
feedback edges against the reference, detects lock, watches the reference and runs the
modulator. Band search is the only calibration, and nothing is trimmed.
"""

DIAGRAM = r"""
 ref_clk
    |
 ref_buffer
    |
   pfd <------------------- fb_clk -------------------+
    | up, dn                                          |
 charge_pump <-- bias_ref (ibias_pump)                |
    | vctrl                                           |
 loop_filter                                          |
    | vtune                                           |
 vco_v2i <------ bias_ref (ibias_vco)                 |
    | vbn, vbp                                        |
 vco_ring                                             |
    | osc                                             |
 vco_buf                                              |
    | clk, clkb                                       |
    +-------------------------------------------> fb_divider (4 x tspc23, ratio 4 to 31)
    |                                                 ^ div_p[3:0], div_ext[1:0]
 div2_quad                                            |
    | i, q, ib, qb                                omel_ctrl: sequencer, band_search, lock_detect,
 clock_gate                                       ref_monitor, regs, mash11
    |
 out_buffer x 4 --> clk_0, clk_90, clk_180, clk_270
"""

CONTROLS = (
    ("bias_en", "bias_ref", "ref_clk", "bias reference on"),
    ("preset", "loop_filter, vco_v2i, clock_gate", "ref_clk",
     "filter held at vmid and the ring bias's filter bypassed; the gate closes, and sets div2_quad 37 to 55 ns later"),
    ("pfd_rst", "pfd", "both", "detector held in reset"),
    ("pump_en", "charge_pump", "both", "pump enabled, tristated when low"),
    ("band[4:0]", "vco_ring", "ref_clk", "capacitor bank code, a higher code is a slower band"),
    ("div_p[3:0], div_ext[1:0]", "fb_divider", "fb_clk", "ratio of the next division, from the modulator"),
    ("gate_en", "clock_gate", "both", "output gate enable"),
)

PINS = (
    ("vdd, vss", "supply", "", "1.71 to 1.89 V"),
    ("ref_clk", "in", "", "100 MHz reference, into the IP's own input inverter (ref_buffer)"),
    ("rst_n", "in", "none", "reset, low active, released in each clock domain through two flip-flops"),
    ("reg_addr[1:0]", "in", "ref_clk", "register address"),
    ("reg_wdata[15:0]", "in", "ref_clk", "register write data"),
    ("reg_we", "in", "ref_clk", "register write, sampled on the rising edge"),
    ("reg_rdata[15:0]", "out", "ref_clk", "register at reg_addr, one cycle after the address"),
    ("clk_0, clk_90, clk_180, clk_270", "out", "", "the four phases, 425 to 575 MHz, each loaded with 100 fF in the benches"),
    ("lock", "out", "ref_clk", "the loop is locked and no reference loss is declared (STATUS bit 0)"),
)

REGISTERS = (
    ("CTRL (0)", "0 enable, 1 out_en, 2 band_force, 8:4 band_value", "0",
     "start, output enable, band override taken at the next band search; bit 3 reads 0"),
    ("N_INT (1)", "3:0", "10",
     "integer part of the mean ratio, 8 to 11; any other value is refused, sets bad_ratio and changes nothing; "
     "an accepted write clears bad_ratio"),
    ("N_FRAC (2)", "15:0", "0", "fraction; a write commits the accepted N_INT and N_FRAC together"),
    ("STATUS (3, read)", "0 locked, 1 cal_done, 2 cal_fail, 3 ref_lost, 4 bad_ratio, 9:5 band", "0", ""),
)

INTEGRATION = """\
The reference must be a 100 MHz clock. The benches drive ref_clk through 50 ohm with 100 ps
edges, and load each output with 100 fF, so every figure here holds for that load. A heavier
load needs its own buffer after the IP.

We start the PLL with the following register sequence:

1. Hold rst_n low until the supply and the reference are up, then release it.
2. Write N_INT with the integer part of the ratio (8 to 11), then N_FRAC with the fraction
   (output frequency = 100 MHz x (N_INT + N_FRAC / 65536) / 2). The N_FRAC write commits both.
   STATUS bit 4 (bad_ratio) shows a refused N_INT.
3. Write CTRL with enable and out_en set (0x0003). The sequencer waits 256 reference cycles
   for the bias, 288 cycles for the filter preset, and runs band search (five trials of
   16 + 256 cycles). It then releases the preset and enables the pump.
4. Wait for lock (the lock pin or STATUS bit 0). The outputs start on the same edge when
   out_en is set. If lock does not come within 15 us, band search runs again.
5. If STATUS bit 2 (cal_fail) is set, no band came within 8 counts of the target. The pump
   stays off and the gate closed until the next commit.

A later commit whose mean ratio lies within 1.1% of the ratio of the last band search keeps
the band, the lock and the outputs, so a 1% step never closes the gate. A larger change closes
the gate and runs band search again. Clearing enable returns the logic to idle with the
outputs stopped. With band_force set, a band search takes band_value at once and counts nothing.

While locked, two feedback periods without a reference edge tristate the pump and hold the
detector in reset. After eight, the loss is declared: band and modulator are frozen, lock and
the outputs stop, and STATUS bit 3 (ref_lost) is set. When reference edges return for four
feedback periods the pump is released with the old band, and the outputs restart after lock.
"""


def design_section(config):
    lines = heading("Omel datasheet", "=")
    for part in DESIGN.strip().split("\n\n"):
        lines += paragraph(" ".join(part.split()))
    lines += literal(DIAGRAM)
    lines += heading("Pins", "-")
    lines += list_table(("pin", "direction", "clock", "function"), PINS, (20, 9, 9, 62))
    lines += paragraph("Inside the IP, omel_ctrl drives the analog blocks with the signals below and takes "
                       "fb_clk back from the divider. Each leaves a flip-flop, or one gate of two flip-flops "
                       "where the reference monitor must act while ref_clk is missing.")
    lines += list_table(("signal", "to", "clock", "function"), CONTROLS, (24, 14, 10, 52))
    lines += heading("Registers", "-")
    lines += list_table(("register", "bits", "reset", "function"), REGISTERS, (14, 30, 6, 50))
    lines += paragraph("N_INT reads back the last accepted value. A commit made while the previous one is "
                       "still crossing to fb_clk waits and follows it, and the modulator takes each on one "
                       "fb_clk edge.")
    return lines


def run_section(run, commit):
    corners = run.config.corners
    lines = heading("Results", "-")
    drawn = ", ".join(run.config.drawn) or "none"
    lines += paragraph(
        f"Every figure below comes from one sign-off run, ``signoff run`` of the configuration "
        f"{run.report['name']!r} at commit {commit}, whose verdict was {run.report['verdict']}. Drawn blocks "
        f"({drawn}) are simulated from their extracted layouts in every bench that contains them, every other "
        f"block is its schematic with estimated wire loads, and the logic runs as RTL. signoff's own table "
        f"marks these figures \"on the schematic\", and the source column here names the extracted layout "
        f"wherever the bench contains one.")
    lines += paragraph("The corners are:")
    lines += list_table(("corner", "process", "supply", "temperature", "passives"), corner_rows(run.config))
    for project, title in ((False, "Rows of the specification"), (True, "Rows of the project")):
        rows = [row for row in run.config.rows if row.project == project]
        if not rows:
            continue
        lines += heading(title, "~")
        if not project:
            lines += paragraph(
                "A blank cell is a corner at which the row is not set. A row on the pending list is not met, "
                "whatever its figure. For a row judged on 3 sigma of its samples, signoff gives the mean minus "
                "and plus 3 sigma and judges the end toward the limit. Other sampled rows give the range of "
                "their samples.")
        else:
            lines += paragraph("These rows are the project's own, added to the specification's rows to "
                               "cover the plan's budgets.")
        table = []
        for row in rows:
            values = run.values.get(row.name, [])
            cells = [figure_cell(values, corner, corners) if corner in row.corners else "" for corner in corners]
            table.append((f"{row.label} (``{row.name}``)", run.limit(row), *cells, run_of(run, row),
                          source(run.config, row.bench), run.status(row)))
        lines += list_table(("row", "limit", *corners, "run", "source", "status"), table,
                            (26, 10, *[10] * len(corners), 12, 12, 8))
    return lines


def corner_rows(config):
    rows = []
    for corner in config.settings:
        resistor, capacitor = corner.get("res", "typical"), corner.get("cap", "typical")
        passives = f"{resistor} R and C" if resistor == capacitor else f"{resistor} R, {capacitor} C"
        rows.append((corner["name"], corner.get("process", ""), f"{corner['vdd']} V" if "vdd" in corner else "",
                     f"{corner['temp']} C" if "temp" in corner else "", passives))
    return rows


def find_row(config, name):
    for row in config.rows:
        if row.name == name:
            return row
    raise DatasheetError(f"the configuration has no row {name}")


def copy_image(source_path, images, name):
    images.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(source_path, images / name)
    return f"{images.name}/{name}"


def image(path, alt):
    return [f".. image:: {path}", f"   :alt: {alt}", ""]


def printed_cell(run, bench, corner, name):
    printed = run.printed(bench, corner)
    if printed is None:
        return NOT_RUN
    if name == "kvco_per_v" and bench == "ring":
        lows = [value for key, (value, _) in printed.items() if re.fullmatch(r"band\d+_kvco_min_per_v", key)]
        highs = [value for key, (value, _) in printed.items() if re.fullmatch(r"band\d+_kvco_max_per_v", key)]
        return f"{number(min(lows))} to {number(max(highs))}" if lows and highs else NOT_MEASURED
    return number(printed[name][0]) if name in printed else NOT_MEASURED


def figures_table(run, figures):
    corners = run.config.corners
    rows = [(f"{label} ({unit})" if unit else label, *[printed_cell(run, bench, corner, name) for corner in corners],
             bench, source(run.config, bench)) for bench, name, label, unit in figures]
    return list_table(("figure", *corners, "bench", "source"), rows)


def loop_section(run, images):
    lines = heading("Loop and lock", "-")
    lines += paragraph(
        "The model bench measures the blocks at each corner and runs the loop model with them. The loop "
        "bench starts the whole transistor loop from the model's lock point with a 2 ns phase step, the "
        "modulator running and omel_ctrl co-simulated. Where its first 0.3 us projects more than 30 CPU "
        "minutes it takes the split that the specification allows, and the run column of the rows above "
        "names the part that made each figure.")
    lines += split_paragraph(run)
    lines += figures_table(run, LOOP_FIGURES)
    lines += plots(run, images, (("loop", "lock_transient.png", "Lock transient"),
                                 ("ring", "tuning_curves.png", "Tuning curves"),
                                 ("pump", "pump_ripple.png", "Pump ripple")))
    return lines


def split_paragraph(run):
    printed = {corner: run.printed("loop", corner) for corner in run.config.corners}
    split = [corner for corner, figures in printed.items() if figures and figures.get("split", (0,))[0] == 1]
    whole = [corner for corner, figures in printed.items() if figures and corner not in split]
    lines = []
    if split:
        stopped = {number(printed[corner]["step_run_us"][0]) for corner in split if "step_run_us" in printed[corner]}
        lines += paragraph(
            f"At {words(split)} the loop bench took the split. Lock error, lead, settling and control voltage "
            f"come from the settling run, with a behavioural oscillator and dividers fitted to their benches at the "
            f"corner, and power, division count and correction from ten reference cycles on transistors started "
            f"from the settled point. The model is compared with the transistor run up to where that was stopped "
            f"({' and '.join(sorted(stopped)) or NOT_MEASURED} us).")
    if whole:
        lines += paragraph(f"At {words(whole)} the lock run went to its end on transistors.")
    return lines


def plots(run, images, wanted):
    lines = []
    for bench, name, title in wanted:
        found = [(corner, run.folder / "spec" / bench / corner / name) for corner in run.config.corners]
        found = [(corner, path) for corner, path in found if path.is_file()]
        if not found:
            lines += paragraph(f"{title}: the run holds no {name} from the {bench} bench.")
            continue
        corner, path = found[0]
        stem = name.removesuffix(".png")
        lines += paragraph(f"{title} at {corner}, from the {bench} bench ({source(run.config, bench)}):")
        lines += image(copy_image(path, images, f"{stem}_{corner}.png"), f"{title} at {corner}")
    return lines


def block_section(run):
    lines = heading("Block figures", "-")
    lines += paragraph("The block benches print more than their rows judge. These figures belong to the plan's "
                       "budgets, not to rows of the specification.")
    return lines + figures_table(run, BLOCK_FIGURES)


def quadrature_section(run, images):
    row = find_row(run.config, "quadrature")
    lines = heading("Quadrature over mismatch", "-")
    lines += paragraph(
        "The quadrature bench runs bias_ref, vco_v2i, the ring and vco_buf into div2_quad, with the divider's "
        "first tspc23 cell on clk, the clock_gate held open and four out_buffer instances into 100 fF. Each "
        "mismatch sample runs at the band and control voltage that the corner's nominal run gives for 850 and "
        "1150 MHz, and measures the spacing of adjacent phases on rising and falling edges. A sample's figure "
        "is its largest departure from 90 degrees over both bands.")
    if not run.bench_ran(row.bench):
        return lines + paragraph(f"The {row.bench} bench did not run in this run, so the spacing and duty over "
                                 f"mismatch are not measured.") + pending_parts(run, "quadrature")
    samples = quad.read_samples(run.folder)
    summary = quad.summary(samples)
    table = []
    for corner in [corner for corner in run.config.corners if corner in summary]:
        found = summary[corner]
        phases = [found["duty"][f"{band}_{phase}_duty_pct"] for band in quad.BANDS for phase in quad.PHASES]
        buffer = ", ".join(f"{number(found['duty'][f'{band}_clk_duty_pct'][0])} "
                           f"({number(found['duty'][f'{band}_clk_duty_pct'][1])})" for band in quad.BANDS)
        table.append((corner, found["samples"], number(found["error_mean_deg"]), number(found["error_3sigma_deg"]),
                      f"{number(found['systematic_deg'])} ({pair_name(found['systematic_pair'])})",
                      f"{number(found['mismatch_3sigma_deg'])} ({pair_name(found['mismatch_pair'])})",
                      f"{number(min(mean for mean, _ in phases))} to {number(max(mean for mean, _ in phases))} "
                      f"({number(max(spread for _, spread in phases))})", buffer))
    lines += list_table(("corner", "samples", "mean (deg)", "mean + 3 sigma (deg)",
                         "largest systematic part (deg)", "largest 3 sigma of one pair (deg)",
                         "output duty means, % (largest 3 sigma)", "vco_buf clk duty low, high band, % (3 sigma)"),
                        table)
    lines += paragraph("The systematic part of a pair is its mean signed departure over the samples. Duty is "
                       "given as the range of the four outputs' means over both bands.")
    if missing := [corner for corner in run.config.corners if corner not in summary]:
        lines += paragraph(f"This run holds no samples at {words(missing)}.")
    path = images / "quadrature_mismatch.png"
    images.mkdir(parents=True, exist_ok=True)
    quad.plot_samples(samples, path)
    lines += paragraph(f"Spacing and duty of every sample at {words(samples)} (quadrature bench, "
                       f"{source(run.config, row.bench)}):")
    lines += image(f"{images.name}/{path.name}", "Quadrature spacing and duty over mismatch")
    return lines + pending_parts(run, "quadrature")


def pair_name(figure):
    band, sense, first, second = re.fullmatch(r"(\w+?)_(rise|fall)_(\d+)_(\d+)_error_deg", figure).groups()
    return f"{band} band, {'rising' if sense == 'rise' else 'falling'}, clk_{first} to clk_{second}"


def pending_parts(run, prefix):
    return [line for key, reason in run.pending.items() if ":" not in key and key.startswith(prefix)
            for line in paragraph(f"Open (``{key}``): {reason}.")]


def jitter_section(run, images):
    row = find_row(run.config, "jitter")
    lines = heading("Jitter", "-")
    lines += paragraph(
        "ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is an "
        "estimate. The model bench takes the ring's impulse sensitivity from small charge kicks in one "
        "transient and each block's noise from .noise at its bias points, and integrates the phase noise "
        "through the loop from 10 kHz to 50 MHz at the worst fraction of the ratio it finds.")
    for corner in row.corners:
        printed = run.printed(row.bench, corner)
        if printed is None:
            lines += paragraph(f"The {row.bench} bench did not run at {corner}, so the jitter there is not measured.")
            continue
        parts = [(JITTER_SOURCES.get(name, name), printed[f"jitter_{name}_ps"]) for name in
                 [key.removeprefix("jitter_").removesuffix("_ps") for key in printed
                  if re.fullmatch(r"jitter_\w+_ps", key)]]
        total = printed.get("jitter_ps")
        rows = [(label, number(value), remark) for label, (value, remark) in parts]
        rows.append(("whole estimate", number(total[0]) if total else NOT_MEASURED, total[1] if total else ""))
        ratio = printed.get("jitter_ratio")
        lines += paragraph(f"The estimate at {corner} by source, at a mean ratio of "
                           f"{number(ratio[0], 7) if ratio else NOT_MEASURED} ({source(run.config, row.bench)}):")
        remarks = {remark for _, _, remark in rows}
        if len(remarks) == 1 and remarks != {""}:
            lines += list_table(("source", "rms jitter (ps)"), [row_[:2] for row_ in rows])
            lines += paragraph(f"The bench gives every figure of this table as an {remarks.pop()}.")
        else:
            lines += list_table(("source", "rms jitter (ps)", "basis"), rows)
        if (plot := run.folder / "spec" / row.bench / corner / "phase_noise.png").is_file():
            lines += paragraph(f"Phase noise by source at {corner} ({row.bench} bench, "
                               f"{source(run.config, row.bench)}):")
            lines += image(copy_image(plot, images, f"phase_noise_{corner}.png"), f"Phase noise at {corner}")
    if run.pending_reason(row):
        lines += paragraph(f"The row ``{row.name}`` is not met, and the open items below give its reason.")
    return lines


def power_section(run):
    row = find_row(run.config, "power")
    lines = heading("Power", "-")
    values = run.values.get(row.name, [])
    figures = ", ".join(f"{figure_cell(values, corner, run.config.corners)} mW at {corner}" for corner in row.corners)
    lines += paragraph(f"The analog blocks draw {figures} in lock with the four outputs enabled and loaded "
                       f"({run_of(run, row)}, {source(run.config, row.bench)}).")
    pattern = re.compile(r"power_(\w+)_mw")
    blocks = []
    for corner in row.corners:
        printed = run.printed(row.bench, corner) or {}
        blocks += [(found[1], corner, value) for name, (value, _) in printed.items()
                   if (found := pattern.fullmatch(name)) and found[1] in run.config.cells]
    if blocks:
        lines += list_table(("block", "corner", "power (mW)"), [(block, corner, number(value))
                                                                 for block, corner, value in blocks])
    else:
        lines += paragraph("No bench of this run breaks the power down by block yet.")
    logic = find_row(run.config, "logic_power")
    logic_values = run.values.get(logic.name, [])
    figures = ", ".join(figure_cell(logic_values, corner, run.config.corners) for corner in logic.corners)
    reason = run.pending_reason(logic)
    lines += paragraph(f"The routed logic's power is {figures}." + (f" On the pending list: {reason}." if reason else ""))
    return lines


def sequence_section(run, images):
    lines = heading("Sequences", "-")
    lines += paragraph(
        "The output must never give a high or low time under 40% of its period. The clock gate takes "
        "gate_en through a synchroniser on clk_0 and retimes it phase by phase, each retime and latch in "
        "that phase's low time, so that the outputs start and stop in order and each stops in its own low "
        "phase. The pulse rows check this on the whole transistor loop with omel_ctrl co-simulated.")
    logic = run.printed("logic", run.config.corners[0]) if "logic" in run.config.benches else None
    if logic and "checks" in logic and "failures" in logic:
        lines += paragraph(
            f"The logic bench runs start-up, 1% ratio steps and reference losses around the loop model, and "
            f"gave {number(logic['failures'][0])} failures in {number(logic['checks'][0])} checks in this run "
            f"(``logic_bench``).")
    for name, title, action in SEQUENCES:
        row = find_row(run.config, name)
        lines += heading(title, "~")
        lines += paragraph(action)
        if not run.bench_ran(row.bench):
            reason = run.pending_reason(row)
            lines += paragraph(f"The {row.bench} bench did not run in this run, so this sequence is not measured."
                               + (f" On the pending list: {reason}." if reason else ""))
            continue
        values = run.values.get(row.name, [])
        cells = [figure_cell(values, corner, run.config.corners) if corner in row.corners else ""
                 for corner in run.config.corners]
        lines += list_table(("row", "limit", *run.config.corners, "source", "status"),
                            [(f"``{row.name}``", run.limit(row), *cells, source(run.config, row.bench),
                              run.status(row))])
        names = []
        for corner in run.config.corners:
            names += [key for key in (run.printed(row.bench, corner) or {}) if key not in names]
        if names:
            lines += paragraph(f"Figures that the {row.bench} bench prints:")
            lines += list_table(("figure", *run.config.corners),
                                [(f"``{key}``", *[printed_cell(run, row.bench, corner, key)
                                                  for corner in run.config.corners]) for key in names])
        for corner in run.config.corners:
            for plot in sorted((run.folder / "spec" / row.bench / corner).glob("*.png")):
                lines += paragraph(f"{title} at {corner} ({row.bench} bench, {plot.name}):")
                lines += image(copy_image(plot, images, f"{row.bench}_{corner}_{plot.name}"), f"{title} at {corner}")
    return lines


def open_section(run):
    lines = heading("Open items", "-")
    lines += paragraph("These rows stand on the pending list or are not met in this run. The reasons are the "
                       "pending list's own.")
    for row in run.config.rows:
        reason = run.pending_reason(row)
        status = run.status(row)
        if not reason and status.startswith("met"):
            continue
        figures = row_figures(run, row)
        if reason:
            lines.append(bullet(f"``{row.name}``, not met ({figures}): {reason}."))
        elif row.stretch:
            lines.append(bullet(f"``{row.name}``, {status} ({figures}): a stretch row, which gates nothing."))
        else:
            lines.append(bullet(f"``{row.name}``, {status} ({figures}): not on the pending list."))
    for key, reason in run.pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] != "spec" and fnmatchcase(run.report["name"], parts[0]):
            lines.append(bullet(f"``{parts[2]}`` ({parts[1]}): {reason}."))
    lines.append("")
    lines += paragraph("Parts of the project that are not built yet or miss a budget of the plan:")
    lines += [bullet(f"``{key}``: {reason}.") for key, reason in run.pending.items() if ":" not in key]
    return lines + [""]


def row_figures(run, row):
    """The row's figures with their unit and corner, in a few words."""
    values = run.values.get(row.name, [])
    unit = run.table_row(row)["Unit"]
    cells = [(figure_cell(values, corner, run.config.corners), corner) for corner in row.corners]
    if all(cell == NOT_MEASURED for cell, _ in cells):
        return NOT_MEASURED
    return "; ".join(f"{cell} at {corner}" if cell == NOT_MEASURED or not unit else f"{cell} {unit} at {corner}"
                     for cell, corner in cells)


def integration_section():
    return heading("Integration", "-") + [block for part in INTEGRATION.strip().split("\n\n")
                                          for block in (part, "")]


# OUTPUT
def datasheet(run, commit, images, generator):
    if images.is_dir():
        for old in images.glob("*.png"):
            old.unlink()
    lines = header_comment(run, commit, generator)
    lines += design_section(run.config)
    lines += integration_section()
    lines += run_section(run, commit)
    lines += loop_section(run, images)
    lines += quadrature_section(run, images)
    lines += jitter_section(run, images)
    lines += power_section(run)
    lines += sequence_section(run, images)
    lines += block_section(run)
    lines += open_section(run)
    while lines and not lines[-1]:
        lines.pop()
    return "\n".join(lines) + "\n"


README_START = "<!-- results table: written by doc/datasheet.py --readme from the run named below; do not edit -->"
README_END = "<!-- end of the results table -->"


def readme_table(run, commit):
    """Every row over the corners as a Markdown table, for the top of the README."""
    corners = run.config.corners
    lines = [f"Sign-off run of {run.report['name']!r} at commit {commit}: {run.report['verdict']}.", "",
             f"| row | limit | {' | '.join(corners)} | source | status |",
             f"|---|---|{'---|' * len(corners)}---|---|"]
    for row in run.config.rows:
        values = run.values.get(row.name, [])
        cells = [figure_cell(values, corner, corners) if corner in row.corners else "" for corner in corners]
        lines.append(f"| {row.name} | {run.limit(row)} | {' | '.join(cells)} | {source(run.config, row.bench)} "
                     f"| {run.status(row)} |")
    return lines


def write_readme(path, lines):
    text = Path(path).read_text()
    if text.count(README_START) != 1 or text.count(README_END) != 1:
        raise DatasheetError(f"{path} needs one {README_START!r} and one {README_END!r} line")
    head, rest = text.split(README_START)
    _, tail = rest.split(README_END)
    Path(path).write_text(head + README_START + "\n" + "\n".join(lines) + "\n" + README_END + tail)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from a whole sign-off run.")
    parser.add_argument("run", type=Path, help="folder of the run (build/signoff/omel)")
    parser.add_argument("--commit", required=True, help="commit that the run was made from")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "omel.toml")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.rst")
    parser.add_argument("--readme", type=Path, help="also write the results table into this README")
    options = parser.parse_args(arguments)

    config = read_config(options.config)
    run = Run(options.run, config, read_pending(options.pending))
    if options.readme:
        write_readme(options.readme, readme_table(run, options.commit))
        print(f"wrote the results table of {options.readme}")
    text = datasheet(run, options.commit, options.out.parent / IMAGES, "doc/datasheet.py")
    options.out.write_text(text)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, quad.QuadratureError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
