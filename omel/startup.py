"""Start-up on transistors: ring bias, ring and divider from enable through band search, omel_ctrl co-simulated."""

import os
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import edges, flow, loop, mash, ring, spice

REFERENCE_HZ = loop.REFERENCE_HZ
PERIOD = loop.PERIOD
BLOCKS = ("ref_buffer", "bias_ref", "loop_filter", "vco_v2i", "vco_ring", "vco_buf", "fb_divider")

# SEQUENCER AND SEARCH
# The logic's own counts, from rtl/sequencer.sv and rtl/band_search.sv.
BIAS_CYCLES = 256
PRESET_CYCLES = 288
SETTLE_CYCLES = 16
COUNT_CYCLES = 256
TRIALS = 6  # five of the successive approximation and at most one neighbour
SEARCH_TIME = (BIAS_CYCLES + PRESET_CYCLES + TRIALS * (SETTLE_CYCLES + COUNT_CYCLES) + 40) * PERIOD

# RUN
WRITE_AT = 30e-9  # first register write; the others follow a reference cycle apart
AFTER_RELEASE = 0.3e-6  # run on after preset falls, for the step at the release
RELEASE_SPAN = 0.2e-6  # feedback periods averaged either side of the release
STEPS_PER_CYCLE = 50
HEADROOM = 1.05  # trials near the target keep their 50 steps a cycle
SAMPLE = 0.1e-9  # grid of the written waveforms
REFERENCE_CROSSING = 50e-12  # the reference's 100 ps edge crosses the bridge's threshold half way
SETTLED_TRIAL = 0.02  # a trial more than 2% from the ring alone is read as unsettled
# The ring alone runs about 0.5% fast in its first cycles from the deck's start and settles
# within 0.4 us, so its frequency is read after that, over a span of about 300 cycles.
SETTLED_WINDOW = (0.4e-6, 0.3e-6)
CONTROLS = ("bias_en", "preset", "band4", "band3", "band2", "band1", "band0")
PROBES = ("v(fb_clk)", "v(xpll.vtune)", "i(vring)", *(f"v({name})" for name in CONTROLS))
RING_SUPPLY = "vdd_ring"  # the ring's own supply pin, so its current can be read

# REGISTERS
CTRL, N_INT, N_FRAC = 0, 1, 2
ENABLE, OUT_EN = 1 << 0, 1 << 1


class StartupError(RuntimeError):
    pass


@dataclass
class Trial:
    band: int
    start: float  # s, when the band pins settled on this code
    count: int  # feedback edges in the logic's count window
    window: tuple  # (open, close) in s


# LOGIC LEVELS FROM RESET
def reset_levels():
    div_p, div_ext = mash.divider_code(mash.RESET_RATIO)
    levels = {"bias_en": 0, "pfd_rst": 1, "pump_en": 0, "preset": 1, "gate_en": 0}
    levels.update({f"band{index}": 0 for index in range(5)})
    levels.update({f"div_p{index}": div_p >> index & 1 for index in range(4)})
    levels.update({f"div_ext{index}": div_ext >> index & 1 for index in range(2)})
    return levels


def writes(n_int, n_frac):
    """The wrapper's register writes: the ratio (N_FRAC commits it), then enable."""
    words = ((N_INT, n_int), (N_FRAC, n_frac), (CTRL, ENABLE | OUT_EN))
    values = {}
    for index, (address, data) in enumerate(words):
        values[f"WRITE{index}_PS"] = int(round((WRITE_AT + index * PERIOD) * 1e12))
        values[f"WRITE{index}"] = address << 16 | data
    return values


def enable_time():
    """The CTRL write, which the wrapper presents on the reference edge after its time."""
    return WRITE_AT + 2 * PERIOD


# DECK
def analog_start(setup, levels):
    """Operating point of the analog blocks with the controls at their reset levels (bias off, preset held)."""
    part, _, _ = loop.part_of_top(setup.root, "omel_start_static", BLOCKS)
    includes = [f".include {setup.root / name}" for name in loop.PARENTS if "omel_pll" not in name]
    return loop.operating_point(setup, part, "omel_start_static", levels,
                                f"start-up blocks with the bias off at {setup.corner.name}", "static",
                                includes=includes, sources=["vref_clk ref_clk 0 0"])


def ring_on_own_supply(part):
    """The kept blocks with the ring's vdd pin on RING_SUPPLY, a port of the subcircuit."""
    lines = part.splitlines()
    rings = [index for index, line in enumerate(lines) if line.split()[-1:] == ["vco_ring"]]
    if len(rings) != 1 or lines[rings[0]].split()[1] != "vdd":
        raise StartupError("the top level's ring instance does not start with its vdd pin")
    words = lines[rings[0]].split()
    lines[rings[0]] = " ".join([words[0], RING_SUPPLY, *words[2:]])
    return "\n".join(lines) + "\n"


