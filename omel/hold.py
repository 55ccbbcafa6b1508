"""Band hold: the control voltage that each band's lock window needs over supply and temperature."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ring

POINTS = ((-40.0, 1.71), (-40.0, 1.89), (105.0, 1.71), (105.0, 1.89))  # (C, V) where a band may be chosen
VOLTS = (0.45, 0.7, 1.0, 1.25)


class HoldError(RuntimeError):
    pass


@dataclass
class Need:
    """One control voltage needed for a window end: its band, where the band was chosen and where it is held."""
    volts: float
    band: int
    chosen: tuple
    held: tuple
    target_hz: float
    reached: bool = True  # False where the target lies beyond the curve and volts is only a bound


@dataclass
class Hold:
    low: Need
    high: Need

    @property
    def margin_v(self):
        return min(self.low.volts - ring.WINDOW[0], ring.WINDOW[1] - self.high.volts)


# TABLES
def check_tables(volts, tables):
    """The tables as arrays of equal shape, one per point, each rising with the control voltage."""
    if not isinstance(tables, dict) or len(tables) < 2:
        raise HoldError("band hold needs the tuning tables of two or more points")
    checked = {}
    for point, table in tables.items():
        try:
            volts, checked[point] = ring.check_table(volts, table)
        except ring.RingError as error:
            raise HoldError(f"point {point}: {error}") from None
    shapes = {table.shape for table in checked.values()}
    if len(shapes) != 1:
        raise HoldError(f"the points' tables differ in shape: {sorted(shapes)}")
    return volts, checked


def needed_voltage(volts, row, hertz):
    """Control voltage at which a band reaches hertz, or the end of reach with reached=False."""
    try:
        return ring.voltage_for(volts, row, hertz), True
    except ring.RingError:
        fit = ring.curve_fit(volts, row)
        lowest, highest = volts[0] - ring.MAX_EXTRAPOLATION, volts[-1] + ring.MAX_EXTRAPOLATION
        return (lowest if hertz < fit(lowest) else highest), False


# FIGURES
def band_hold(volts, tables, vmid=ring.VMID):
    """Lowest and highest control voltage that any band's lock window needs at any point.

    At each choosing point the targets are the band's frequency at vmid times 1 plus and minus (half its larger
    step there, the count resolution and the commit term). Each target is looked up at every point, the
    choosing point included, so the drift between points is measured rather than budgeted. vmid may be a
    function of the choosing point's supply, for a preset that follows it.
    """
    volts, checked = check_tables(volts, tables)
    low = high = None
    for chosen, table in checked.items():
        centre_v = vmid(chosen[1]) if callable(vmid) else vmid
        halves = ring.half_steps(volts, table, centre_v)
        for band, row in enumerate(table):
            centre = ring.frequency_at(volts, row, centre_v)
            half = halves[band] + ring.COUNT_RESOLUTION + ring.COMMIT
            for target in (centre * (1 - half), centre * (1 + half)):
                for held, other in checked.items():
                    level, reached = needed_voltage(volts, other[band], target)
                    need = Need(level, band, chosen, held, target, reached)
                    if low is None or level < low.volts:
                        low = need
                    if high is None or level > high.volts:
                        high = need
    return Hold(low, high)


def preset(supply):
    """The filter's preset, a fixed share of the supply that is vmid at 1.8 V."""
    return ring.VMID * supply / 1.8


def largest_drift(volts, tables):
    """Largest spread of one band's frequency over the points at one control voltage, as a fraction.

    Returns the spread, the band and the control voltage."""
    volts, checked = check_tables(volts, tables)
    stack = np.stack(list(checked.values()))  # point, band, voltage
    spread = stack.max(axis=0) / stack.min(axis=0) - 1
    band, column = np.unravel_index(int(np.argmax(spread)), spread.shape)
    return float(spread[band, column]), int(band), float(volts[column])


# SIMULATION
def tuning_tables(header, netlist, folder, volts=VOLTS, points=POINTS, jobs=1):
    """Frequencies of every band at every control voltage at each point, and the temperature each point ran at."""
    folder = Path(folder)
    jobs = max(1, jobs)
    plan = [(point, share) for point in points for share in range(jobs)]
    grid = [(band, vtune) for band in range(ring.BANDS) for vtune in volts]

    def run(item):
        (temperature, supply), share = item
        name = f"hold_{temperature:+.0f}c_{supply * 100:.0f}v{share}"
        return ring.run_points(header, netlist, folder / name, grid[share::jobs], name, supply=supply, temperature=temperature)

    with ThreadPoolExecutor(jobs) as pool:
        parts = list(pool.map(run, plan))
    tables, kelvin = {}, {}
    for point in points:
        found = {}
        for (where, _), part in zip(plan, parts):
            if where == point:
                found.update(part)
        tables[point] = np.array([[found[(band, vtune)][0] for vtune in volts] for band in range(ring.BANDS)])
        kelvin[point] = [celsius for _, _, celsius in found.values()]
    return np.asarray(volts, float), tables, kelvin


def point_name(point):
    temperature, supply = point
    return f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}c_{supply * 100:.0f}"


def describe(need):
    where = "beyond reach" if not need.reached else f"{need.volts:.4f} V"
    return (f"band {need.band} chosen at {need.chosen[0]:g} C, {need.chosen[1]:g} V and held at "
            f"{need.held[0]:g} C, {need.held[1]:g} V: {need.target_hz / 1e6:.2f} MHz needs {where}")


def finite(value, name):
    if not math.isfinite(value):
        raise HoldError(f"{name} is {value}")
    return value
