import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import edges, pump, ring, spice  # noqa: E402

TARGET_HZ = 1030e6  # mean ratio 10.3, as in the loop bench
PERIOD = 1 / pump.REFERENCE_HZ
FIRST_EDGE = 5e-9
RESET_RELEASE = 2e-9
SETTLE = 20  # reference cycles before the record
RECORD = 10  # reference cycles judged
MAX_STEP = 20e-12
EDGE = 100e-12
SWEEP = np.round(np.arange(0.45, 1.25 + 1e-9, 0.05), 3)
ENDS = (ring.WINDOW[0], ring.WINDOW[1])
LEADS = (1.5e-9, 1.8e-9)  # first two trials of the search, either side of the usual lock
LEAD_TOLERANCE = 1e-12
KVCO_SPAN = 0.1  # volts either side of the point where Kvco is fitted

# Nets between blocks, as routed in the top level
WIRES = {"ref": "10f", "fb": "15f", "up": "2f", "upb": "2f", "dn": "2f", "dnb": "2f", "ibias_pump": "5f",
         "ibias_vco": "1f", "vctrl": "5f", "vtune": "3f"}
V2I_NETS = {"vdd": "vdd", "vss": "0", "vtune": "vtune", "vbn": "vbn", "vbp": "vbp", "ibias": "ibias_vco", "preset": "0", "vr": "vdd"}


class BenchError(RuntimeError):
    pass


def corner_from_environment():
    try:
        return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"the corner is not given: {error}") from None


# OSCILLATOR GAIN
def lock_point(header, netlist, folder):
    """Band kept for TARGET_HZ, the control voltage that gives it, and Kvco there (Hz/V)."""
    band = ring.choose_band(header, netlist, folder, TARGET_HZ)
    centre = ring.VMID
    for _ in range(2):
        volts = np.array([centre - KVCO_SPAN, centre, centre + KVCO_SPAN])
        found = ring.frequencies(header, netlist, folder, [(band, volt) for volt in volts], name=f"kvco{band}")
        row = np.array([found[(band, volt)] for volt in volts])
        vlock = ring.voltage_for(volts, row, TARGET_HZ)
        if abs(vlock - centre) <= KVCO_SPAN:
            break
        centre = vlock  # fit again around the lock point rather than extrapolate
    else:
        raise BenchError(f"band {band}: the lock voltage {vlock:.3f} V lies outside the fitted points")
    if not ring.WINDOW[0] <= vlock <= ring.WINDOW[1]:
        raise BenchError(f"band {band} needs {vlock:.3f} V for {TARGET_HZ / 1e6:.0f} MHz, outside the control window")
    return band, vlock, ring.kvco_per_v(volts, row, vlock) * TARGET_HZ


# DECKS
def v2i_instance(netlist):
    """The V-to-I on vtune, its pins joined by name, since its port list is still changing."""
    found = re.search(r"^\.subckt\s+vco_v2i\s+(.*)$", Path(netlist).read_text(), re.M | re.I)
    if not found:
        raise BenchError(f"{netlist} holds no vco_v2i")
    ports = found[1].split()
    if unknown := [port for port in ports if port.lower() not in V2I_NETS]:
        raise BenchError(f"vco_v2i has ports {', '.join(unknown)} that the pump bench does not know")
    return "xv2i " + " ".join(V2I_NETS[port.lower()] for port in ports) + " vco_v2i"


def wire_loads(nets):
    return "\n".join(f"cw_{net} {net} 0 {WIRES[net]}" for net in nets)


