"""The loop model at one corner, from block figures measured on that corner's transistors."""

import importlib
import json
import math
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import blocks, mash, model, ring, spice

CROSSOVER_TARGET = 1.0e6  # Hz, at ss at the top of the gain spread
RELOCK_RATIOS = ((8, 0x8000), (10, 19661), (11, 0x8000))
JITTER_ENDS = ((8, 0x8000), (11, 0x8000))
ESTIMATE = "estimate from simulated sensitivities and device noise"
REGENERATE = "make nominal"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "omel.limits.toml"


def show(name, value, unit_scale=1.0, digits=4, note=""):
    if not np.isfinite(value):
        raise blocks.BlockError(f"{name} came out {value!r}")
    print(f"{name} = {value * unit_scale:.{digits}g}{f'  ({note})' if note else ''}")


def fraction_text(pair):
    n_int, n_frac = pair
    return f"{n_int} + 0x{n_frac:04X}/65536 ({n_int + n_frac / mash.MODULUS:.5f})"


# PHASE MARGIN
def margin_figures(parameters, point):
    windows = ring.lock_windows(np.array(parameters.volts), np.array(parameters.table), vmid=parameters.vmid)
    result = model.margin_over_bands(parameters, windows)
    margin, crossing = model.phase_margin(parameters, point.kvco_per_n)
    target = model.icp_for_crossover(parameters, result.top.kvco_per_n, CROSSOVER_TARGET)
    show("phase_margin_deg", result.degrees)
    show("pm_crossover_mhz", result.crossover_hz, 1e-6)
    show("pm_worst_band", result.worst.band)
    show("pm_worst_vtune_v", result.worst.vtune)
    show("pm_worst_kvco_per_n_mhz_per_v", result.worst.kvco_per_n, 1e-6)
    print(f"note: the worst phase margin is in band {result.worst.band} at the {result.worst.end} end of its gain "
          f"over its lock window")
    show("lock_point_margin_deg", margin)
    show("crossover_mhz", crossing, 1e-6)
    show("top_kvco_per_n_mhz_per_v", result.top.kvco_per_n, 1e-6)
    show("top_crossover_mhz", result.top_crossover_hz, 1e-6)
    show("top_bandwidth_mhz", model.closed_loop_bandwidth(parameters, result.top.kvco_per_n), 1e-6,
         note="closed loop, 3 dB")
    show("pm_tune_path_cost_deg", np.degrees(np.arctan(result.crossover_hz / parameters.tune_pole))
         + 360 * result.crossover_hz * parameters.tune_delay, note="the tuning path's share at the worst point's crossover")
    show("icp_for_crossover_ua", target, 1e6)
    return result


# RELOCK
def relock_figures(parameters):
    worst = None
    for n_int, n_frac in RELOCK_RATIOS:
        result = model.relock(parameters, n_int, n_frac)
        label = f"{n_int + n_frac / mash.MODULUS:.1f}".replace(".", "p")
        show(f"relock_{label}_us", result.seconds, 1e6)
        if worst is None or result.seconds > worst[1].seconds:
            worst = ((n_int, n_frac), result)
    pair, result = worst
    show("relock_us", result.seconds, 1e6)
    show("relock_worst_ratio", pair[0] + pair[1] / mash.MODULUS)
    show("relock_worst_return_ns", result.worst_phase, 1e9)
    show("relock_down_pulse_ns", result.down_pulse, 1e9)
    show("relock_droop_mv", result.droop, 1e3)
    return result


