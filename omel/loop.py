"""The closed loop on transistors at one corner, from its lock point with a phase step."""

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import blocks, edges, flow, lock, mash, model, ring, spice

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
N_INT, N_FRAC = 10, 19661  # mean ratio 10.3, 1030 MHz, unless OMEL_N_INT and OMEL_N_FRAC say otherwise
VMID = 0.85
STEP = 2e-9  # phase step at release, feedback late
RUN = 3e-6
PRE_RUN = 120e-9  # free run that finds the feedback edges before the reference is placed
FREE_RUN = 0.8e-6  # first free run, long enough for the ring's bank plates to settle
RELEASE_AFTER = 50e-9  # the first feedback edge after this opens the loop
STEPS_PER_CYCLE = 50
HEADROOM = 1.02  # the phase step swings the ring about 1% above its lock frequency
FREE_REFERENCE = 5e-9  # first reference edge of the free runs
LOAD = "100f"  # each output
SETTLE_BAND = 100e-12
SMOOTHING = 10  # reference cycles in the moving mean that settling and overshoot are read from
C1, C2, C3 = 70e-12, 1.2e-12, 0.5e-12  # the filter's nominal capacitors, for the charge that a correction moves

# SPLIT
# The lock run writes its CPU time at PROJECT_AT. When that rate would take the whole run past
# CPU_BUDGET_S, the run is stopped and two shorter runs take its place.
PROJECT_AT = 0.3e-6
STEP_RUN = 1.5e-6  # transistor step response kept for the model when the split is taken
CPU_BUDGET_S = 30 * 60
TEN_CYCLES = 10
SETTLING_BLOCKS = ("ref_buffer", "bias_ref", "pfd", "charge_pump", "loop_filter")
V2I_INPUT = "40f"  # gates of vco_v2i on vtune, which the behavioural oscillator replaces
BEHAVIOURAL_STEP = 20e-12

# START
# Every run starts from initial conditions with uic, so no operating point is needed. The blocks in
# STATIC_BLOCKS get theirs from an operating point of those blocks alone, with the detector outputs
# held in reset and vctrl held at the start voltage. SET_NODES holds every node that is metastable
# or settles slowly, as a share of vdd. The remaining switching nodes start at 0 V and are driven
# to their levels within the first nanosecond.
STATIC_BLOCKS = ("bias_ref", "charge_pump", "loop_filter", "vco_v2i")
HELD_NETS = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
SET_NODES = {
    "xpll.xring.ph1": 1, "xpll.xring.ph2": 0, "xpll.osc": 0,  # two stages set, so the ring leaves its balance point at once
    "xpll.xbuf.a": 0.57, "xpll.xbuf.ctl": 0.38,  # near their operating point, since the duty loop settles in about 100 ns
    "xpll.xbuf.lpk": 0.5, "xpll.xbuf.lpkb": 0.5,
    "xpll.i": 0, "xpll.ib": 1, "xpll.q": 0, "xpll.qb": 1,  # the divide-by-two keeps a state with i equal to ib
    "xpll.xgate.preset_b": 1, "xpll.xgate.delay": 1, "xpll.xgate.hold_b": 1,  # the gate's delayed set, released
    "xpll.vr": ring.VR_SHARE,  # the ring's supply, which floats at vdd in the static blocks' operating point
}
SLOW_NODES = ("xpll.xbuf.a", "xpll.xbuf.ctl", "xpll.xbuf.lpk", "xpll.xbuf.lpkb", "xpll.vr")  # taken from the first free run

# BANK PLATES
# An off bit's plates hang between its capacitors and a weak hold device to vr. From any start they take
# 0.5 to 1 us to settle, and until then the ring runs up to 0.7% fast, so every run after the first free run
# starts them where that run left them. Each plate moves with its stage's output through its capacitors, so a
# plate's start is read from a straight-line fit against that output at the output's own start; a plate set to
# its mean beside an output set to a rail is knocked off again by the first edge.
BANK_PLATES = {f"xpll.xring.bk{stage}_{bit}": output
               for stage, output in enumerate(("xpll.xring.ph1", "xpll.xring.ph2", "xpll.osc"), 1) for bit in range(5)}
START_OFFSETS = (0.0, 0.1e-3, 0.4e-3, 3e-3, 30e-3)  # start voltages of the sweep, above the lock voltage
START_TIME = 5e-9
ALIGN_AFTER = 10e-9

PROBES = ("v(ref)", "v(fb_clk)", "v(xpll.vctrl)", "i(vdd)", "v(xpll.osc)", "v(xpll.xfilter.zero)")
# XSPICE devices make ngspice cut trtol to 1, which doubles the time points; xtrtol keeps the default.
SPICE_OPTIONS = "method=trap xtrtol=7 klu"
PARENTS = ("spice/div2_quad.spice", "spice/fb_divider.spice", "spice/omel_pll.spice")
TOP = "spice/omel_pll.spice"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_BUFFER = "sky130_fd_sc_hd__buf_1"

# LOGIC
# omel_ctrl runs in d_cosim from its wrapper. OMEL_COSIM names another wrapper with the same module,
# parameters and vectors, for use while the logic's own is not there.
WRAPPER = "benches/cosim/omel_ctrl_cosim.sv"
WRAPPER_MODULE = "omel_ctrl_cosim"
LOGIC_INPUTS = ("rst_n", "ref", "fb_clk")  # MSB first, as d_cosim lists a vector
LOGIC_OUTPUTS = ("bias_en", "pfd_rst", "pump_en", "preset", "gate_en", "band4", "band3", "band2", "band1", "band0",
                 "div_ext1", "div_ext0", "div_p3", "div_p2", "div_p1", "div_p0")
# Bridge delays stand in for the routed logic at the bench's corner (flow.delays_at; at a crossing, its devices' corner): the input
# bridges carry the fb_clk tree and d_cosim the rest of the path to the divider controls.
LOGIC_EDGE = 100e-12
LATCH_DELAY = 1e-12
# d_cosim gives 0 on every output until its first delay has passed, which would drop bias_en and
# pfd_rst at the start. Each control therefore passes a transparent latch that holds the preset
# level until the logic's outputs are valid.
PRESET_HOLD = 1e-9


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


