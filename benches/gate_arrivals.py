import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import gate_arrivals as arrivals, loop, spice  # noqa: E402


def simulate(header, netlist, folder, case):
    run = spice.run(arrivals.deck(header, netlist, case), folder, case.name)
    time, columns = spice.read_table(folder / case.name, len(arrivals.SAVED))
    return run, time, dict(zip(arrivals.SAVED, columns))


def show(name, value):
    if isinstance(value, (int, np.integer)):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--offsets", type=float, nargs="+", help="preset's rise after gate_en's fall, in ns")
    options = parser.parse_args(argv)
    offsets = arrivals.OFFSETS if options.offsets is None else tuple(offset * 1e-9 for offset in options.offsets)

    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise arrivals.ArrivalError("$SIGNOFF_VDD is not set")

    delay = spice.run(arrivals.delay_deck(header, netlist, supply), folder, "set_delay", expect=("set_delay",))
    show("set_delay_still_ns", delay.values["set_delay"] * 1e9)
    chosen = arrivals.cases(delay.values["set_delay"], offsets)
    with ThreadPoolExecutor(max_workers=arrivals.JOBS) as pool:
        results = list(pool.map(lambda case: simulate(header, netlist, folder, case), chosen))

    # CASES
    found, missed, timepoints = {}, {}, 0
    for case, (run, time, waves) in zip(chosen, results):
        if case.stuck or case.clock_stop is not None:
            figures, misses = arrivals.held_figures(time, waves, supply, case.f_osc, case.clock_stop, case.stuck)
        else:
            figures, misses = arrivals.arrival_figures(time, waves, supply, case.f_osc)
        for key, value in figures.items():
            show(f"{case.name}_{key}", value)
        print(f"{case.name}_timepoints = {run.timepoints}")
        timepoints += run.timepoints
        found[case.name] = figures
        if misses:
            missed[case.name] = misses

    # OVERALL
    closes = {name: figures for name, figures in found.items() if "close_ns" in figures}
    pulses = {name: figures["min_pulse_pct"] for name, figures in found.items() if "min_pulse_pct" in figures}
    delays = {name: figures["set_delay_ns"] for name, figures in found.items()}
    name, value = arrivals.worst(pulses, largest=False)
    show("min_pulse_pct", value)
    print(f"shortest pulse: {name}")
    if closes:
        name, value = arrivals.worst({name: figures["close_ns"] for name, figures in closes.items()})
        show("close_ns_max", value)
        show("close_periods_max", closes[name]["close_periods"])
        print(f"latest close: {name}")
        show("hold_edges", sum(figures["hold_edges"] for figures in closes.values()))
        show("order_errors", sum(2 - figures["close_order"] - figures["reopen_order"] for figures in closes.values()))
        show("release_ns_max", arrivals.worst({name: figures["release_ns"] for name, figures in closes.items()})[1])
        show("hold_end_v_max", arrivals.worst({name: figures["hold_end_v"] for name, figures in closes.items()})[1])
    held = {name: figures["end_v"] for name, figures in found.items() if "end_v" in figures}
    if held:
        show("held_end_v_max", arrivals.worst(held)[1])
    show("set_delay_min_ns", arrivals.worst(delays, largest=False)[1])
    show("set_delay_max_ns", arrivals.worst(delays)[1])
    unshown = [name for name, figures in found.items() if figures.get("shown") == 0]
    show("misses", len(missed))
    show("unshown", len(unshown))
    show("timepoints", timepoints)
    for name, misses in missed.items():
        print(f"note: {name} missed: {'; '.join(misses)}")
    for name in unshown:
        print(f"note: in {name} the divider left i = ib by itself before set rose, so the case does not show "
              "set breaking that state")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (arrivals.ArrivalError, loop.BenchError, spice.SimulationError, ValueError, OSError) as error:
        print(f"gate_arrivals bench: {error}", file=sys.stderr)
        sys.exit(1)