def deck(setup, logic, analog, levels, stop, max_step):
    vdd = setup.corner.vdd
    ports, _ = loop.top_level(setup.root)
    part, _, _ = loop.part_of_top(setup.root, "omel_start", BLOCKS, extra_ports=(RING_SUPPLY,))
    part = ring_on_own_supply(part)
    chain = loop.logic_chain(vdd, logic, loop.LOGIC_INPUTS, [f"{name}_d" for name in loop.LOGIC_INPUTS],
                             [f"{name}_d" for name in loop.LOGIC_OUTPUTS], loop.LOGIC_OUTPUTS, levels,
                             flow.control_delays(setup.corner.name))
    start = {"vdd": vdd, "vlogic": vdd, "rst_source": vdd, "rst_n": vdd}
    for pin in loop.LOGIC_OUTPUTS:
        start.update({pin: vdd * levels[pin], f"{pin}_a": vdd * levels[pin],
                      f"xdrive_{pin}.{setup.inner}": vdd * (1 - levels[pin])})
    start.update(analog)
    includes = "\n".join(f".include {setup.root / name}" for name in loop.PARENTS if "omel_pll" not in name)
    return f"""omel start-up at {setup.corner.name}, ratio {setup.n_int} + {setup.n_frac}/{mash.MODULUS}
.include {setup.header}
.include {setup.netlist}
{includes}
.include {setup.buffer}
{part}
{loop.stimulus(vdd, PERIOD)}
xpll {" ".join(port if port != "vss" else "0" for port in ports)} {RING_SUPPLY} omel_start
vring vdd {RING_SUPPLY} 0
* the phase outputs and the pump are not part of the start-up
cpfd_rst pfd_rst 0 2f
cpump_en pump_en 0 2f
cgate_en gate_en 0 2f

* LOGIC
{chain}

* START
{loop.ic_lines(start)}

.options {loop.SPICE_OPTIONS}
.save {" ".join(PROBES)}
.control
set num_threads=1
stop when v(preset) < {vdd / 2} when time > {enable_time() + 1e-6:.4e}
tran {SAMPLE:.3e} {stop:.6e} 0 {max_step:.4e} uic
let release = time[length(time) - 1]
let finish = release + {AFTER_RELEASE:.3e}
echo "release_s = $&release"
delete all
stop when time > $&finish
resume
rusage all
linearize {" ".join(PROBES)}
wrdata startup.dat {" ".join(PROBES)}
.endc
.end
"""


# ANALYSIS
def levels_of(time, wave, vdd):
    return np.asarray(wave) > vdd / 2


def trials(time, waves, vdd, fb_edges, search_start, release):
    """Each band the pins held during the search, with the feedback edges counted in its window.

    The pins change a clock to output delay after a reference edge, and the counter's window rises
    SETTLE_CYCLES reference edges after that one and falls COUNT_CYCLES edges later. Each end reaches
    fb_clk through two flops, so the logic counts exactly the feedback edges after the rising reference
    edge up to and including the falling one."""
    bits = np.array([levels_of(time, waves[f"v(band{index})"], vdd) for index in range(5)])
    code = np.sum(bits * (1 << np.arange(5))[:, None], axis=0)
    inside = (time >= search_start) & (time <= release)
    changes = np.flatnonzero(np.diff(code) != 0) + 1
    starts = [float(time[np.flatnonzero(inside)[0]])] + [float(time[index]) for index in changes if inside[index]]
    found = []
    for index, begin in enumerate(starts):
        reference = np.ceil(begin / PERIOD) * PERIOD  # the edge that changed the pins, less the delay
        reference += REFERENCE_CROSSING - PERIOD
        opened = reference + SETTLE_CYCLES * PERIOD
        closed = opened + COUNT_CYCLES * PERIOD
        end = starts[index + 1] if index + 1 < len(starts) else release
        if closed > end + PERIOD:
            continue  # a band held too briefly to be a trial: the logic's last word before the release
        band = int(code[np.searchsorted(time, begin + 1e-9)])
        count = int(np.sum((fb_edges > opened) & (fb_edges <= closed)))
        found.append(Trial(band, begin, count, (opened, closed)))
    if not found:
        raise StartupError("no band trial was found between the start of the search and the release")
    return found


def mean_between(time, wave, start, stop):
    inside = (time >= start) & (time < stop)
    if inside.sum() < 100:
        raise StartupError(f"too few samples from {start * 1e6:.3f} to {stop * 1e6:.3f} us")
    return float(np.mean(wave[inside]))