@dataclass
class Setup:
    """What every deck of one bench run shares."""
    header: Path
    netlist: Path
    root: Path
    folder: Path
    buffer: Path
    corner: Corner
    band: int
    n_int: int
    n_frac: int
    inner: str  # the kit buffer's inner node

    @property
    def target_hz(self):
        return REFERENCE_HZ * (self.n_int + self.n_frac / mash.MODULUS)

    @property
    def max_step(self):
        return 1 / (STEPS_PER_CYCLE * HEADROOM * self.target_hz)


@dataclass
class LockPoint:
    band: int
    vlock: float
    kvco_hz: float
    gain: float
    volts: np.ndarray
    row: np.ndarray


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
    return LockPoint(band, vlock, gain * target_hz, gain, volts, row)


# RATIO AND LOGIC
def ratio_from_environment():
    """Integer and fraction of the mean ratio: the bench's own, or OMEL_N_INT and OMEL_N_FRAC."""
    try:
        n_int = int(os.environ.get("OMEL_N_INT", N_INT))
        n_frac = int(os.environ.get("OMEL_N_FRAC", N_FRAC))
    except ValueError as error:
        raise BenchError(f"the ratio is not a pair of integers: {error}") from None
    if not mash.N_INT_RANGE[0] <= n_int <= mash.N_INT_RANGE[1] or not 0 <= n_frac < mash.MODULUS:
        raise BenchError(f"ratio {n_int} + {n_frac}/{mash.MODULUS} is outside the register's range")
    return n_int, n_frac


def logic_sources(root):
    """The wrapper and the logic it instantiates; OMEL_COSIM may name another wrapper."""
    wrapper = Path(os.environ.get("OMEL_COSIM", root / WRAPPER))
    if not wrapper.is_absolute():
        wrapper = root / wrapper
    if not wrapper.is_file():
        raise BenchError(f"no co-simulation wrapper at {wrapper}")
    rtl = sorted((root / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no logic in {root / 'rtl'}")
    return [wrapper, *rtl]


def build_logic(setup, name, release, extra=(), top=WRAPPER_MODULE, parameters=None):
    """Compile the logic for Icarus at the run's ratio, band and release time, into name.vvp.

    ngspice waits forever on a missing file in sim_args, so the file is checked here.
    """
    target = setup.folder / f"{name}.vvp"
    target.unlink(missing_ok=True)
    if not 0 < release < 2e-3:  # RELEASE_PS is a 32-bit integer
        raise BenchError(f"release at {release:g} s cannot be given in ps")
    values = {"N_INT": setup.n_int, "N_FRAC": setup.n_frac, "BAND": setup.band, "RELEASE_PS": int(round(release * 1e12))}
    values.update(parameters or {})
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top,
               *[f"-P{top}.{key}={value}" for key, value in values.items()],
               *map(str, extra), *map(str, logic_sources(setup.root))]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {done.stderr.strip() or 'no output file'}")
    if str(target.name) != str(target.name).lower():
        raise BenchError(f"{target.name} must be lower case, since ngspice lowers sim_args")
    return target


def control_levels(band):
    """The controls as the wrapper sets them up to the release, 1 for high."""
    div_p, div_ext = mash.divider_code(mash.RESET_RATIO)
    levels = {"bias_en": 1, "pfd_rst": 1, "pump_en": 0, "preset": 0, "gate_en": 1}
    levels.update({f"band{index}": band >> index & 1 for index in range(5)})
    levels.update({f"div_p{index}": div_p >> index & 1 for index in range(4)})
    levels.update({f"div_ext{index}": div_ext >> index & 1 for index in range(2)})
    return levels


def kit_buffer(folder):
    """The kit's buffer copied from its cell library into the run folder, and its internal node."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_CELLS
    if not library.is_file():
        raise BenchError(f"no cell library at {library}")
    found = re.search(rf"(?ms)^\.subckt {KIT_BUFFER} (.*?)$(.*?)^\.ends", library.read_text())
    if not found:
        raise BenchError(f"{library} holds no {KIT_BUFFER}")
    ports = found[1].split()
    nodes = {token for line in found[2].splitlines() if line[:1].lower() == "x" for token in line.split()[1:5]}
    inner = sorted(nodes - set(ports))
    if len(inner) != 1:
        raise BenchError(f"{KIT_BUFFER} has inner nodes {inner}, not one")
    path = folder / "kit_buffer.spice"
    path.write_text(found[0] + "\n")
    return path, inner[0]


# NETLIST OF THE TOP LEVEL
def top_level(root):
    """Ports, instance lines and wire loads of omel_pll, with continuation lines joined."""
    path = root / TOP
    if not path.is_file():
        raise BenchError(f"missing {TOP}")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    header = [line for line in lines if line.lower().startswith(".subckt")]
    if len(header) != 1:
        raise BenchError(f"{TOP} must hold one subcircuit")
    ports = header[0].split()[2:]
    body = [line for line in lines if not line.startswith(".")]
    return ports, body


def part_of_top(root, name, blocks, extra_ports=(), extra_lines=()):
    """A subcircuit with omel_pll's ports that keeps only the given blocks and the wire loads on their nets.

    Returns its text, the instance names kept and the nets that they touch.
    """
    ports, body = top_level(root)
    kept, nets, found = [], set(), set()
    for line in body:
        tokens = [token for token in line.split() if "=" not in token]
        if tokens[0][0].lower() == "x" and tokens[-1] in blocks:
            kept.append(line)
            nets.update(tokens[1:-1])
            found.add(tokens[-1])
    missing = set(blocks) - found
    if missing:
        raise BenchError(f"{TOP} has no {', '.join(sorted(missing))}")
    loads = [line for line in body if line[0].lower() == "c" and line.split()[1] in nets]
    text = "\n".join([f".subckt {name} {' '.join([*ports, *extra_ports])}", *kept, *loads, *extra_lines,
                      f".ends {name}", ""])
    return text, [line.split()[0].lower() for line in kept], nets


# START
def operating_point(setup, part, subcircuit, levels, title, name, includes=(), sources=()):
    """Node voltages inside xpll from an operating point of part, each control port held at its level."""
    vdd = setup.corner.vdd
    ports, _ = top_level(setup.root)
    drives = [f"v{port} {port} 0 {vdd * levels[port]}" for port in ports if port in levels]
    deck = "\n".join([
        title,
        f".include {setup.header}",
        f".include {setup.netlist}",
        *includes,
        part,
        f"vdd vdd 0 {vdd}",
        *sources,
        *drives,
        f"xpll {' '.join(port if port != 'vss' else '0' for port in ports)} {subcircuit}",
        ".options klu",
        ".control",
        "set num_threads=1",
        "op",
        "print all",
        ".endc",
        ".end",
        "",
    ])
    values = spice.node_values(spice.run(deck, setup.folder, name).log)
    return {node: value for node, value in values.items() if node.startswith("xpll.") and "#" not in node}


def analog_start(setup, vstart, name="static"):
    """Node voltages of the static blocks with vctrl at vstart, named as in the whole loop."""
    vdd = setup.corner.vdd
    holds = [f"vhold_{net} {net} vss {vdd * level}" for net, level in HELD_NETS.items()]
    holds.append(f"vhold_vctrl vctrl vss {vstart:.6f}")
    part, _, _ = part_of_top(setup.root, "omel_pll_static", STATIC_BLOCKS, extra_lines=holds)
    found = operating_point(setup, part, "omel_pll_static", control_levels(setup.band),
                            f"static blocks of the loop at {setup.corner.name}", name)
    if "xpll.vctrl" not in found or abs(found["xpll.vctrl"] - vstart) > 1e-5:
        raise BenchError(f"the operating point of the static blocks holds no vctrl at {vstart:.4f} V")
    return found


def initial_conditions(setup, analog, settled=None):
    """The .ic lines that start a whole-loop run: supplies, controls and their buffers, the static blocks, set nodes.

    settled gives levels in volts for some set nodes, which then replace their shares of vdd.
    """
    vdd = setup.corner.vdd
    start = {"vdd": vdd, "vlogic": vdd, "rst_source": vdd, "rst_n": vdd}
    start.update(control_start(setup, LOGIC_OUTPUTS))
    start.update(analog)
    start.update({node: vdd * level for node, level in SET_NODES.items()})
    start.update(settled or {})
    return ic_lines(start)


def ic_lines(start):
    return "\n".join(f".ic v({node})={value:.6f}" for node, value in start.items())


# WHOLE LOOP
def stimulus(vdd, reference, gap=None, step=None):
    """Supplies, and the reference and reset through 50 ohm; the reference's edges run from the start.

    gap = (start, stop, level, end) stops the reference from start to stop, held at level (0 or 1),
    and brings it back on the same grid of edges until end. step = (at, factor, end) runs the reference
    factor times faster from its first rising edge at or after at until end.
    """
    if gap is not None and step is not None:
        raise BenchError("a run takes a reference gap or a reference step, not both")
    delay = reference % PERIOD
    if delay < 1e-9:
        delay += PERIOD
    if gap is None and step is None:
        source = f"vsource source 0 pulse(0 {vdd} {delay:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})"
    else:
        points = reference_with_gap(vdd, delay, *gap) if gap is not None else reference_with_step(vdd, delay, *step)
        lines = [" ".join(f"{moment:.6e} {value:g}" for moment, value in points[index:index + 4])
                 for index in range(0, len(points), 4)]
        source = "vsource source 0 pwl(\n+ " + "\n+ ".join(lines) + ")"
    return f"""* SUPPLIES
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}

