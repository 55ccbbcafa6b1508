"""Pump current and filter values chosen with the loop model from the block figures of model bench runs."""

import argparse
import itertools
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import integrate

from . import mash, model, ring

JUDGED = "ss"  # corner whose jitter row the choice serves
CROSSOVER = 1.0e6  # Hz, at the judged corner at the top of the gain spread
CROSSOVER_TOLERANCE = 0.05
MARGIN_MIN = 57.0  # degrees, every band at both gain ends at every corner
MIM_BUDGET = 33000.0  # um2 of cap_mim_m3_1 in C1, C2 and C3 together
TILE = 30.0  # um, side of a C1 tile
MIM_DW = 0.15  # um, the kit's growth of each MIM side at typical
END_LENGTH = 1.2  # um, res_high_po's heads at w=1.41, from R1 (64 um) and R3 (97.5 um) measured at tt
PUMP_UNITS = 40  # nfet units of the up and down currents; icp = 40 ibias / (xnb units)
CASCODE_UNITS = 8  # xnb units under each xnb_cas, as under the down branch's cascodes
BOLTZMANN = 1.380649e-23
WORST_FRACTIONS = 12  # fractions of the full scan that the search keeps
BINS = 2000  # log bins of the modulator spectrum in the search

# SEARCH GRID
TILES = range(26, 39, 2)
R1_LENGTHS = tuple(np.round(np.geomspace(56, 200, 33), 1))  # um at w=1.41, 4% apart
R3_LENGTHS = tuple(np.round(np.linspace(20, 150, 14), 1))
C3_SIDES = (5.0, 7.0, 10.0, 14.0, 20.0)  # um; C3 stays a MIM device, so the third pole is an RC of its own
UNITS = range(16, 65, CASCODE_UNITS)


class ChoiceError(RuntimeError):
    pass


# DESIGN IN THE NETLIST
@dataclass(frozen=True)
class Design:
    units: int  # m of xnb
    r1_length: float  # um
    c1_sides: tuple  # um, each C1 square
    r3_length: float
    c3_side: float  # um, 0 for none
    c2_side: float

    @property
    def mim_area(self):
        sides = (*self.c1_sides, self.c2_side, *((self.c3_side,) if self.c3_side else ()))
        return sum(side * side for side in sides)


def mim(side):
    """cap_mim_m3_1 of a square of this side at typical (F)."""
    return 2e-15 * (side + MIM_DW) ** 2 if side else 0.0


def resistance(length, measured_length):
    """A res_high_po of one width at another length, per unit of the measured one."""
    return (length + END_LENGTH) / (measured_length + END_LENGTH)


def instance_value(text, name, key):
    found = re.search(rf"^{re.escape(name)}\s[^\n]*?\b{key}=([0-9.]+)", text, re.M)
    if not found:
        raise ChoiceError(f"no {key} on {name} in the netlist")
    return float(found.group(1))