def release_step(time, current, release, settle=20e-9):
    """The ring's mean current over RELEASE_SPAN before and after the release, and the step in percent.

    The ring is fed from a current source, so the final band's change at the same moment moves its
    current far less than a step of its bias would."""
    before = mean_between(time, current, release - RELEASE_SPAN, release)
    after = mean_between(time, current, release + settle, release + settle + RELEASE_SPAN)
    return before, after, (after / before - 1) * 100


def main():
    started = clock.time()
    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    root = Path(__file__).resolve().parents[1]
    corner = loop.Corner.from_environment()
    n_int, n_frac = loop.ratio_from_environment()
    buffer, inner = loop.kit_buffer(folder)
    setup = loop.Setup(header, netlist, root, folder, buffer, corner, 0, n_int, n_frac, inner)
    target = setup.target_hz
    vdd = corner.vdd

    # TRANSISTOR RUN
    levels = reset_levels()
    logic = loop.build_logic(setup, "startup_logic", 1e-12, parameters={"LOCKED": 0, **writes(n_int, n_frac)})
    analog = analog_start(setup, levels)
    stop = enable_time() + SEARCH_TIME + AFTER_RELEASE
    max_step = 1 / (STEPS_PER_CYCLE * HEADROOM * target)
    run = loop.checked(spice.run(deck(setup, logic, analog, levels, stop, max_step), folder, "startup"), "startup")
    time, columns = spice.read_table(folder / "startup.dat", len(PROBES))
    waves = dict(zip(PROBES, columns))
    if "release_s" not in run.values:
        raise StartupError(f"preset did not fall within {SEARCH_TIME * 1e6:.1f} us of enable: band search did not end")
    release = run.values["release_s"]
    print(f"timepoints = {run.timepoints}")
    print(f"run_cpu_min = {run.cpu_s / 60:.2f}")

    # SEARCH AS THE LOGIC RAN IT
    bias_on = edges.crossings(time, waves["v(bias_en)"], vdd / 2)
    if bias_on.size == 0:
        raise StartupError("bias_en never rose")
    search_start = bias_on[0] + (BIAS_CYCLES + PRESET_CYCLES) * PERIOD
    fb_edges = edges.crossings(time, waves["v(fb_clk)"], vdd / 2)
    found = trials(time, waves, vdd, fb_edges, search_start, release)
    kept = found[-1].band if found[-1].window[1] > release else None
    final = waves["v(xpll.vtune)"][np.searchsorted(time, release) - 1]
    code = int(sum(levels_of(time, waves[f"v(band{index})"], vdd)[np.searchsorted(time, release + 10e-9)] << index
                   for index in range(5)))
    print(f"band = {code}")
    print(f"vmid_v = {final:.4f}")
    print(f"release_us = {(release - bias_on[0]) * 1e6:.3f}")

    # THE SAME SEARCH ON THE RING ALONE
    # The model's choice: the search over settled frequencies of the ring alone at the preset's vmid.
    measured = {}

    def settled(band):
        if band not in measured:
            point = (band, round(float(final), 4))
            measured[band] = ring.frequencies(header, netlist, folder / "ring", [point], name=f"band{band}",
                                              window=SETTLED_WINDOW)[point]
        return measured[band]

    model_band = ring.search_band(settled, target)
    print(f"model_band = {model_band}")
    print(f"band_difference = {abs(code - model_band)}")
    worst = 0.0
    for index, trial in enumerate(found):
        expected = COUNT_CYCLES * settled(trial.band) / target
        error = (trial.count / expected - 1) * 100
        worst = max(worst, abs(error))
        print(f"trial{index}_band = {trial.band}")
        print(f"trial{index}_count = {trial.count}")
        print(f"trial{index}_settled_count = {expected:.2f}")
        print(f"trial{index}_error_pct = {error:.3f}")
    print(f"trial_error_pct = {worst:.3f}")
    if worst > SETTLED_TRIAL * 100:
        print(f"note: a trial counted {worst:.2f}% from the ring alone, so the bias had not settled")

    current = np.abs(waves["i(vring)"])
    for index in (0, len(found) - 1):
        print(f"ring_ua_trial{index} = {mean_between(time, current, *found[index].window) * 1e6:.2f}")
    before, after, step = release_step(time, current, release)
    print(f"ring_ua_before_release = {before * 1e6:.2f}")
    print(f"release_step_pct = {step:.4f}")
    print(f"wall_min = {(clock.time() - started) / 60:.2f}")
    if kept is not None and kept != code:
        print(f"note: the last trial's band {kept} is not the band held after the release")


def entry():
    try:
        main()
        spice.report_cpu()
    except (StartupError, loop.BenchError, ring.RingError, spice.SimulationError, flow.FlowError, ValueError,
            OSError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
