"""The closed loop on transistors at one corner, from its lock point with a phase step."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import edges, lock, mash, ring, spice

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
N_INT, N_FRAC = 10, 19661  # mean ratio 10.3, 1030 MHz, unless OMEL_N_INT and OMEL_N_FRAC say otherwise
VMID = 0.85
STEP = 2e-9  # phase step at release, feedback late
RUN = 3e-6
PRE_RUN = 120e-9  # free run that finds the feedback edges before the reference is placed
RELEASE_AFTER = 50e-9  # the first feedback edge after this opens the loop
MAX_STEP = 19e-12  # 50 steps a cycle at 1030 MHz
LOAD = "100f"  # each output
SETTLE_BAND = 100e-12
SMOOTHING = 10  # reference cycles in the moving mean that settling and overshoot are read from

PARENTS = ("spice/div2_quad.spice", "spice/fb_divider.spice", "spice/omel_pll.spice")
MODULATOR = ("rtl/mash11.sv", "benches/cosim/mash11_cosim.sv")
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"  # each divider pin is a few fF of gate
DIVIDER_PINS = ("div_ext1", "div_ext0", "div_p3", "div_p2", "div_p1", "div_p0")  # wrapper output, MSB first


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
        except (KeyError, ValueError) as error:
            raise BenchError(f"the corner is not given: {error}") from None


# BLOCK FIGURES
def pump_currents(header, netlist, folder, corner, vctrl):
    """Up, down and offset currents of bias_ref and charge_pump into vctrl held at the lock voltage."""
    deck = f"""pump currents at {corner.name}
.include {header}
.include {netlist}
vdd vdd 0 {corner.vdd}
vup up 0 0
vupb upb 0 {corner.vdd}
vdn dn 0 0
vdnb dnb 0 {corner.vdd}
xbias vdd 0 vdd ibias_pump ibias_vco bias_ref
xpump vdd 0 up upb dn dnb vdd ibias_pump vctrl charge_pump
vhold vctrl 0 {vctrl:.4f}
.control
set num_threads=1
op
print i(vhold)
alter vup dc = {corner.vdd}
alter vupb dc = 0
op
print i(vhold)
alter vup dc = 0
alter vupb dc = {corner.vdd}
alter vdn dc = {corner.vdd}
alter vdnb dc = 0
op
print i(vhold)
.endc
.end
"""
    log = spice.run(deck, folder, "pump").log
    currents = [float(value) for value in re.findall(rf"^i\(vhold\) = ({spice.NUMBER})", log, re.M)]
    if len(currents) != 3:
        raise BenchError(f"the pump deck printed {len(currents)} currents, not 3")
    return pump_figures(*currents)


def pump_figures(idle, rise, fall):
    """Up, down and offset currents in uA from the current into vctrl with the pump idle, up and down.

    A current into vctrl is positive, so the offset sink makes the idle current negative.
    """
    figures = {"icp_up_ua": (rise - idle) * 1e6, "icp_dn_ua": (idle - fall) * 1e6, "offset_ua": -idle * 1e6}
    if any(value <= 0 for value in figures.values()):
        raise BenchError(f"a pump current has the wrong sign: {figures}")
    return figures


def ring_lock_point(header, netlist, folder, target_hz):
    """The band that the band search keeps for the target, and the control voltage that gives the target in it."""
    band = ring.choose_band(header, netlist, folder, target_hz, vmid=VMID)
    volts = np.array([VMID - 0.1, VMID, VMID + 0.1])
    found = ring.frequencies(header, netlist, folder, [(band, vtune) for vtune in volts])
    row = np.array([found[(band, vtune)] for vtune in volts])
    vlock = ring.voltage_for(volts, row, target_hz)
    if not ring.WINDOW[0] <= vlock <= ring.WINDOW[1]:
        raise BenchError(f"band {band} needs {vlock:.3f} V for {target_hz / 1e6:.1f} MHz, outside the control window")
    gain = ring.kvco_per_v(volts, row, vlock)
    return band, vlock, gain * target_hz, gain


# MODULATOR
def ratio_from_environment():
    """Integer and fraction of the mean ratio: the bench's own, or OMEL_N_INT and OMEL_N_FRAC."""
    try:
        n_int = int(os.environ.get("OMEL_N_INT", N_INT))
        n_frac = int(os.environ.get("OMEL_N_FRAC", N_FRAC))
    except ValueError as error:
        raise BenchError(f"the ratio is not a pair of integers: {error}") from None
    if not 5 <= n_int <= 29 or not 0 <= n_frac < mash.MODULUS:  # the modulator adds -1 to +2
        raise BenchError(f"ratio {n_int} + {n_frac}/{mash.MODULUS} is outside the divider's range")
    return n_int, n_frac


