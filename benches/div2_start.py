import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import quadrature_start as start, spice  # noqa: E402

FREQUENCIES = (850e6, 1150e6)
LEVELS = {1: "high", 0: "low"}  # i and ib start at this rail, q and qb at the other
# The gate opens only after bias start, preset and band search, over 20 us after enable. The
# row holds the divider to 1 us. A short run shows most starts, and a case that is not in
# order by its end is run again over the whole microsecond.
SHORT_S = 40e-9
HOLD_S = 1e-6


def case(header, netlist, folder, f_osc, level, release, supply):
    """The case's start time, or None where it is not in order by the end of the hold, and the time at
    which i and ib, and q and qb, first part (None where they never do)."""
    name = f"start_{f_osc / 1e6:.0f}_{LEVELS[level]}"
    for stop in (SHORT_S, HOLD_S + start.HELD_PERIODS * 2 / f_osc):
        run = spice.run(start.deck(header, netlist, f_osc, level, stop, name, release), folder, name)
        time, columns = spice.read_table(folder / name, 4)
        waves = dict(zip(start.PHASES, columns))
        try:
            parted = start.break_time(time, waves, supply)
            return name, start.order_time(time, waves, supply, f_osc), parted, run
        except start.NotInOrder as error:
            if stop > SHORT_S:
                print(f"note: {name}: {error}")
                for phase, level in start.mean_levels(time, waves, f_osc).items():
                    print(f"{name}_{phase}_mean_v = {level:.4f}")
                return name, None, None, run
            print(f"{name}: {error}; running {HOLD_S * 1e6:.0f} us")


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise start.StartError("$SIGNOFF_VDD is not set")

    times = {}
    for index, (f_osc, level) in enumerate((f_osc, level) for f_osc in FREQUENCIES for level in LEVELS):
        release = start.PRESET_S + index / (4 * f_osc)
        name, at, parted, run = case(header, netlist, folder, f_osc, level, release, supply)
        print(f"{name}_release_ns = {release * 1e9:.3f}")
        if parted is not None:
            print(f"{name}_break_ns = {parted * 1e9:.3f}")
        if at is None:
            # Any start within the hold would have been found, so the run's length stands as the
            # figure and fails the row. The cases left cannot change that and are not run.
            length = (HOLD_S + start.HELD_PERIODS * 2 / f_osc) * 1e9
            print(f"{name}_ns = {length:.3f}")
            print(f"{name}_timepoints = {run.timepoints}")
            print(f"start_ns = {length:.3f}")
            print(f"note: {name} is not in order by the end of its {length:.1f} ns run, which is given "
                  f"as its start time. The cases after it are not run.")
            return
        times[name] = at
        print(f"{name}_ns = {at * 1e9:.3f}")
        print(f"{name}_timepoints = {run.timepoints}")
    name, latest = start.worst(times)
    print(f"start_ns = {latest * 1e9:.3f}")
    print(f"latest case: {name}")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (start.StartError, spice.SimulationError, ValueError, OSError) as error:
        print(f"div2_start bench: {error}", file=sys.stderr)
        sys.exit(1)
