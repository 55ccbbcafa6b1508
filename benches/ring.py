import argparse
import json
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import ring, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Tuning curves of every band of the oscillator core with a loaded vco_buf.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes run side by side, one thread each")
    arguments = parser.parse_args()

    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    volts, table, power = ring.tuning_table(header, netlist, folder / "ring", jobs=max(1, arguments.jobs))
    table_file = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "volts": volts.tolist(), "table": table.tolist()}
    (folder / "tuning_table.json").write_text(json.dumps(table_file) + "\n")

    # BAND FIGURES
    overlap, band = ring.smallest_overlap(volts, table)
    step, faster = ring.largest_step(volts, table)
    windows = ring.lock_windows(volts, table)
    print(f"f_low_mhz = {table.min() / 1e6:.2f}")
    print(f"f_high_mhz = {table.max() / 1e6:.2f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_worst_band = {band}")
    print(f"step_max_pct = {step * 100:.3f}")
    print(f"step_worst_band = {faster}")

    # LOCK WINDOWS AND GAIN
    gains = []
    for band, ((low, high), row) in enumerate(zip(windows, table)):
        lowest, highest = ring.kvco_range(volts, row, low, high)
        gains.append((lowest, highest))
        print(f"band{band}_win_lo_v = {low:.4f}")
        print(f"band{band}_win_hi_v = {high:.4f}")
        print(f"band{band}_kvco_per_v = {ring.kvco_per_v(volts, row):.4f}")
        print(f"band{band}_kvco_min_per_v = {lowest:.4f}")
        print(f"band{band}_kvco_max_per_v = {highest:.4f}")
    print(f"kvco_min_per_v = {min(low for low, _ in gains):.4f}")
    print(f"kvco_max_per_v = {max(high for _, high in gains):.4f}")
    print(f"win_lo_min_v = {min(low for low, _ in windows):.4f}")
    print(f"win_hi_max_v = {max(high for _, high in windows):.4f}")
    print(f"core_power_mw = {max(power.values()) * 1e3:.3f}")
    outside = [band for band, (low, high) in enumerate(windows) if low < ring.WINDOW[0] or high > ring.WINDOW[1]]
    print(f"bands_outside_window = {len(outside)}")
    ring.plot_curves(volts, table, folder / "tuning_curves.png")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
