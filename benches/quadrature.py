import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import quadrature as quad, ring, spice  # noqa: E402
from omel.blocks import BlockError  # noqa: E402

# With this set, the bench runs the nominal search that makes the table of nominal points
# (make quadrature_points) in place of a sample at the table's points.
SEARCH = "OMEL_QUADRATURE_SEARCH"


def label(pair):
    return "_".join(phase.removeprefix("clk_") for phase in pair)


def report(tag, result, target):
    held, found = result.held, result.spacing
    print(f"band_{tag} = {result.band}")
    print(f"vtune_{tag}_v = {held.point.vtune:.4f}")
    print(f"target_mhz_{tag} = {target / 1e6:.1f}")
    print(f"osc_mhz_{tag} = {held.hertz / 1e6:.3f}")
    print(f"osc_offset_{tag}_pct = {100 * (held.hertz / target - 1):.3f}")
    print(f"out_mhz_{tag} = {1e-6 / found.period:.3f}")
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
    print(f"{tag}_crossing_duty_pct = {result.crossing_duty:.3f}")
    print(f"{tag}_rise_skew_ps = {1e12 * result.rise_skew:.3f}")
    print(f"{tag}_fall_skew_ps = {1e12 * result.fall_skew:.3f}")
    print(f"{tag}_drift_deg = {max(abs(value) for value in found.halves.values()):.3f}")
    print(f"{tag}_timepoints = {held.run.timepoints}")
    print(f"{tag}_cpu_s = {held.run.cpu_s:.1f}")


def search(header, netlist, folder, supply):
    """The nominal search: bands and vtune on the ring alone, then vtune followed on the whole circuit."""
    if os.environ.get("SIGNOFF_SEED"):
        raise quad.QuadratureError("the nominal points come from a run without mismatch (--samples 0)")
    extracted = "* vco_ring, extracted" in netlist.read_text()
    stamp = quad.stamp()
    bands, searches = quad.find_bands(header, netlist, folder / "search")
    print(f"search_runs = {searches}")
    tuning, runs = quad.tune(header, netlist, folder / "tune",
                             {tag: (band, hertz, quad.TARGETS[tag]) for tag, (band, hertz) in bands.items()})
    print(f"tuning_runs = {runs}")

    # The high band starts from the low band's equilibrium and slow nodes.
    results = {}
    control, start, common = None, None, None
    for tag, target in quad.TARGETS.items():
        band, vmid_hertz = bands[tag]
        vtune, ring_hertz = tuning[tag]
        print(f"vmid_mhz_{tag} = {vmid_hertz / 1e6:.2f}")
        print(f"ring_mhz_{tag} = {ring_hertz / 1e6:.2f}")
        result, held_runs, retunes = quad.nominal_run(header, netlist, folder / tag, band, vtune, target, supply,
                                                      control, start, common)
        held = result.held
        control, start, common = held.point.control, held.averages, held.common
        print(f"held_runs_{tag} = {held_runs}")
        print(f"retunes_{tag} = {retunes}")
        results[tag] = result
        report(tag, result, target)

    points = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "stamp": stamp,
              "netlist": "extracted" if extracted else "schematic"}
    for tag, result in results.items():
        held = result.held
        nominal = quad.Nominal(result.band, held.point.vtune, held.point.control, held.common, held.averages, held.hertz)
        points[tag] = quad.point_entry(nominal, quad.TARGETS[tag], vmid_mhz=round(bands[tag][1] / 1e6, 3),
                                       ring_mhz=round(tuning[tag][1] / 1e6, 3))
    (folder / "points.json").write_text(json.dumps(points, indent=2) + "\n")
    return results


def sample(header, netlist, folder, supply):
    """One sample at the corner's nominal band and vtune for each target."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise quad.QuadratureError("$SIGNOFF_CORNER is not set")
    points = quad.read_points(corner)
    results = {}
    for tag, target in quad.TARGETS.items():
        nominal = points[tag]
        point, history = quad.operating_point(header, netlist, folder / tag, nominal.band, nominal.vtune, target, supply,
                                              nominal.control, nominal.start, nominal.common, quad.SAMPLE_FREQUENCY_LIMIT)
        print(f"held_runs_{tag} = {len(history)}")
        results[tag] = quad.measured_run(header, netlist, folder / tag, nominal.band, point, supply, history)
        quad.check_frequency(nominal.band, nominal.vtune, results[tag].held.hertz, target, quad.SAMPLE_FREQUENCY_LIMIT)
        report(tag, results[tag], target)
    return results


def main():
    started = time.time()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not supply > 0:
        raise quad.QuadratureError("$SIGNOFF_VDD is not set")

    results = (search if os.environ.get(SEARCH) else sample)(header, netlist, folder, supply)

    errors = {tag: result.spacing.error for tag, result in results.items()}
    tag = max(errors, key=lambda key: errors[key][0])
    error, (sense, first, second) = errors[tag]
    print(f"error_deg = {error:.3f}")
    print(f"worst: band {results[tag].band} ({tag}), {sense} {first} to {second}")
    print(f"wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (quad.QuadratureError, ring.RingError, BlockError, spice.SimulationError, ValueError, OSError) as error:
        print(f"quadrature bench: {error}", file=sys.stderr)
        sys.exit(1)
