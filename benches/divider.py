import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import divider, ring, spice  # noqa: E402

LOCK_HZ = 1150e6
# The divider is counted one band step (5%) above the fastest ring point, so a ring that
# lands a step faster than this run still counts right.
MARGIN = 0.05
TOP_POINT = (0, ring.WINDOW[1])
SEARCH_POINT = (0, ring.VMID)


def count(header, netlist, folder, name, f_clk, process):
    t_ctl = divider.control_time(f_clk, process)
    run = spice.run(divider.deck(header, netlist, f_clk, t_ctl), folder, name)
    time, values = spice.read_table(folder / "divider", 4 + len(divider.LINES))
    fb_clk, marker, clock, current = values[:4]
    levels = dict(zip(divider.LINES, values[4:]))
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise divider.DividerError("$SIGNOFF_VDD is not set")
    result = divider.measure(time, fb_clk, marker, clock, current, levels, supply, f_clk)
    for k, counted, expected in result.misses:
        print(f"{name}: division {k} counted {counted} cycles at ratio {expected}")
    return t_ctl, result, run


def report(tag, f_clk, t_ctl, result, run):
    print(f"clock_{tag}_mhz = {f_clk / 1e6:.2f}")
    print(f"control_{tag}_ns = {t_ctl * 1e9:.4f}")
    print(f"count_errors_{tag} = {result.errors}")
    print(f"divisions_{tag} = {result.divisions}")
    print(f"transition_errors_{tag} = {result.transition_errors}")
    print(f"fixed_errors_{tag} = {result.fixed_errors}")
    print(f"control_delay_{tag}_ns = {result.control_delay_min * 1e9:.4f}")
    print(f"control_delay_max_{tag}_ns = {result.control_delay_max * 1e9:.4f}")
    print(f"fb_delay_{tag}_ps = {result.fb_delay * 1e12:.2f}")
    print(f"fb_delay_spread_{tag}_ps = {result.fb_delay_spread * 1e12:.2f}")
    print(f"fb_clk_runts_{tag} = {result.runts}")
    print(f"divider_power_{tag}_mw = {result.power * 1e3:.4f}")
    print(f"timepoints_{tag} = {run.timepoints}")


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    process = os.environ.get("SIGNOFF_PROCESS", "")

    # FASTEST RING POINT
    points = [SEARCH_POINT, TOP_POINT]
    found = ring.frequencies(header, netlist, folder / "ring", points, name="top")
    point, ring_top = divider.fastest(found)
    if point != TOP_POINT:
        raise divider.DividerError(f"band 0 runs faster at {SEARCH_POINT[1]} V than at {TOP_POINT[1]} V")
    top = ring_top * (1 + MARGIN)
    print(f"ring_search_top_mhz = {found[SEARCH_POINT] / 1e6:.2f}")
    print(f"ring_top_mhz = {ring_top / 1e6:.2f}")

    # COUNTS
    runs = [("lock", LOCK_HZ), ("top", top)]
    errors = 0
    for tag, f_clk in runs:
        t_ctl, result, run = count(header, netlist, folder / tag, tag, f_clk, process)
        report(tag, f_clk, t_ctl, result, run)
        errors += result.errors
    print(f"count_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (divider.DividerError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"divider bench: {error}", file=sys.stderr)
        sys.exit(1)
