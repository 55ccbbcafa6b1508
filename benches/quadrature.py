import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import quadrature as quad, ring, spice  # noqa: E402
from omel.blocks import BlockError  # noqa: E402


def label(pair):
    return "_".join(phase.removeprefix("clk_") for phase in pair)


def report(tag, result, vmid_hertz, ring_hertz):
    held, found = result.held, result.spacing
    print(f"band_{tag} = {result.band}")
    print(f"vmid_mhz_{tag} = {vmid_hertz / 1e6:.2f}")
    print(f"ring_mhz_{tag} = {ring_hertz / 1e6:.2f}")
    print(f"osc_mhz_{tag} = {held.hertz / 1e6:.3f}")
    print(f"out_mhz_{tag} = {1e-6 / found.period:.3f}")
    print(f"vtune_{tag}_v = {held.point.vtune:.4f}")
    print(f"ctl_{tag}_v = {held.point.control:.4f}")
    print(f"residual_{tag}_mv = {1e3 * held.residual:.3f}")
    for sense, values in (("rise", found.rising), ("fall", found.falling)):
        for pair, value in values.items():
            print(f"{tag}_{sense}_{label(pair)}_error_deg = {value - 90:.3f}")
    for phase, value in found.duty.items():
        print(f"{tag}_{phase}_duty_pct = {value:.3f}")
    print(f"{tag}_clk_duty_pct = {result.clk_duty:.3f}")
    print(f"{tag}_clkb_duty_pct = {result.clkb_duty:.3f}")
    print(f"{tag}_osc_duty_pct = {result.osc_duty:.3f}")
    print(f"{tag}_drift_deg = {max(abs(value) for value in found.halves.values()):.3f}")
    print(f"{tag}_timepoints = {held.run.timepoints}")
    print(f"{tag}_cpu_s = {held.run.cpu_s:.1f}")


def main():
    started = time.time()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise quad.QuadratureError("$SIGNOFF_VDD is not set")

    bands, searches = quad.find_bands(header, netlist, folder / "search")
    print(f"search_runs = {searches}")
    tuning, runs = quad.tune(header, netlist, folder / "tune",
                             {tag: (band, hertz, quad.TARGETS[tag]) for tag, (band, hertz) in bands.items()})
    print(f"tuning_runs = {runs}")

    # The high band starts from the low band's equilibrium and slow nodes.
    errors = {}
    control, start = None, None
    for tag, target in quad.TARGETS.items():
        band, vmid_hertz = bands[tag]
        vtune, ring_hertz = tuning[tag]
        point, history = quad.operating_point(header, netlist, folder / tag, band, vtune, target, supply, control, start)
        control, start = point.control, point.start
        print(f"held_runs_{tag} = {len(history)}")
        result = quad.measured_run(header, netlist, folder / tag, band, point, supply, history)
        report(tag, result, vmid_hertz, ring_hertz)
        errors[tag] = result.spacing.error

    tag = max(errors, key=lambda key: errors[key][0])
    error, (sense, first, second) = errors[tag]
    print(f"error_deg = {error:.3f}")
    print(f"worst: band {bands[tag][0]} ({tag}), {sense} {first} to {second}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime + time.process_time():.1f}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (quad.QuadratureError, ring.RingError, BlockError, spice.SimulationError, ValueError, OSError) as error:
        print(f"quadrature bench: {error}", file=sys.stderr)
        sys.exit(1)