* REFERENCE AND RESET THROUGH 50 OHM
{source}
rsource source ref_clk 50
vrst_n rst_source 0 {vdd}
rrst_n rst_source rst_n 50
crst_n rst_n 0 4f
"""


def reference_with_gap(vdd, first, start, stop, level, end, edge=100e-12):
    """PWL points of the reference with no rising edge from start to stop, held at level through the gap."""
    if not first < start < stop < end or level not in (0, 1):
        raise BenchError(f"a reference gap from {start:g} to {stop:g} s held at {level} does not fit a run "
                         f"from {first:g} to {end:g} s")
    rises = first + PERIOD * np.arange(int((end - first) / PERIOD) + 2)
    before, after = rises[rises < start], rises[rises >= stop]
    if before.size == 0 or after.size == 0:
        raise BenchError("the reference gap leaves no edge before or after it")
    points = [(0.0, 0.0)]
    for rise in before:
        points += [(rise, 0.0), (rise + edge, vdd)]
        if level == 0 or rise != before[-1]:
            points += [(rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)]
    if level == 1:
        points += [(after[0] - PERIOD / 2, vdd), (after[0] - PERIOD / 2 + edge, 0.0)]
    for rise in after:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + PERIOD / 2, vdd), (rise + PERIOD / 2 + edge, 0.0)]
    return points


def reference_with_step(vdd, first, at, factor, end, edge=100e-12):
    """PWL points of the reference on its grid until at, then factor times faster from its next grid edge."""
    if not first < at < end or not 0.5 <= factor <= 2:
        raise BenchError(f"a reference step by {factor:g} at {at:g} s does not fit a run from {first:g} to {end:g} s")
    rises = first + PERIOD * np.arange(int((at - first) / PERIOD) + 2)
    before = rises[rises < at]
    start = rises[rises >= at][0]
    fast = PERIOD / factor
    after = start + fast * np.arange(int((end - start) / fast) + 2)
    points = [(0.0, 0.0)]
    for rise, period in [*((rise, PERIOD) for rise in before), *((rise, fast) for rise in after)]:
        points += [(rise, 0.0), (rise + edge, vdd), (rise + period / 2, vdd), (rise + period / 2 + edge, 0.0)]
    return points


def logic_chain(vdd, logic, bridged, inputs, outputs, pins, levels, delays):
    """Input bridges, the logic in d_cosim, the latches that hold each control's preset level at the start,
    output bridges and a kit buffer on every control.

    bridged are the analog nets that enter through bridges, inputs and outputs the d_cosim vectors
    (MSB first), pins the controls that reach the loop, and delays the routed flow.ControlDelays.
    """
    latches = [f"ahold_{pin} {pin}_d hold_d NULL NULL {pin}_h NULL {'preset_high' if levels[pin] else 'preset_low'}"
               for pin in pins]
    models = [f".model preset_{name} d_dlatch data_delay={LATCH_DELAY:.0e} enable_delay={LATCH_DELAY:.0e} "
              f"set_delay={LATCH_DELAY:.0e}\n+ reset_delay={LATCH_DELAY:.0e} rise_delay={LATCH_DELAY:.0e} "
              f"fall_delay={LATCH_DELAY:.0e} ic={level}" for name, level in (("low", 0), ("high", 1))]
    buffers = [f"xdrive_{pin} {pin}_a 0 0 vlogic vlogic {pin} {KIT_BUFFER}" for pin in pins]
    return "\n".join([
        "* One threshold on every input bridge, so no clock edge passes through X.",
        f"ainput [{' '.join(bridged)} hold_source] [{' '.join(f'{net}_d' for net in bridged)} hold_d] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={delays.insertion:.3e} "
        f"fall_delay={delays.insertion:.3e}",
        f"vhold hold_source 0 pwl(0 0 {PRESET_HOLD:.3e} 0 {PRESET_HOLD + LOGIC_EDGE:.3e} {vdd})",
        f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] logic",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"./{logic.name}\"] delay={delays.clock_to_output:.3e}",
        *latches,
        *models,
        f"aoutput [{' '.join(f'{pin}_h' for pin in pins)}] [{' '.join(f'{pin}_a' for pin in pins)}] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={LOGIC_EDGE:.3e} "
        f"t_fall={LOGIC_EDGE:.3e}",
        *buffers,
    ])


def control_start(setup, pins):
    """Initial levels of the controls, the bridges before their buffers, and the buffers' inner nodes."""
    vdd = setup.corner.vdd
    levels = control_levels(setup.band)
    start = {}
    for pin in pins:
        start.update({pin: vdd * levels[pin], f"{pin}_a": vdd * levels[pin], f"xdrive_{pin}.{setup.inner}": vdd * (1 - levels[pin])})
    return start