# JITTER
def jitter_corners(path=LIMITS):
    """Corners at which a row of the locked limits judges model.jitter_ps."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise blocks.BlockError(f"the jitter rows' corners cannot be read: {error}") from None
    every = [corner["name"] for corner in limits.get("corner", [])]
    rows = [row for row in limits.get("spec", []) if row.get("figure") == "model.jitter_ps"]
    if not rows:
        raise blocks.BlockError(f"{path} has no row on model.jitter_ps")
    return {name for row in rows for name in row.get("corners", every)}


def noise_module():
    try:
        return importlib.import_module("omel.noise")
    except ModuleNotFoundError as error:
        raise blocks.BlockError(f"no noise estimate: {error}; the jitter row needs omel.noise") from None


def jitter_figures(parameters, header, netlist, folder, corner):
    rows = model.scan_modulator(parameters, model.fraction_scan())
    pair, point, seconds = max(rows, key=lambda row: row[2])
    show("mash_worst_ps", seconds, 1e12, note=f"modulator alone at its worst fraction, {ESTIMATE}")
    show("mash_worst_ratio", point.ratio, digits=8)
    show("mash_worst_n_frac", pair[1], digits=6)
    for end in JITTER_ENDS:
        found = next(row for row in rows if row[0] == end)
        show(f"mash_{end[0]}p5_ps", found[2], 1e12, note=ESTIMATE)

    noise = noise_module()
    estimates = []
    for fraction in dict.fromkeys([pair, *JITTER_ENDS]):
        point = model.lock_point(parameters, fraction[0] + fraction[1] / mash.MODULUS)
        sources = noise.estimate(header, netlist, Path(folder) / f"noise_{fraction[0]}_{fraction[1]:04x}", corner,
                                 point.band, point.vtune)
        estimate = model.jitter_estimate(parameters, point, fraction, sources)
        estimates.append(estimate)
        print(f"note: {fraction_text(fraction)} in band {point.band} at {point.vtune:.3f} V: "
              f"{estimate.total * 1e12:.2f} ps, {ESTIMATE}")
        for line in sources.describe().splitlines():
            print(f"note:   {line}")
    worst = max(estimates, key=lambda estimate: estimate.total)
    show("jitter_ps", worst.total, 1e12, note=ESTIMATE)
    show("jitter_ratio", worst.point.ratio, digits=8)
    for name, value in worst.seconds.items():
        show(f"jitter_{name}_ps", value, 1e12, note=ESTIMATE)
    return worst


def plot_phase_noise(estimate, corner, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5.5, 3.6), dpi=80)
    hertz = estimate.hertz
    total = np.zeros_like(hertz)
    modulator = np.interp(hertz, estimate.modulator_hertz, estimate.modulator_spectrum)
    for name, spectrum in [("modulator", modulator), *estimate.spectra.items()]:
        total += spectrum
        axes.semilogx(hertz, 10 * np.log10(np.maximum(spectrum / 2, 1e-30)), linewidth=0.9,
                      label=f"{name} {estimate.seconds[name] * 1e12:.2f} ps")
    axes.semilogx(hertz, 10 * np.log10(total / 2), "k", linewidth=1.4, label=f"total {estimate.total * 1e12:.2f} ps")
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the oscillator (dBc/Hz)")
    axes.set_title(f"Phase noise by source at {corner}, ratio {estimate.point.ratio:.4f} (estimate)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# NOMINAL PARAMETERS
def write_parameters(parameters, point, path):
    document = {
        "generated": f"Generated by omel.modelbench from the block benches at {parameters.corner}; "
                     f"do not edit. Regenerate with: {REGENERATE}",
        "parameters": parameters.to_dict(),
        "lock_point": {"ratio": point.ratio, "band": point.band, "vtune": point.vtune},
    }
    Path(path).write_text(json.dumps(document, indent=1) + "\n")


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    corner = blocks.Corner.from_environment()

    # BLOCKS AT THIS CORNER
    measured = blocks.measure(header, netlist, folder, corner, jobs=2)
    parameters, point, filtered = measured.parameters, measured.point, measured.filter
    write_parameters(parameters, point, folder / f"nominal_{corner.name}.json")
    show("band", point.band)
    show("vlock_v", point.vtune)
    show("icp_up_ua", parameters.icp_up, 1e6)
    show("icp_dn_ua", parameters.icp_dn, 1e6)
    show("offset_ua", parameters.offset, 1e6)
    show("kvco_mhz_per_v", point.kvco, 1e-6)
    show("kvco_per_v", point.kvco / point.hertz)
    show("icp_r1_v", parameters.icp_up * parameters.r1)
    show("r1_kohm", parameters.r1, 1e-3)
    show("c1_pf", parameters.c1, 1e12)
    show("c2_pf", parameters.c2, 1e12)
    show("r3_kohm", parameters.r3, 1e-3)
    show("c3_pf", parameters.c3, 1e12)
    show("filter_misfit_pct", filtered.misfit, 100)
    show("pump_conductance_us", filtered.conductance, 1e6)
    show("leak_pa", parameters.leak, 1e12)
    show("reset_width_ps", parameters.reset_width, 1e12)
    show("up_width_ps", measured.up_width, 1e12)
    show("pulse_charge_fc", parameters.pulse_charge, 1e15, note="charge per cycle beyond the currents times the widths")
    show("pulse_slope_ua", measured.pulses.slope, 1e6, note="charge per cycle per second of lag, with real edges")
    show("pulse_zero_ps", measured.pulses.zero, 1e12, note="lag at which the detector and pump balance")
    show("preset_tau_us", parameters.preset_tau, 1e6)
    show("vmid_v", parameters.vmid)
    show("lead_ps", parameters.lead, 1e12)
    show("tune_pole_mhz", measured.pole.hertz, 1e-6, note="vtune to the tuning current into the ring's vr")
    show("tune_delay_ns", measured.pole.delay, 1e9, note="the rest of its phase lag at 0.5 to 2 MHz")
    if math.isfinite(measured.pole.corner_hz):
        show("tune_3db_mhz", measured.pole.corner_hz, 1e-6)
    show("ring_current_ma", measured.pole.ring_current, 1e3, note="operating point of the tuning path's AC run")

    # LOOP
    margin_figures(parameters, point)
    relock_figures(parameters)

    # The noise estimate takes most of the bench's time, so it runs only where a row judges jitter.
    # The loop choice needs the block figures alone, and a run for it leaves the estimate out, so its
    # jitter rows stay unmeasured.
    if os.environ.get("OMEL_MODEL_BLOCKS_ONLY"):
        print("note: OMEL_MODEL_BLOCKS_ONLY is set, so no jitter figure or noise estimate is made")
        return
    # OMEL_MODEL_JITTER makes the estimate at a corner that no row judges, such as a crossing.
    judged = jitter_corners()
    if corner.name not in judged and not os.environ.get("OMEL_MODEL_JITTER"):
        print(f"note: jitter is judged at {', '.join(sorted(judged))} only, so no jitter figure or noise estimate "
              f"is made at {corner.name}")
        return
    estimate = jitter_figures(parameters, header, netlist, folder, corner)
    plot_phase_noise(estimate, corner.name, folder / "phase_noise.png")


def entry():
    try:
        main()
        spice.report_cpu()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    entry()