def build_modulator(root, folder, n_int, n_frac):
    """Compile the modulator and its co-simulation wrapper for Icarus, at the run's ratio."""
    sources = [root / name for name in MODULATOR]
    if missing := [str(path) for path in sources if not path.is_file()]:
        raise BenchError(f"missing {', '.join(missing)}")
    target = folder / "mash.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), f"-Pmash11_cosim.N_INT={n_int}", f"-Pmash11_cosim.N_FRAC={n_frac}",
               "-s", "mash11_cosim", *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed: {done.stderr.strip()}")
    return target


def kit_buffer(folder):
    """The kit's buffer, copied from its cell library into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"no cell library at {library}")
    found = re.search(rf"(?ms)^\.subckt {KIT_BUFFER} .*?^\.ends", library.read_text())
    if not found:
        raise BenchError(f"{library} holds no {KIT_BUFFER}")
    path = folder / "kit_buffer.spice"
    path.write_text(found[0] + "\n")
    return path


# WHOLE LOOP
def loop_deck(header, netlist, root, buffer, corner, band, vlock, stop, reference):
    """The whole transistor loop with the modulator in d_cosim.

    reference is None for the free run, or (first edge, release time) for the lock run. Until the
    release the detector is held in reset and the pump tristated, so vctrl keeps its preset.
    """
    vdd = corner.vdd
    bits = " ".join(f"{vdd if band >> index & 1 else 0}" for index in range(4, -1, -1))
    if reference is None:
        first, release = 2 * stop, 2 * stop
    else:
        first, release = reference
    includes = "\n".join(f".include {root / name}" for name in PARENTS)
    bands = "\n".join(f"vband{index} band{index} 0 {vdd if band >> index & 1 else 0}" for index in range(5))
    analog = " ".join(f"{pin}_a" for pin in DIVIDER_PINS)
    digital = " ".join(f"{pin}_d" for pin in DIVIDER_PINS)
    buffers = "\n".join(f"xdrive_{pin} {pin}_a 0 0 vlogic vlogic {pin} {KIT_BUFFER}" for pin in DIVIDER_PINS)
    loads = "\n".join(f"cload_{phase} clk_{phase} 0 {LOAD}" for phase in (0, 90, 180, 270))
    return f"""omel loop at {corner.name}, band {band} ({bits})
.include {header}
.include {netlist}
{includes}
.include {buffer}

* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* REFERENCE THROUGH 50 OHM
vsource source 0 pulse(0 {vdd} {first:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
rsource source ref_clk 50

* CONTROLS
vbias_en bias_en 0 {vdd}
vpfd_rst pfd_rst 0 pwl(0 {vdd} {release:.6e} {vdd} {release + 50e-12:.6e} 0)
vpump_en pump_en 0 pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {vdd})
vpreset preset 0 0
vgate_en gate_en 0 {vdd}
{bands}

xpll vdd 0 ref_clk bias_en pfd_rst pump_en preset band4 band3 band2 band1 band0
+ div_p3 div_p2 div_p1 div_p0 div_ext1 div_ext0 gate_en fb_clk ref clk_0 clk_90 clk_180 clk_270 omel_pll
{loads}

* MODULATOR
* Clock insertion and clock-to-Q are estimates until the logic is routed. A kit buffer drives each divider pin.
vrst_n rst_n_a 0 pwl(0 0 1n 0 1.05n {vdd})
aclock [fb_clk rst_n_a] [fb_clk_d rst_n_d] logic_in
.model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=200p fall_delay=200p
amash [rst_n_d fb_clk_d] [{digital}] mash
.model mash d_cosim simulation="ivlng" sim_args=["./mash.vvp"] delay=400p
adrive [{digital}] [{analog}] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=100p t_fall=100p
{buffers}

* The ring, the buffer's input and the divide-by-two start from set states, since their operating
* points are metastable. Without the buffer's, the operating point at ff fell back to a transient
* start of many minutes.
.ic v(xpll.vctrl)={vlock:.4f} v(xpll.vtune)={vlock:.4f} v(xpll.xfilter.zero)={vlock:.4f}
.ic v(xpll.osc)=0 v(xpll.xring.ph1)={vdd} v(xpll.xbuf.a)=0 v(xpll.i)=0 v(xpll.ib)={vdd}
* XSPICE devices make ngspice cut trtol to 1, which doubles the time points; xtrtol keeps the default.
.options method=trap xtrtol=7 klu
.save v(ref) v(fb_clk) v(xpll.vctrl) i(vdd) v(xpll.osc)
.tran 5p {stop:.6e} 0 {MAX_STEP:.3e}
.control
set num_threads=1
* When gmin and source stepping both fail, the transient start is kept to 2 ns of 10 ps steps,
* so a deck without an operating point fails in minutes rather than running past the time-out.
optran 1 1 1 10p 2n 0
run
wrdata loop.dat v(ref) v(fb_clk) v(xpll.vctrl) i(vdd) v(xpll.osc)
rusage all
.endc
.end
"""


def oscillator_hz(time, osc, level):
    """Mean frequency of the ring over the free run's rising edges after RELEASE_AFTER."""
    rising = edges.crossings(time, osc, level)
    rising = rising[rising > RELEASE_AFTER]
    if rising.size < 20:
        raise BenchError(f"the free run gave {rising.size} oscillator edges after {RELEASE_AFTER * 1e9:.0f} ns, too few")
    return (rising.size - 1) / (rising[-1] - rising[0])


def start_voltage(vlock, kvco_hz_per_v, measured_hz, target_hz):
    """Control voltage that moves the free-running loop from measured_hz to target_hz.

    The ring bench drives fixed loads from an ideal supply, so the whole loop runs a few tenths
    of a percent away from it at the same control voltage.
    """
    if kvco_hz_per_v <= 0 or measured_hz <= 0 or target_hz <= 0:
        raise BenchError(f"no start voltage from Kvco {kvco_hz_per_v:.4g} Hz/V and {measured_hz:.4g} Hz")
    correction = (target_hz - measured_hz) / kvco_hz_per_v
    if abs(correction) > 0.1:
        raise BenchError(f"the loop runs {(measured_hz / target_hz - 1) * 100:+.2f}% from the ring bench, "
                         f"{correction * 1e3:+.0f} mV of control, too far to trust either")
    return vlock + correction


def reference_schedule(feedback, lead):
    """First reference edge and release time so that the feedback starts `lead` behind its reference."""
    after = feedback[feedback > RELEASE_AFTER]
    if after.size < 6:
        raise BenchError(f"the free run gave {after.size} feedback edges after {RELEASE_AFTER * 1e9:.0f} ns, too few")
    count = np.arange(after.size)
    slope, intercept = np.polyfit(count, after, 1)
    if abs(slope - PERIOD) > 0.05 * PERIOD:
        raise BenchError(f"the free-running feedback period is {slope * 1e9:.3f} ns, not near {PERIOD * 1e9:.0f} ns")
    release = after[0] + 1e-9
    first = intercept + slope - lead
    while first < release + 0.5e-9:
        first += PERIOD
    return first, release


def analyse(time, ref, feedback_wave, vctrl, current, corner, release, placed):
    """Lock figures of the run from its waveforms; placed is the mean phase error the reference was set to at release."""
    level = corner.vdd / 2
    reference = edges.crossings(time, ref, level)
    feedback = edges.crossings(time, feedback_wave, level)
    reference = reference[reference > release]
    times, errors = lock.phase_errors(reference, feedback, PERIOD)
    means = lock.window_means(errors)
    final = float(means.mean())
    stop = time[-1]
    start = stop - lock.WINDOW * lock.WINDOWS * PERIOD
    smooth = lock.moving_mean(errors, SMOOTHING)
    smooth_times = times[SMOOTHING - 1:]
    step = placed - final
    if step <= 0:
        raise BenchError(f"the run starts {placed * 1e12:.0f} ps behind, not later than its lock at {final * 1e12:.0f} ps")
    overshoot = max(0.0, float(final - smooth.min())) / step * 100
    cycle_vctrl = np.array([vctrl[(time >= a) & (time < b)].mean() for a, b in zip(reference[:-1], reference[1:])])
    tail = (time >= start)
    ripple = max(np.ptp(vctrl[(time >= a) & (time < b)]) for a, b in zip(reference[:-1], reference[1:]) if a >= start)
    settled = lock.settling(smooth_times, smooth, final, SETTLE_BAND)
    if settled is None:
        print(f"note: the {SMOOTHING}-cycle mean phase error is not within {SETTLE_BAND * 1e12:.0f} ps of its final value by the end of the run")
    return {
        "lock_error_ps": lock.lock_error(errors) * 1e12,
        "lead_ps": final * 1e12,
        "step_ps": step * 1e12,
        **({} if settled is None else {"settling_ns": (settled - times[0]) * 1e9}),
        "overshoot_pct": overshoot,
        "vctrl_lock_v": float(vctrl[tail].mean()),
        "vctrl_ripple_mv": float(ripple) * 1e3,
        "power_mw": lock.mean_power(time, current, corner.vdd, start, stop) * 1e3,
    }, (times, errors, smooth_times, smooth, means, reference[:-1], cycle_vctrl)


def plot(path, traces, figures, corner):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    times, errors, smooth_times, smooth, means, cycle_times, cycle_vctrl = traces
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    upper.plot(times * 1e6, errors * 1e9, ".", markersize=2, color="0.6", label="per reference cycle")
    upper.plot(smooth_times * 1e6, smooth * 1e9, "-", linewidth=1, label=f"mean of {SMOOTHING} cycles")
    ends = times[-lock.WINDOW * lock.WINDOWS:].reshape(lock.WINDOWS, lock.WINDOW)
    for window, mean in zip(ends, means):
        upper.plot(window[[0, -1]] * 1e6, [mean * 1e9] * 2, "r-", linewidth=2, label="window means" if window[0] == ends[0][0] else None)
    upper.set_ylabel("phase error (ns)")
    upper.set_title(f"Lock transient at {corner.name}: lock error {figures['lock_error_ps']:.1f} ps")
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.plot(cycle_times * 1e6, cycle_vctrl, "-", linewidth=1)
    lower.set_ylabel("vctrl, cycle mean (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    root = Path.cwd()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    corner = Corner.from_environment()
    n_int, n_frac = ratio_from_environment()
    target = REFERENCE_HZ * (n_int + n_frac / mash.MODULUS)

    # BLOCKS AT THIS CORNER
    band, vlock, kvco, gain = ring_lock_point(header, netlist, folder / "ring", target)
    pump = pump_currents(header, netlist, folder, corner, vlock)
    lead = pump["offset_ua"] / pump["icp_up_ua"] * PERIOD
    print(f"ratio = {target / REFERENCE_HZ:.4f}")
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"kvco_per_v = {gain:.4f}")
    for name, value in pump.items():
        print(f"{name} = {value:.3f}")

    # FREE RUN, THEN THE LOCK RUN
    for name in PARENTS:
        if not (root / name).is_file():
            raise BenchError(f"missing {name}")
    build_modulator(root, folder, n_int, n_frac)
    buffer = kit_buffer(folder)
    spice.run(loop_deck(header, netlist, root, buffer, corner, band, vlock, PRE_RUN, None), folder, "free")
    time, (ref, feedback_wave, vctrl, current, osc) = spice.read_table(folder / "loop.dat", 5)
    measured = oscillator_hz(time, osc, corner.vdd / 2)
    vstart = start_voltage(vlock, kvco, measured, target)
    print(f"free_error_pct = {(measured / target - 1) * 100:.3f}")
    print(f"vstart_v = {vstart:.4f}")

    # The second free run starts at the corrected voltage and places the reference.
    spice.run(loop_deck(header, netlist, root, buffer, corner, band, vstart, PRE_RUN, None), folder, "start")
    time, (ref, feedback_wave, vctrl, current, osc) = spice.read_table(folder / "loop.dat", 5)
    first, release = reference_schedule(edges.crossings(time, feedback_wave, corner.vdd / 2), lead + STEP)

    run = spice.run(loop_deck(header, netlist, root, buffer, corner, band, vstart, RUN, (first, release)), folder, "lock")
    time, (ref, feedback_wave, vctrl, current, osc) = spice.read_table(folder / "loop.dat", 5)
    figures, traces = analyse(time, ref, feedback_wave, vctrl, current, corner, release, lead + STEP)
    plot(folder / "lock_transient.png", traces, figures, corner)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"lock_timepoints = {run.timepoints}")
    print(f"lock_cpu_s = {run.cpu_s:.1f}")


def entry():
    try:
        main()
    except (BenchError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