def loop_deck(setup, vstart, stop, reference, logic, analog, settled=None, watch=False, saves=(), gap=None,
              step=None):
    """The whole transistor loop with omel_ctrl in d_cosim, started from initial conditions.

    reference is the time of a first reference edge; the edges run from the start. Until the
    release compiled into the logic, the detector is held in reset and the pump tristated.
    """
    vdd = setup.corner.vdd
    ports, _ = top_level(setup.root)
    includes = "\n".join(f".include {setup.root / name}" for name in PARENTS)
    loads = "\n".join(f"cload_{phase} clk_{phase} 0 {LOAD}" for phase in (0, 90, 180, 270))
    chain = logic_chain(vdd, logic, LOGIC_INPUTS, [f"{name}_d" for name in LOGIC_INPUTS],
                        [f"{name}_d" for name in LOGIC_OUTPUTS], LOGIC_OUTPUTS, control_levels(setup.band),
                        flow.delays_at(setup.corner.name))
    probes = [*PROBES, *saves]
    watching = ""
    if watch:
        watching = "\n".join([
            "* CPU time at the decision point, for the split. Breakpoints are numbered across the whole",
            "* run, so the first is deleted with all and the second set only now.",
            "delete all",
            f"stop when time > {STEP_RUN:.3e}",
            "rusage time > projection.txt",
            "let points = length(time)",
            "print points >> projection.txt",
            "echo end >> projection.txt",
            "resume",
            "* The step response so far, which the model is held to when the split is taken",
            "delete all",
            f"wrdata step.dat {' '.join(probes)}",
            "rusage time > step.txt",
            "let points = length(time)",
            "print points >> step.txt",
            "echo end >> step.txt",
            "resume",
        ])
    return f"""omel loop at {setup.corner.name}, band {setup.band}, start {vstart:.4f} V
.include {setup.header}
.include {setup.netlist}
{includes}
.include {setup.buffer}

{stimulus(vdd, reference, gap, step)}
xpll {" ".join(port if port != "vss" else "0" for port in ports)} omel_pll
{loads}

* LOGIC
{chain}

* START
{initial_conditions(setup, analog, settled)}

.options {SPICE_OPTIONS}
.save {" ".join(probes)}
.control
set num_threads=1
{f"stop when time > {PROJECT_AT:.3e}" if watch else ""}
tran 5p {stop:.6e} 0 {setup.max_step:.4e} uic
{watching}
wrdata loop.dat {" ".join(probes)}
rusage all
.endc
.end
"""


def run_loop(setup, vstart, stop, reference, release, name, settled=None, watch=None, saves=(), parameters=None,
             gap=None, step=None):
    """Build the logic and the deck for one transistor run, and run it; watch(text) may stop it.

    parameters go to the logic's wrapper (register writes), and gap and step shape the reference as
    stimulus() says.
    """
    logic = build_logic(setup, name, release, parameters=parameters)
    analog = analog_start(setup, vstart, f"{name}_static")
    deck = loop_deck(setup, vstart, stop, reference, logic, analog, settled, watch is not None, saves, gap, step)
    if watch is None:
        return checked(spice.run(deck, setup.folder, name), name)
    run = spice.run_watched(deck, setup.folder, name, "projection.txt", watch, until="step.txt")
    return run if run is None else checked(run, name)


def checked(run, name):
    """A run whose every initial condition found its node; ngspice only warns about the others."""
    if missing := re.findall(r"IC on non-existent node - (\S+)", run.log):
        raise BenchError(f"{name}: the start sets nodes that the loop does not have: {', '.join(missing)}")
    return run


def read_waves(folder, names):
    """The run's saved vectors by name, and its time column."""
    return read_waves_from(Path(folder) / "loop.dat", names)


def read_waves_from(path, names):
    time, columns = spice.read_table(path, len(names))
    return time, dict(zip(names, columns))


def oscillator_hz(time, osc, level, after=RELEASE_AFTER):
    """Mean frequency of the ring over the free run's rising edges after `after`."""
    rising = edges.crossings(time, osc, level)
    rising = rising[rising > after]
    if rising.size < 20:
        raise BenchError(f"the free run gave {rising.size} oscillator edges after {after * 1e9:.0f} ns, too few")
    return (rising.size - 1) / (rising[-1] - rising[0])


def settled_levels(time, waves, span=20e-9):
    """Mean of each slow node over the last span of a free run, the level that the next runs start from."""
    inside = time >= time[-1] - span
    if inside.sum() < 10:
        raise BenchError("too few samples to read the slow nodes' levels")
    return {node: float(np.mean(waves[f"v({node})"][inside])) for node in SLOW_NODES}


