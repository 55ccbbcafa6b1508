import argparse
import json
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from omel import flow  # noqa: E402

RESULTS = "results/sky130hd/omel_ctrl/base"
LOGS = "logs/sky130hd/omel_ctrl/base"
ROUTED = ROOT / "flow" / "routed.tcl"


def run_flow(folder):
    done = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], cwd=ROOT)
    if done.returncode != 0:
        raise flow.FlowError(f"the stock flow failed in {folder}")


def routed_timing(folder, corner):
    """flow/routed.tcl on the routed design with one corner's Liberty loaded."""
    liberty = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / flow.KIT_LIB / flow.LIBERTY[corner]
    if not liberty.is_file():
        raise flow.FlowError(f"no Liberty at {liberty}")
    environment = dict(os.environ, OMEL_RESULTS=str(folder / RESULTS), OMEL_LIBERTY=str(liberty), OMEL_CORNER=corner,
                       OMEL_POWER="1" if corner == "tt" else "0")
    done = subprocess.run(["sta", "-no_init", "-exit", str(ROUTED)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / f"routed_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        raise flow.FlowError(f"OpenSTA failed on the routed design at {corner}, see {folder}/routed_{corner}.log")
    return flow.routed(done.stdout, corner, power=corner == "tt")


def openroad_version():
    done = subprocess.run(["openroad", "-version"], capture_output=True, text=True)
    if done.returncode != 0 or not done.stdout.strip():
        raise flow.FlowError("openroad -version printed nothing")
    return done.stdout.strip().splitlines()[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR/flow, or build/flow)")
    parser.add_argument("--write", type=Path, help="write the routed control delays to this file")
    options = parser.parse_args()
    if options.folder:
        folder = options.folder.resolve()
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        folder = ROOT / "build" / "flow"

    run_flow(folder)
    figures = flow.metrics(folder / LOGS)
    corners = {corner: routed_timing(folder, corner) for corner in ("ss", "tt", "ff")}
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    # FLOW FIGURES
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    internal, switching, leakage, total = corners["tt"]["power"]
    print(f"power_mw = {total * 1e3:.4f}")
    print("note: power_mw is OpenSTA's at tt on the routed netlist with its parasitics, both clocks at 100 MHz "
          "as in lock, and every other input toggling in 10% of the cycles, carried through the logic")
    print(f"power_internal_mw = {internal * 1e3:.4f}")
    print(f"power_switching_mw = {switching * 1e3:.4f}")
    print(f"power_leakage_mw = {leakage * 1e3:.6f}")
    print(f"cells = {figures['instances'] - figures['tap_cells']}")
    print(f"flip_flops = {figures['flip_flops']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"die_area_um2 = {figures['die_area_um2']:.1f}")
    print(f"utilization_pct = {figures['utilization'] * 100:.1f}")

    # ROUTED TIMING, ONE CORNER AT A TIME
    for corner, found in corners.items():
        print(f"setup_slack_{corner}_ns = {found['slack']['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {found['slack']['hold']:.4f}")
        for clock, (early, late) in found["latency"].items():
            print(f"latency_{clock}_{corner}_ns = {late:.4f}")
        divider = max(found["delay"][(pin, "fb_clk")][1] for pin in flow.DIVIDER)
        print(f"divider_control_{corner}_ns = {divider:.4f}")
        latest = max(late for _, late in found["delay"].values())
        print(f"control_latest_{corner}_ns = {latest:.4f}")

    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.2f}")

    if options.write:
        where = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder.name
        run = f"stock OpenROAD flow (OpenROAD {openroad_version()}) in {where}"
        options.write.write_text(json.dumps(flow.document(corners, run), indent=1) + "\n")
        print(f"wrote {options.write}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (flow.FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