def currents_deck(header, netlist, vdd, v2i):
    """bias_ref and the pump with vctrl held, in every state of up, dn and pump_en, over the window."""
    states = [("idle", 0, 0, 1), ("up", 1, 0, 1), ("down", 0, 1, 1)]
    states += [(f"off{up}{down}", up, down, 0) for up in (0, 1) for down in (0, 1)]
    lines = [
        "pump currents and leakage",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLY AND CONTROLS",
        f"vdd vdd 0 {vdd}",
        "vup up 0 0",
        f"vupb upb 0 {vdd}",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        f"ven pump_en 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        f"vtune vtune 0 {ring.VMID}",
        f"vhold vctrl 0 {ring.VMID}",
        "",
        "* BLOCKS",
        "xbias vdd 0 bias_en ibias_pump ibias_vco bias_ref",
        "xpump vdd 0 up upb dn dnb pump_en ibias_pump vctrl charge_pump",
        v2i,
        wire_loads(["ibias_pump", "ibias_vco"]),
        "",
        ".control",
        "set num_threads=1",
    ]
    for name, up, down, enable in states:
        lines += [f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                  f"alter vdn dc = {down * vdd}", f"alter vdnb dc = {(1 - down) * vdd}",
                  f"alter ven dc = {enable * vdd}"]
        if enable:
            lines.append(f"dc vhold {SWEEP[0]} {SWEEP[-1] + 1e-6} {SWEEP[1] - SWEEP[0]:.3f}")
        else:
            lines.append(f"dc vhold {ENDS[0]} {ENDS[1] + 1e-6} {ENDS[1] - ENDS[0]:.3f}")
        lines += [f"wrdata {name}.dat i(vhold)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), [state[0] for state in states]


def lock_deck(header, netlist, vdd, vlock, lag, v2i):
    """Detector, pump, bias and filter with the feedback clock lag behind the reference at the sources."""
    stop = FIRST_EDGE + (SETTLE + RECORD) * PERIOD
    high = PERIOD / 2 - EDGE
    return f"""detector, pump and filter in lock
.include {header}
.include {netlist}

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
vpump_en pump_en 0 {vdd}
vpreset preset 0 0
vpfd_rst pfd_rst 0 pwl(0 {vdd} {RESET_RELEASE:.4e} {vdd} {RESET_RELEASE + EDGE:.4e} 0)

* REFERENCE AND FEEDBACK THROUGH 50 OHM
* The feedback clock passes the same input buffer, so both detector inputs see real edges.
vref_source ref_source 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})
rref_source ref_source ref_clk 50
xref vdd 0 ref_clk ref ref_buffer
vfb_source fb_source 0 pulse(0 {vdd} {FIRST_EDGE + lag:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e})
rfb_source fb_source fb_clk 50
xfb vdd 0 fb_clk fb ref_buffer

* BLOCKS
xbias vdd 0 bias_en ibias_pump ibias_vco bias_ref
xpfd vdd 0 ref fb pfd_rst up upb dn dnb pfd
xpump vdd 0 up upb dn dnb pump_en ibias_pump vctrl charge_pump
xfilter vdd 0 vctrl vtune preset loop_filter
* vbn and vbp are the V-to-I's own diode nodes, so the ring's gates on them set no load on vtune.
{v2i}
{wire_loads(WIRES)}

.ic v(vctrl)={vlock:.4f} v(xfilter.zero)={vlock:.4f} v(vtune)={vlock:.4f}
.options method=trap
.tran 5p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set num_threads=1
run
wrdata lock.dat v(ref) v(fb) v(vtune) v(xfilter.zero)
rusage all
.endc
.end
"""


# RUNS
def pump_figures(header, netlist, folder, vdd, v2i, vlock):
    deck, names = currents_deck(header, netlist, vdd, v2i)
    for name in names:
        (folder / f"{name}.dat").unlink(missing_ok=True)
    spice.run(deck, folder, "currents")
    records = {}
    for name in names:
        volts, (current,) = spice.read_table(folder / f"{name}.dat", 1)
        records[name] = (np.round(volts, 3), current)
    volts = records["idle"][0]
    if not np.array_equal(volts, SWEEP):
        raise BenchError(f"the sweep covered {volts} V, not {SWEEP} V")
    up, down, offset = pump.pump_currents(records["idle"][1], records["up"][1], records["down"][1])
    mismatch, where = pump.worst(pump.mismatch_pct(up, down))
    share = offset / (0.5 * (up + down)) * 100
    leaks = {}
    for label, end in zip(("low", "high"), ENDS):
        values = [pump.leakage_at(records[name][0], records[name][1], end) for name in names if name.startswith("off")]
        leaks[label] = pump.worst(values)[0]
    at_lock = [float(np.interp(vlock, volts, value)) for value in (up, down, offset, share)]
    return {
        "icp_up_ua": at_lock[0] * 1e6,
        "icp_dn_ua": at_lock[1] * 1e6,
        "offset_ua": at_lock[2] * 1e6,
        "offset_pct": at_lock[3],
        "offset_pct_worst": pump.worst(share - 15)[0] + 15,
        "mismatch_pct": mismatch,
        "mismatch_at_v": volts[where],
        "leak_low_na": leaks["low"] * 1e9,
        "leak_high_na": leaks["high"] * 1e9,
    }


def lock_run(header, netlist, folder, vdd, vlock, lag, v2i, index):
    """One run at a source lag: the drift of C1's node a cycle and the record."""
    (folder / "lock.dat").unlink(missing_ok=True)
    run = spice.run(lock_deck(header, netlist, vdd, vlock, lag, v2i), folder, f"lock{index}")
    time, (ref, fb, vtune, zero) = spice.read_table(folder / "lock.dat", 4)
    start = FIRST_EDGE + SETTLE * PERIOD
    drift = pump.drift_per_cycle(time, zero, start, PERIOD, RECORD)
    return drift, (time, ref, fb, vtune), run


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd = corner_from_environment()
    v2i = v2i_instance(netlist)

    # OSCILLATOR GAIN AT THIS CORNER
    band, vlock, kvco = lock_point(header, netlist, folder / "ring")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_per_v = {kvco / TARGET_HZ:.4f}")

    # PUMP CURRENTS AND LEAKAGE
    figures = pump_figures(header, netlist, folder, vdd, v2i, vlock)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")

    # LEAD THAT HOLDS VCTRL
    runs = {}

    def drift_at(lag):
        runs[lag] = lock_run(header, netlist, folder, vdd, vlock, lag, v2i, len(runs))
        return runs[lag][0]

    lag, drift, tried = pump.find_lead(drift_at, *LEADS, LEAD_TOLERANCE)
    if lag not in runs or len(tried) != len(runs):
        raise BenchError("the lead search lost track of its runs")
    drift, (time, ref, fb, vtune), run = runs[lag]
    start = FIRST_EDGE + SETTLE * PERIOD
    stop = start + RECORD * PERIOD
    reference = edges.crossings(time, ref, vdd / 2)
    feedback = edges.crossings(time, fb, vdd / 2)
    lead = pump.edge_lag(reference[(reference >= start) & (reference < stop)], feedback, PERIOD)

    # SPUR FROM THE RIPPLE OF VTUNE
    window_time, window_tune = clip(time, vtune, start, stop)
    first = pump.steady_harmonic(window_time, window_tune, pump.REFERENCE_HZ, 1)
    second = pump.steady_harmonic(window_time, window_tune, pump.REFERENCE_HZ, 2)
    pump.check_drift(drift, first, 1)
    pump.check_drift(drift, second, 2)
    spur = pump.spur_dbc(kvco, first, pump.REFERENCE_HZ, 1)
    print(f"lead_ps = {lead * 1e12:.1f}")
    print(f"lead_source_ps = {lag * 1e12:.1f}")
    print(f"lead_runs = {len(tried)}")
    print(f"drift_uv_per_cycle = {drift * 1e6:.3f}")
    print(f"ripple_v1_uv = {first * 1e6:.2f}")
    print(f"ripple_v2_uv = {second * 1e6:.2f}")
    print(f"ripple_pp_mv = {np.ptp(window_tune) * 1e3:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_quad_dbc = {spur - pump.QUADRATURE_DB:.2f}")
    print(f"spur2_dbc = {pump.spur_dbc(kvco, second, pump.REFERENCE_HZ, 2):.2f}")
    print(f"spur2_quad_dbc = {pump.spur_dbc(kvco, second, pump.REFERENCE_HZ, 2) - pump.QUADRATURE_DB:.2f}")
    print(f"lock_timepoints = {run.timepoints}")
    print(f"lock_cpu_s = {run.cpu_s:.1f}")
    plot(folder / "pump_ripple.png", window_time - start, window_tune, corner, spur)


def plot(path, time, tune, corner, spur):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=80)
    axes.plot(time * 1e9, (tune - tune.mean()) * 1e3, linewidth=1)
    axes.set_xlabel("time in the record (ns)")
    axes.set_ylabel("vtune less its mean (mV)")
    axes.set_title(f"vtune ripple in lock at {corner}: reference spur {spur:.1f} dBc")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def clip(time, value, start, stop):
    """The record between start and stop, with both ends interpolated onto it."""
    inside = (time > start) & (time < stop)
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise BenchError(f"the run ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)])))


if __name__ == "__main__":
    try:
        main()
        spice.report_cpu()
    except (BenchError, pump.PumpError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"pump bench: {error}", file=sys.stderr)
        sys.exit(1)