def plate_levels(time, waves, vdd, span=20e-9):
    """Start of each bank plate: its straight-line fit against its stage's output over the last span of a
    free run, taken at the level that SET_NODES starts the output at."""
    inside = time >= time[-1] - span
    if inside.sum() < 10:
        raise BenchError("too few samples to read the bank plates")
    levels = {}
    for plate, output in BANK_PLATES.items():
        swing = waves[f"v({output})"][inside]
        if np.ptp(swing) < 0.5 * vdd:
            raise BenchError(f"{output} swings {np.ptp(swing):.2f} V at the end of the free run, so the ring has stopped")
        slope, offset = np.polyfit(swing, waves[f"v({plate})"][inside], 1)
        levels[plate] = float(offset + slope * vdd * SET_NODES[output])
    return levels


def first_free_run(setup, vlock):
    """The open loop at vlock for FREE_RUN: the ring's frequency over its last PRE_RUN, and the levels of the
    slow nodes and bank plates that the later runs start from."""
    names = [*SLOW_NODES, *BANK_PLATES, *sorted(set(BANK_PLATES.values()) - {"xpll.osc"})]
    saves = [f"v({node})" for node in names]
    run_loop(setup, vlock, FREE_RUN, FREE_REFERENCE, 2 * FREE_RUN, "free", saves=saves)
    time, waves = read_waves(setup.folder, [*PROBES, *saves])
    measured = oscillator_hz(time, waves["v(xpll.osc)"], setup.corner.vdd / 2, after=FREE_RUN - PRE_RUN)
    return measured, {**settled_levels(time, waves), **plate_levels(time, waves, setup.corner.vdd)}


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


def start_sweep(setup, vlock):
    """Start the whole loop from each voltage of the sweep; returns the CPU time of each start, None where it failed."""
    times = []
    for index, offset in enumerate(START_OFFSETS):
        name = f"start{index}"
        try:
            run = run_loop(setup, vlock + offset, START_TIME, FREE_REFERENCE, 2 * START_TIME, name,
                           saves=[f"v({node})" for node in SET_NODES])
            time, waves = read_waves(setup.folder, [*PROBES, *(f"v({node})" for node in SET_NODES)])
            osc = waves["v(xpll.osc)"]
            if time[-1] < 0.999 * START_TIME or edges.crossings(time, osc, setup.corner.vdd / 2).size < 3:
                raise BenchError(f"{name} did not reach {START_TIME * 1e9:.0f} ns with the ring running")
            times.append(run.cpu_s)
        except (BenchError, spice.SimulationError) as error:
            if "no such vector" in str(error):
                raise BenchError(f"a set node of the start is not in the loop: {error}") from None
            print(f"note: the start at {vlock + offset:.4f} V failed: {error}")
            times.append(None)
    return times


# ANALYSIS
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
    figures = {
        "lock_error_ps": lock.lock_error(errors) * 1e12,
        "lead_ps": final * 1e12,
        "step_ps": step * 1e12,
        "overshoot_pct": overshoot,
        "vctrl_lock_v": float(vctrl[tail].mean()),
        "vctrl_ripple_mv": float(ripple) * 1e3,
        "power_mw": lock.mean_power(time, current, corner.vdd, start, stop) * 1e3,
    }
    if settled is None:
        print(f"note: the {SMOOTHING}-cycle mean phase error is not within {SETTLE_BAND * 1e12:.0f} ps of its final value "
              f"by the end of the run")
    else:
        figures["settling_ns"] = (settled - times[0]) * 1e9
        figures["settling_margin_ns"] = (start - settled) * 1e9
        if settled > start:
            print("note: the windows that the lock figure is read from begin before the phase error has settled")
    traces = (times, errors, smooth_times, smooth, means, reference[:-1], cycle_vctrl)
    return figures, traces, reference, feedback


def division_record(time, osc, feedback, n_int, n_frac):
    """Division lengths counted from the ring's edges, the modulator's ratios from its reset, and their alignment.

    Divisions that begin in the first ALIGN_AFTER are left out of the alignment, since the divider
    starts from set levels.
    """
    level = 0.5 * (np.max(osc) + np.min(osc))
    lengths = lock.division_lengths(edges.crossings(time, osc, level), feedback)
    ratios = mash.ratios(n_int, n_frac, lengths.size + 8)
    first = int(np.searchsorted(feedback, ALIGN_AFTER))
    offset, mismatches, counted = lock.align(lengths, ratios, first)
    return lengths, ratios, offset, mismatches, counted


