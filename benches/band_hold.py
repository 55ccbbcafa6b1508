import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import hold, ring, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Control voltage that every band's lock window needs over supply and temperature.")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes run side by side, one thread each")
    arguments = parser.parse_args()

    header, netlist = spice.signoff_files()
    folder = spice.run_folder() / "band_hold"
    volts, tables, temperatures = hold.tuning_tables(header, netlist, folder, jobs=arguments.jobs)

    # TEMPERATURE OF EACH DECK
    for (temperature, supply), readings in temperatures.items():
        name = hold.point_name((temperature, supply))
        print(f"temp_{name}_c = {min(readings):.2f}")
        print(f"temp_{name}_max_c = {max(readings):.2f}")

    # DRIFT AT A FIXED BAND AND CONTROL VOLTAGE
    drift, band, vtune = hold.largest_drift(volts, tables)
    print(f"drift_max_pct = {drift * 100:.3f}")
    print(f"drift_worst_band = {band}")
    print(f"drift_worst_vtune_v = {vtune:.3f}")

    # WINDOW ENDS OVER THE POINTS
    result = hold.band_hold(volts, tables)
    for label, need in (("low", result.low), ("high", result.high)):
        print(f"{label}_v = {hold.finite(need.volts, label):.4f}")
        print(f"{label}_band = {need.band}")
        print(f"{label}_chosen_temp_c = {need.chosen[0]:g}")
        print(f"{label}_chosen_vdd_v = {need.chosen[1]:g}")
        print(f"{label}_held_temp_c = {need.held[0]:g}")
        print(f"{label}_held_vdd_v = {need.held[1]:g}")
        print(f"worst {label}: {hold.describe(need)}", file=sys.stderr)
    print(f"margin_v = {result.margin_v:.4f}")

    # The filter's preset follows the supply, so the search at 1.71 V centres the window near 0.81 V. This
    # figure chooses each band at that preset instead of at vmid, and is printed for the loop's use only.
    following = hold.band_hold(volts, tables, vmid=hold.preset)
    print(f"preset_low_v = {following.low.volts:.4f}")
    print(f"preset_high_v = {following.high.volts:.4f}")
    print(f"preset_margin_v = {following.margin_v:.4f}")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (hold.HoldError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"band_hold bench: {error}", file=sys.stderr)
        sys.exit(1)