def subcircuit(text, cell):
    found = re.search(rf"^\.subckt {cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise ChoiceError(f"the netlist holds no {cell}")
    return found.group(0)


def read_design(netlist):
    text = Path(netlist).read_text()
    pump, filtering = subcircuit(text, "charge_pump"), subcircuit(text, "loop_filter")
    tiles = [name for name in re.findall(r"^(xc1_\w+)\s", filtering, re.M)]
    if not tiles:
        raise ChoiceError("the loop filter has no C1")
    for name in ("xr1", "xr3"):
        if instance_value(filtering, name, "w") != 1.41:
            raise ChoiceError(f"{name} is not 1.41 um wide, so its length does not scale its value")
    sides = []
    for name in tiles:
        width, length = instance_value(filtering, name, "w"), instance_value(filtering, name, "l")
        if width != length:
            raise ChoiceError(f"{name} is not square")
        sides.append(width)
    has_c3 = re.search(r"^xc3\s", filtering, re.M) is not None
    return Design(int(instance_value(pump, "xnb", "m")), instance_value(filtering, "xr1", "l"), tuple(sides),
                  instance_value(filtering, "xr3", "l"), instance_value(filtering, "xc3", "w") if has_c3 else 0.0,
                  instance_value(filtering, "xc2", "w"))


# CORNERS
@dataclass
class Corner:
    name: str
    parameters: model.LoopParameters
    design: Design  # what the parameters were measured on
    run: str  # folder of the measuring run
    table_run: str  # folder whose tuning table the parameters carry

    @property
    def capacitance_scale(self):
        """Measured C1 over its typical value from the kit's MIM law."""
        return self.parameters.c1 / sum(mim(side) for side in self.design.c1_sides)

    def candidate(self, design):
        """The corner's loop with another design, each value scaled from its measured one."""
        p, old = self.parameters, self.design
        current = old.units / design.units
        scale = self.capacitance_scale
        c1 = p.c1 * sum(mim(side) for side in design.c1_sides) / sum(mim(side) for side in old.c1_sides)
        c3 = p.c3 + scale * (mim(design.c3_side) - mim(old.c3_side))
        return Loop(p.icp_up * current, p.r1 * resistance(design.r1_length, old.r1_length), c1, p.c2,
                    p.r3 * resistance(design.r3_length, old.r3_length), c3, p.tune_pole, p.tune_delay, p.period, p.temperature)


@dataclass(frozen=True)
class Loop:
    """The loop model's linear part, with no tuning table."""
    icp_up: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    tune_pole: float
    tune_delay: float
    period: float
    temperature: float


def load_corners(folders):
    """Model bench parameters by corner from run folders; a ring bench's tuning table at the same corner
    replaces the one that the model bench measured."""
    found, tables = {}, {}
    for folder in map(Path, folders):
        if not folder.is_dir():
            raise ChoiceError(f"{folder} is not a folder")
        for path in sorted(folder.rglob("nominal_*.json")):
            data = json.loads(path.read_text())
            parameters = model.LoopParameters.from_dict(data["parameters"])
            if not math.isfinite(parameters.tune_pole):
                raise ChoiceError(f"{path} has no measured tuning pole")
            netlist = path.parent / "cells.spice"
            if not netlist.is_file():
                raise ChoiceError(f"{netlist} is missing, so the design measured in {path.parent} is unknown")
            if parameters.corner in found:
                raise ChoiceError(f"two runs measured {parameters.corner}: {found[parameters.corner].run} and {path.parent}")
            found[parameters.corner] = Corner(parameters.corner, parameters, read_design(netlist), str(path.parent),
                                              str(path.parent))
        for path in sorted(folder.rglob("tuning_table.json")):
            data = json.loads(path.read_text())
            tables[data["corner"]] = (data, str(path.parent))
    for name, (data, run) in tables.items():
        if name in found:
            corner = found[name]
            corner.parameters = replace(corner.parameters, volts=tuple(data["volts"]), table=tuple(map(tuple, data["table"])))
            corner.table_run = run
    if JUDGED not in found:
        raise ChoiceError(f"no model bench run at {JUDGED}, whose jitter the choice serves")
    return found


# SPREAD OF EACH CORNER
def gain_ends(parameters):
    """Lowest and highest Kvco/N over every band's lock window, and every band's two ends."""
    windows = ring.lock_windows(np.array(parameters.volts), np.array(parameters.table), vmid=parameters.vmid)
    points = model.gain_points(parameters, windows)
    spread = [point.kvco_per_n for point in points]
    return min(spread), max(spread), points


def margins(loop, points):
    return [model.phase_margin(loop, point)[0] for point in points]


# MODULATOR IN THE JUDGED CORNER
@dataclass
class Fraction:
    pair: tuple
    point: model.LockPoint
    hertz: np.ndarray  # bin centres
    power: np.ndarray  # cycles^2 in each bin

    def jitter(self, loop):
        through, _ = model.closed_loop(loop, self.point.kvco_per_n, self.hertz)
        return math.sqrt(float(np.sum(np.abs(through) ** 2 * self.power))) / self.point.hertz


def binned(pair, parameters):
    hertz, density = model.modulator_spectrum(*pair, parameters.reference_hz)
    keep = model.in_band(hertz)
    hertz, power = hertz[keep], density[keep] * (hertz[1] - hertz[0])
    edges = np.geomspace(model.JITTER_BAND[0], model.JITTER_BAND[1] * (1 + 1e-9), BINS + 1)
    index = np.clip(np.searchsorted(edges, hertz, side="right") - 1, 0, BINS - 1)
    total = np.bincount(index, power, BINS)
    centre = np.bincount(index, power * hertz, BINS)
    used = total > 0
    return Fraction(pair, model.lock_point(parameters, pair[0] + pair[1] / mash.MODULUS), centre[used] / total[used],
                    total[used])


def resistor_jitter(loop, point):
    """R1 and R3 thermal noise at the oscillator (s rms)."""
    hertz = model.GRID[model.in_band(model.GRID)]
    transfers = model.source_transfers(loop, point, hertz)
    kelvin = loop.temperature + 273.15
    result = {}
    for name, ohms in (("r1", loop.r1), ("r3", loop.r3)):
        spectrum = transfers[name] * 4 * BOLTZMANN * kelvin * ohms
        result[name] = math.sqrt(float(integrate.trapezoid(spectrum, hertz))) / (2 * np.pi * point.hertz)
    return result


# SEARCH
@dataclass
class Result:
    design: Design
    jitter: float  # s, modulator at its worst kept fraction with R1 and R3
    modulator: float
    crossover: float
    margin: float  # worst over the corners' gain ends
    margin_corner: str


def units_for(corner, design, top):
    """xnb counts nearest the crossover target at the top of the judged corner's spread."""
    loop = corner.candidate(design)
    icp = model.icp_for_crossover(loop, top, CROSSOVER)
    exact = corner.design.units * corner.parameters.icp_up / icp
    below = [units for units in UNITS if units <= exact]
    above = [units for units in UNITS if units >= exact]
    return sorted({*below[-1:], *above[:1]})


def search(corners, fractions, present):
    judged = corners[JUDGED]
    ends = {name: gain_ends(corner.parameters)[:2] for name, corner in corners.items()}
    top = ends[JUDGED][1]
    results = []
    for tiles, r1_length, r3_length, c3_side in itertools.product(TILES, R1_LENGTHS, R3_LENGTHS, C3_SIDES):
        shape = Design(present.units, float(r1_length), (TILE,) * tiles, float(r3_length), c3_side, present.c2_side)
        if shape.mim_area > MIM_BUDGET:
            continue
        for units in units_for(judged, shape, top):
            design = replace(shape, units=units)
            loop = judged.candidate(design)
            crossing = model.crossover(loop, top)
            if abs(crossing / CROSSOVER - 1) > CROSSOVER_TOLERANCE:
                continue
            worst, where = math.inf, ""
            for name, corner in sorted(corners.items(), key=lambda item: item[0] != JUDGED):
                low = min(margins(corner.candidate(design), ends[name]))
                if low < worst:
                    worst, where = low, name
                if worst < MARGIN_MIN:
                    break
            if worst < MARGIN_MIN:
                continue
            modulator = max(fraction.jitter(loop) for fraction in fractions)
            resistors = resistor_jitter(loop, fractions[0].point)
            total = math.sqrt(modulator ** 2 + sum(value ** 2 for value in resistors.values()))
            results.append(Result(design, total, modulator, crossing, worst, where))
    if not results:
        raise ChoiceError(f"no design on the grid keeps {MARGIN_MIN:g} degrees at every corner with the crossover "
                          f"within {CROSSOVER_TOLERANCE:.0%} of {CROSSOVER / 1e6:g} MHz")
    return sorted(results, key=lambda result: result.jitter)


# FULL CHECK OF ONE DESIGN
def full_check(corners, design):
    """Every band at both gain ends at every corner, the whole fraction scan at the judged corner."""
    rows = []
    for name, corner in corners.items():
        loop = corner.candidate(design)
        low, high, points = gain_ends(corner.parameters)
        figures = [(model.phase_margin(loop, point.kvco_per_n), point) for point in points]
        (degrees, crossing), point = min(figures, key=lambda item: item[0][0])
        top = max(points, key=lambda point: point.kvco_per_n)
        rows.append((name, degrees, crossing, point, model.crossover(loop, top.kvco_per_n),
                     model.closed_loop_bandwidth(loop, top.kvco_per_n), loop))
    judged = corners[JUDGED]
    parameters = replace(judged.parameters, **{key: value for key, value in vars(judged.candidate(design)).items()
                                               if key not in ("period", "temperature")},
                         icp_dn=judged.parameters.icp_dn * judged.design.units / design.units,
                         offset=judged.parameters.offset * judged.design.units / design.units)
    scan = model.scan_modulator(parameters, model.fraction_scan())
    pair, point, seconds = max(scan, key=lambda row: row[2])
    return rows, (pair, point, seconds), resistor_jitter(judged.candidate(design), point)


def describe(design):
    icp_share = f"icp = {PUMP_UNITS}/{design.units} ibias"
    c3 = f"{design.c3_side:g} um square" if design.c3_side else "none"
    return (f"xnb m={design.units} ({icp_share}), xnb_cas m={design.units // CASCODE_UNITS}, xr1 l={design.r1_length:g}, C1 {len(design.c1_sides)} squares "
            f"({sum(mim(side) for side in design.c1_sides) * 1e12:.1f} pF typ), xr3 l={design.r3_length:g}, "
            f"xc3 {c3}, MIM {design.mim_area:.0f} um2")


def commit():
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def report(title, corners, design):
    rows, (pair, point, seconds), resistors = full_check(corners, design)
    print(f"\n{title}: {describe(design)}")
    print("| corner | worst margin (deg) | band, end | its crossover (MHz) | top crossover (MHz) | top closed-loop 3 dB (MHz) "
          "| icp (uA) | R1 (kohm) | C1 (pF) | R3 (kohm) | C3 (pF) | tuning pole (MHz) | tuning delay (ns) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name, degrees, crossing, worst, top, bandwidth, loop in rows:
        print(f"| {name} | {degrees:.1f} | {worst.band}, {worst.end} | {crossing / 1e6:.3f} | {top / 1e6:.3f} | "
              f"{bandwidth / 1e6:.2f} | {loop.icp_up * 1e6:.1f} | {loop.r1 / 1e3:.2f} | {loop.c1 * 1e12:.1f} | "
              f"{loop.r3 / 1e3:.2f} | {loop.c3 * 1e12:.3f} | {loop.tune_pole / 1e6:.1f} | {loop.tune_delay * 1e9:.1f} |")
    ratio = pair[0] + pair[1] / mash.MODULUS
    print(f"modulator at {JUDGED}, worst of the 1/256 scan: {seconds * 1e12:.2f} ps at {ratio:.8f} "
          f"(band {point.band}, {point.vtune:.3f} V); R1 {resistors['r1'] * 1e12:.2f} ps, R3 {resistors['r3'] * 1e12:.2f} ps "
          f"thermal (model)")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose xnb's count, R1, C1, R3 and C3 with the loop model.")
    parser.add_argument("runs", nargs="+", help="folders of model bench runs (and ring bench runs for their tables)")
    arguments = parser.parse_args(argv)
    corners = load_corners(arguments.runs)
    judged = corners[JUDGED]
    print(f"choice at commit {commit()}, from the model's equations with block figures of these runs:")
    for name, corner in corners.items():
        table = "" if corner.table_run == corner.run else f", tuning table from {corner.table_run}"
        print(f"  {name}: {corner.run}{table} (tuning pole {corner.parameters.tune_pole / 1e6:.1f} MHz, "
              f"delay {corner.parameters.tune_delay * 1e9:.1f} ns)")
    designs = {str(corner.design) for corner in corners.values()}
    if len(designs) != 1:
        raise ChoiceError("the runs measured different designs, so their figures cannot be scaled together")
    present = judged.design
    report("present design", corners, present)

    # Fractions that the present loop finds worst; the chosen design is scanned again in full.
    scan = model.scan_modulator(judged.parameters, model.fraction_scan())
    scan.sort(key=lambda row: row[2], reverse=True)
    pairs = [row[0] for row in scan[:WORST_FRACTIONS]]
    pairs += [pair for pair in ((8, 0x8000), (11, 0x8000)) if pair not in pairs]
    fractions = [binned(pair, judged.parameters) for pair in pairs]

    results = search(corners, fractions, present)
    best = results[0]
    print(f"\n{len(results)} designs on the grid meet the crossover and margin; the five lowest (modulator at the "
          f"{len(pairs)} kept fractions with R1 and R3, model):")
    print("| jitter (ps) | modulator (ps) | top crossover (MHz) | worst margin (deg) | at | design |")
    print("|---|---|---|---|---|---|")
    for result in results[:5]:
        print(f"| {result.jitter * 1e12:.2f} | {result.modulator * 1e12:.2f} | {result.crossover / 1e6:.3f} | "
              f"{result.margin:.1f} | {result.margin_corner} | {describe(result.design)} |")
    report("chosen design", corners, best.design)


def entry():
    try:
        main()
    except (ChoiceError, model.ModelError, ring.RingError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"choice: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry()