def plot(path, traces, figures, corner, title):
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
    upper.set_title(f"{title} at {corner.name}: lock error {figures['lock_error_ps']:.1f} ps", fontsize=10)
    upper.legend(loc="upper right", fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.plot(cycle_times * 1e6, cycle_vctrl, "-", linewidth=1)
    lower.set_ylabel("vctrl, cycle mean (V)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def write_record(path, **fields):
    """What the comparison with the loop model needs from the run, as JSON."""
    def plain(value):
        if isinstance(value, np.ndarray):
            return value.tolist()
        if isinstance(value, (np.integer, np.floating)):
            return value.item()
        return value

    Path(path).write_text(json.dumps({key: plain(value) for key, value in fields.items()}, indent=1) + "\n")


# SPLIT
SETTLING_WRAPPER = """// Behavioural feedback divider around the logic, for the settling run of the split.
`timescale 1ns / 1ps

module omel_settling #(
    parameter int N_INT        = 10,
    parameter int N_FRAC       = 19661,
    parameter int BAND         = 8,
    parameter int RELEASE_PS   = 0,
    parameter int DELAY_PS     = 0,   // oscillator edge to fb_clk, less the output delay of d_cosim
    parameter int INSERTION_PS = 200
) (
    input  logic [2:0]  in,           // {rst_n, ref_clk, osc}
    output logic [16:0] out           // {the logic's outputs, fb_clk}
);

    logic        feedback    = 1'b0;
    logic        feedback_in = 1'b0;
    logic [15:0] controls;
    int          count       = 0;
    int          ratio       = 10;

    omel_ctrl_cosim #(.N_INT(N_INT), .N_FRAC(N_FRAC), .BAND(BAND), .RELEASE_PS(RELEASE_PS)) control (
        .in  ({in[2], in[1], feedback_in}),
        .out (controls)
    );

    always @(feedback) feedback_in <= #(INSERTION_PS * 1.0e-3) feedback;

    // The ratio is read three cycles into each division, as the transistor divider reads it.
    always @(posedge in[0]) begin
        count = count + 1;
        if (count == 3)
            ratio = controls[5] ? 16 + controls[3:0] : controls[3:0];
        if (count == ratio) begin
            count = 0;
            feedback <= #(DELAY_PS * 1.0e-3) 1'b1;
        end else if (count == 4)
            feedback <= #(DELAY_PS * 1.0e-3) 1'b0;
    end

    assign out = {controls, feedback};

endmodule
"""
SETTLING_PROBES = ("v(ref)", "v(fb_clk)", "v(xpll.vctrl)", "i(vdd)", "v(osc)", "v(xpll.xfilter.zero)")


def divider_delay(time, osc, feedback):
    """Mean time from the oscillator edge that ends a division to the feedback edge it makes."""
    level = 0.5 * (np.max(osc) + np.min(osc))
    rising = edges.crossings(time, osc, level)
    feedback = feedback[(feedback > RELEASE_AFTER) & (feedback > rising[0])]
    if feedback.size < 3:
        raise BenchError("too few feedback edges to read the divider's delay")
    before = rising[np.searchsorted(rising, feedback) - 1]
    return float(np.mean(feedback - before))


def oscillator_curve(point, correction, span=0.3, points=13):
    """Control voltages and frequencies of the behavioural oscillator: the ring bench's curve at this corner,
    scaled by the ratio of the whole loop's free-running frequency to the bench's at the same voltage."""
    volts = np.linspace(point.vlock - span, point.vlock + span, points)
    hertz = np.array([ring.frequency_at(point.volts, point.row, vtune) for vtune in volts]) * correction
    if np.any(np.diff(hertz) <= 0):
        raise BenchError("the fitted oscillator curve does not rise over the settling run's span")
    return volts, hertz


def settling_deck(setup, vstart, stop, reference, logic, analog, curve):
    """Detector, pump, filter and bias on transistors with a behavioural oscillator and dividers."""
    vdd = setup.corner.vdd
    part, instances, nets = part_of_top(setup.root, "omel_pll_settling", SETTLING_BLOCKS, extra_ports=("vtune",))
    ports, _ = top_level(setup.root)
    pins = [pin for pin in LOGIC_OUTPUTS if pin in nets]
    start = {"vdd": vdd, "vlogic": vdd, "rst_source": vdd, "rst_n": vdd, **control_start(setup, pins)}
    for node, value in analog.items():
        inside = node.split(".")
        if node == "xpll.vtune":
            start["vtune"] = value  # a port of the settling part
        elif len(inside) == 2 and inside[1] in nets or len(inside) > 2 and inside[1] in instances:
            start[node] = value
    chain = logic_chain(vdd, logic, ("rst_n", "ref"), ("rst_n_d", "ref_d", "osc_d"),
                        [*(f"{name}_d" for name in LOGIC_OUTPUTS), "fb_d"], pins, control_levels(setup.band),
                        flow.delays_at(setup.corner.name))
    volts, hertz = curve
    return f"""omel settling run at {setup.corner.name}, band {setup.band}, start {vstart:.4f} V, behavioural oscillator and dividers
.include {setup.header}
.include {setup.netlist}
.include {setup.buffer}
{part}
{stimulus(vdd, reference)}
xpll {" ".join(port if port != "vss" else "0" for port in ports)} vtune omel_pll_settling

* BEHAVIOURAL OSCILLATOR
* The ring bench's curve at this corner, scaled to the whole loop's free run. The capacitor stands
* for the gates of vco_v2i, which the oscillator replaces.
cv2i vtune 0 {V2I_INPUT}
aring vtune osc_d ring
.model ring d_osc cntl_array=[{" ".join(f"{value:.5f}" for value in volts)}]
+ freq_array=[{" ".join(f"{value:.6e}" for value in hertz)}]
+ duty_cycle=0.5 init_phase=0 rise_delay={LATCH_DELAY:.0e} fall_delay={LATCH_DELAY:.0e}
adigital [osc_d fb_d] [osc fb_clk] behavioural_out
.model behavioural_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e}

* LOGIC AND BEHAVIOURAL DIVIDER
{chain}

* START
{ic_lines(start)}

.options {SPICE_OPTIONS}
.save {" ".join(SETTLING_PROBES)}
.control
set num_threads=1
tran 5p {stop:.6e} 0 {BEHAVIOURAL_STEP:.3e} uic
wrdata loop.dat {" ".join(SETTLING_PROBES)}
rusage all
.endc
.end
"""


def run_settling(setup, vstart, stop, reference, release, curve, delay, name):
    """One run of detector, pump, filter and bias on transistors with the behavioural oscillator and dividers."""
    wrapper = setup.folder / "omel_settling.sv"
    wrapper.write_text(SETTLING_WRAPPER)
    delays = flow.delays_at(setup.corner.name)
    logic = build_logic(setup, name, release, extra=[wrapper], top="omel_settling",
                        parameters={"DELAY_PS": max(0, int(round((delay - delays.clock_to_output) * 1e12))),
                                    "INSERTION_PS": int(round(delays.insertion * 1e12))})
    analog = analog_start(setup, vstart, f"{name}_static")
    return checked(spice.run(settling_deck(setup, vstart, stop, reference, logic, analog, curve), setup.folder, name), name)


def ten_cycle_figures(time, waves, corner, release, n_int, n_frac):
    """Count and correction of the ten reference cycles on transistors that follow the release."""
    level = corner.vdd / 2
    reference = edges.crossings(time, waves["v(ref)"], level)
    reference = reference[reference > release][:TEN_CYCLES + 1]
    feedback = edges.crossings(time, waves["v(fb_clk)"], level)
    if reference.size < TEN_CYCLES + 1:
        raise BenchError(f"the ten-cycle run holds {reference.size} reference edges after its release")
    times, errors = lock.phase_errors(reference, feedback, PERIOD)
    paired = int(np.sum(times < reference[TEN_CYCLES]))
    lengths, ratios, offset, mismatches, counted = division_record(time, waves["v(xpll.osc)"], feedback, n_int, n_frac)
    after = (feedback[:-1] > release) & (feedback[:-1] < reference[TEN_CYCLES])
    divisions = np.flatnonzero(after)
    wrong = int(sum(lengths[index] != ratios[index + offset] for index in divisions if index + offset >= 0))

    def at(name, moments):
        return np.interp(moments, time, waves[name])

    charge = (C1 * np.diff(at("v(xpll.xfilter.zero)", reference)) + C2 * np.diff(at("v(xpll.vctrl)", reference))
              + C3 * np.diff(at("v(xpll.vtune)", reference)))
    slope = lock.correction_slope(errors[:TEN_CYCLES], charge[:TEN_CYCLES])
    power = lock.mean_power(time, waves["i(vdd)"], corner.vdd, reference[0], reference[TEN_CYCLES]) * 1e3
    return {
        "ten_cycle_pairs": paired,
        "ten_cycle_divisions": len(divisions),
        "ten_cycle_count_errors": wrong + abs(paired - TEN_CYCLES),
        "ten_cycle_correction_ua": slope * 1e6,
        "ten_cycle_power_mw": power,
    }


# BENCH
def decide_split(projection):
    """A watch for the lock run: reads the CPU time at PROJECT_AT and lets the run go on only within budget."""

    def watch(text):
        try:
            figures = spice.watched_figures(text)
        except spice.SimulationError as error:
            raise BenchError(f"the lock run at {PROJECT_AT * 1e6:.1f} us: {error}") from None
        projection.update(figures)
        projection["projected_s"] = figures["cpu_s"] * RUN / PROJECT_AT
        return projection["projected_s"] <= CPU_BUDGET_S

    return watch


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, (int, np.integer)) else f"{name} = {value:.4g}")


def main():
    root = Path.cwd()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    corner = Corner.from_environment()
    n_int, n_frac = ratio_from_environment()
    target = REFERENCE_HZ * (n_int + n_frac / mash.MODULUS)
    for name in PARENTS:
        if not (root / name).is_file():
            raise BenchError(f"missing {name}")
    logic_sources(root)

    # BLOCKS AT THIS CORNER
    point = ring_lock_point(header, netlist, folder / "ring", target)
    pump = pump_currents(header, netlist, folder, corner, point.vlock)
    lead = pump["offset_ua"] / pump["icp_up_ua"] * PERIOD
    report({"ratio": target / REFERENCE_HZ, "band": point.band, "vlock_v": point.vlock,
            "kvco_mhz_per_v": point.kvco_hz / 1e6, "kvco_per_v": point.gain, **pump})
    buffer, inner = kit_buffer(folder)
    setup = Setup(header, netlist, root, folder, buffer, corner, point.band, n_int, n_frac, inner)

    # START SWEEP
    starts = start_sweep(setup, point.vlock)
    done = [cpu for cpu in starts if cpu is not None]
    report({"start_runs": len(starts), "start_failures": len(starts) - len(done),
            **{f"start{index}_cpu_s": cpu for index, cpu in enumerate(starts) if cpu is not None}})

    # FREE RUNS
    measured, settled = first_free_run(setup, point.vlock)
    vstart = start_voltage(point.vlock, point.kvco_hz, measured, target)
    report({"free_error_pct": (measured / target - 1) * 100, "vstart_v": vstart})

    # The second free run starts at the corrected voltage, with the slow nodes and bank plates where the first
    # one left them.
    run_loop(setup, vstart, PRE_RUN, FREE_REFERENCE, 2 * PRE_RUN, "start", settled)
    free_time, free = read_waves(folder, PROBES)
    feedback = edges.crossings(free_time, free["v(fb_clk)"], corner.vdd / 2)
    first, release = reference_schedule(feedback, lead + STEP)
    start_hz = oscillator_hz(free_time, free["v(xpll.osc)"], corner.vdd / 2)

    # LOCK RUN
    projection = {}
    run = run_loop(setup, vstart, RUN, first, release, "lock", settled, watch=decide_split(projection))
    report({"lock_projected_cpu_min": projection["projected_s"] / 60})
    record = dict(corner=corner.name, n_int=n_int, n_frac=n_frac, band=point.band, vstart_v=vstart, step_s=STEP,
                  lead_planned_s=lead)
    if run is not None:
        whole_loop(setup, run, release, lead, feedback, record)
        model_agreement(setup, "loop.dat", "the whole lock run on transistors", release, vstart, start_hz)
        return
    print(f"note: the lock run's step rate at {PROJECT_AT * 1e6:.1f} us projected {projection['projected_s'] / 60:.1f} "
          f"CPU minutes, so it was stopped at {STEP_RUN * 1e6:.1f} us; the settling run and ten transistor cycles take its "
          f"place, and the model is held to the transistor step response up to there")
    steps = spice.watched_figures((folder / "step.txt").read_text())
    report({"step_run_us": STEP_RUN * 1e6, "step_timepoints": steps["timepoints"], "step_cpu_min": steps["cpu_s"] / 60})
    split(setup, point, lead, vstart, settled, measured, free_time, free, feedback, record)
    model_agreement(setup, "step.dat", f"the first {STEP_RUN * 1e6:.1f} us of the lock run on transistors", release, vstart,
                    start_hz)


def whole_loop(setup, run, release, lead, placed, record):
    """Figures and record of the lock run on transistors; placed holds the feedback edges that placed the reference."""
    time, waves = read_waves(setup.folder, PROBES)
    figures, traces, reference, feedback = analyse(time, waves["v(ref)"], waves["v(fb_clk)"], waves["v(xpll.vctrl)"],
                                                   waves["i(vdd)"], setup.corner, release, lead + STEP)
    lengths, ratios, offset, mismatches, counted = division_record(time, waves["v(xpll.osc)"], feedback, setup.n_int,
                                                                   setup.n_frac)
    before = feedback[(feedback > RELEASE_AFTER) & (feedback < release)]
    placement = np.max(np.abs(before[:, None] - placed[None, :]).min(axis=1)) if before.size else float("nan")
    plot(setup.folder / "lock_transient.png", traces, figures, setup.corner, "Lock transient")
    write_record(setup.folder / "loop_record.json", run="lock, whole loop on transistors", **record, release_s=release,
                 vctrl_lock_v=figures["vctrl_lock_v"], reference_edges_s=reference, feedback_edges_s=feedback, phase_error_times_s=traces[0],
                 phase_errors_s=traces[1], division_lengths=lengths, division_ratio_index=np.arange(lengths.size) + offset,
                 modulator_ratios=ratios)
    if mismatches:
        print(f"note: {mismatches} of {counted} divisions differ from the modulator's ratio")
    report({**figures, "ratio_offset": offset, "ratio_mismatches": mismatches, "divisions_counted": counted,
            "placement_error_ps": placement * 1e12, "split": 0, "lock_timepoints": run.timepoints,
            "lock_iterations": run.iterations, "lock_cpu_min": run.cpu_s / 60})


def split(setup, point, lead, vstart, settled, measured, free_time, free, placed, record):
    """The settling run with behavioural oscillator and dividers, then ten reference cycles on transistors."""
    corner, folder = setup.corner, setup.folder
    bench_hz = ring.frequency_at(point.volts, point.row, point.vlock)
    curve = oscillator_curve(point, measured / bench_hz)
    delay = divider_delay(free_time, free["v(xpll.osc)"], placed)

    # SETTLING RUN
    # The behavioural divider starts its own count, so a free run of its own places the reference.
    run_settling(setup, vstart, PRE_RUN, FREE_REFERENCE, 2 * PRE_RUN, curve, delay, "settling_free")
    time, waves = read_waves(folder, SETTLING_PROBES)
    first, release = reference_schedule(edges.crossings(time, waves["v(fb_clk)"], corner.vdd / 2), lead + STEP)
    settle = run_settling(setup, vstart, RUN, first, release, curve, delay, "settling")
    time, waves = read_waves(folder, SETTLING_PROBES)
    figures, traces, reference, feedback = analyse(time, waves["v(ref)"], waves["v(fb_clk)"], waves["v(xpll.vctrl)"],
                                                   waves["i(vdd)"], corner, release, lead + STEP)
    lengths, ratios, offset, mismatches, counted = division_record(time, waves["v(osc)"], feedback, setup.n_int, setup.n_frac)
    plot(folder / "lock_transient.png", traces, figures, corner, "Settling run (behavioural oscillator and dividers)")
    write_record(folder / "loop_record.json", run="settling, behavioural oscillator and dividers", **record,
                 release_s=release, vctrl_lock_v=figures["vctrl_lock_v"], divider_delay_s=delay, reference_edges_s=reference, feedback_edges_s=feedback,
                 phase_error_times_s=traces[0], phase_errors_s=traces[1], division_lengths=lengths,
                 division_ratio_index=np.arange(lengths.size) + offset, modulator_ratios=ratios)
    settling_power = figures.pop("power_mw")

    # TEN CYCLES ON TRANSISTORS
    # They start from the lock point that the settling run reached, with the reference at its lead.
    first, release = reference_schedule(placed, figures["lead_ps"] * 1e-12)
    ten = run_loop(setup, vstart, release + (TEN_CYCLES + 1.5) * PERIOD, first, release, "ten", settled,
                   saves=["v(xpll.vtune)"])
    time, waves = read_waves(folder, [*PROBES, "v(xpll.vtune)"])
    cycles = ten_cycle_figures(time, waves, corner, release, setup.n_int, setup.n_frac)
    figures["power_mw"] = cycles["ten_cycle_power_mw"]
    if cycles["ten_cycle_count_errors"] or cycles["ten_cycle_correction_ua"] <= 0:
        print("note: the ten transistor cycles do not show the right count and a correction of the right sign")
    print("note: lock_error_ps, lead_ps, settling_ns, overshoot_pct and vctrl_* come from the settling run "
          "(behavioural oscillator and dividers); power_mw and ten_cycle_* from ten reference cycles on transistors")
    report({**figures, **cycles, "settling_run_power_mw": settling_power, "ratio_offset": offset,
            "ratio_mismatches": mismatches, "split": 1, "settling_timepoints": settle.timepoints,
            "settling_cpu_min": settle.cpu_s / 60, "ten_cycle_timepoints": ten.timepoints, "ten_cycle_cpu_min": ten.cpu_s / 60})


def model_agreement(setup, data, label, release, vstart, start_hz):
    """The loop model on the same step as a transistor run, from the same start and modulator sequence."""
    corner, folder = setup.corner, setup.folder
    time, waves = read_waves_from(folder / data, PROBES)
    level = corner.vdd / 2
    reference = edges.crossings(time, waves["v(ref)"], level)
    feedback = edges.crossings(time, waves["v(fb_clk)"], level)
    _, _, offset, mismatches, counted = division_record(time, waves["v(xpll.osc)"], feedback, setup.n_int, setup.n_frac)
    if mismatches:
        raise BenchError(f"{mismatches} of {counted} divisions of {label} differ from the modulator's ratio, "
                         "so the model cannot be given the same sequence")
    before = np.flatnonzero((feedback > ALIGN_AFTER) & (feedback < release))
    if before.size == 0:
        raise BenchError(f"{label} has no feedback edge before its release")
    start = int(before[-1])

    # The model's band curve comes from the ring bench's deck, so it starts at the frequency that the
    # transistor loop ran at, not at the same control voltage.
    parameters = blocks.measure_band(setup.header, setup.netlist, folder / "model", blocks.Corner(corner.name, corner.vdd,
                                     float(os.environ.get("SIGNOFF_TEMP", "nan"))), setup.band, vstart)
    nodes = (parameters.lock_voltage(setup.band, start_hz),) * 3
    count = int((time[-1] - feedback[start]) / PERIOD * HEADROOM) + 20
    ratios = model.division_ratios(setup.n_int, setup.n_frac, start + 1 + offset, count)
    detector_release = release + flow.delays_at(setup.corner.name).clock_to_output + LOGIC_EDGE
    model_times, model_errors = model.step_response(parameters, setup.band, nodes, feedback[start], detector_release,
                                                    reference, ratios)
    times, errors = lock.phase_errors(reference[reference > release], feedback, PERIOD)
    error = model.model_error_pct(times, errors, model_times, model_errors, STEP)
    write_record(folder / "model_record.json", run=label, corner=corner.name, n_int=setup.n_int, n_frac=setup.n_frac,
                 band=setup.band, release_s=release, detector_release_s=detector_release, start_edge_s=feedback[start],
                 start_hz=start_hz, model_start_v=nodes[0], ratio_offset=offset, parameters=parameters.to_dict(),
                 transistor_times_s=times, transistor_errors_s=errors, model_times_s=model_times,
                 model_errors_s=model_errors)
    print(f"note: model_error_pct holds the loop model to {label}")
    report({"model_error_pct": error, "model_start_v": nodes[0], "model_cycles": int(min(times.size, model_times.size))})


def entry():
    try:
        main()
        spice.report_cpu()
    except (BenchError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
