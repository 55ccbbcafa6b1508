"""Figures of omel_ctrl's stock OpenROAD flow, and the routed delays of its controls."""

import json
import os
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DELAYS = ROOT / "omel" / "control_delays.json"
GENERATOR = "benches/flow.py --write omel/control_delays.json (make flow)"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
LIBERTY = {
    "ss": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "tt": "sky130_fd_sc_hd__tt_025C_1v80.lib",
    "ff": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
CLOCKS = ("ref_clk", "fb_clk")
DIVIDER = ("div_p[0]", "div_p[1]", "div_p[2]", "div_p[3]", "div_ext[0]", "div_ext[1]")
BAND = tuple(f"band[{bit}]" for bit in range(5))
LAUNCHED = {
    "ref_clk": ("bias_en", "pfd_rst", "pump_en", "preset", *BAND, "gate_en"),
    "fb_clk": ("pfd_rst", "pump_en", "gate_en", *DIVIDER),
}
CONTROLS = tuple(dict.fromkeys(LAUNCHED["ref_clk"] + LAUNCHED["fb_clk"]))

# FLOW METRICS
# Keys of the flow's own metrics, by the stage file that holds them.
METRICS = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
    "instances": ("6_report.json", "finish__design__instance__count__stdcell"),
    "tap_cells": ("6_report.json", "finish__design__instance__count__class:tap_cell"),
    "flip_flops": ("6_report.json", "finish__design__instance__count__class:sequential_cell"),
    "cell_area_um2": ("6_report.json", "finish__design__instance__area__stdcell"),
    "core_area_um2": ("6_report.json", "finish__design__core__area"),
    "die_area_um2": ("6_report.json", "finish__design__die__area"),
    "utilization": ("6_report.json", "finish__design__instance__utilization"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = {
    "slack": re.compile(rf"^slack (\w+) (setup|hold) ({NUMBER})$"),
    "latency": re.compile(rf"^latency (\w+) (\w+) ({NUMBER}) ({NUMBER})$"),
    "delay": re.compile(rf"^delay (\w+) (\S+) (\w+) ({NUMBER}) ({NUMBER})$"),
    "power": re.compile(rf"^power (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER})$"),
}


class FlowError(ValueError):
    pass


def metrics(logs):
    """The flow's figures from the metrics its stages wrote in the log folder."""
    found, files = {}, {}
    for name, (stage, key) in METRICS.items():
        if stage not in files:
            path = Path(logs) / stage
            try:
                files[stage] = json.loads(path.read_text())
            except (OSError, ValueError) as error:
                raise FlowError(f"cannot read the flow's metrics {path}: {error}") from None
        value = files[stage].get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise FlowError(f"{stage} holds no number under {key}")
        found[name] = value
    return found


def routed(text, corner, power=False):
    """The figures that flow/routed.tcl printed for one corner.

    Returns a dict with slack (setup, hold), latency (clock: early, late), delay ((pin, clock):
    min, max) and, with power, power (internal, switching, leakage, total) in W. Every clock,
    every control that a clock launches, and nothing else must be there.
    """
    figures = {"slack": {}, "latency": {}, "delay": {}}
    for line in text.splitlines():
        line = line.strip()
        kind = line.split(" ", 1)[0]
        if kind not in LINE:
            continue
        match = LINE[kind].match(line)
        if not match:
            raise FlowError(f"unparsed line from the routed timing: {line!r}")
        if match[1] != corner:
            raise FlowError(f"a line of corner {match[1]} in the run of {corner}: {line!r}")
        if kind == "slack":
            figures["slack"][match[2]] = float(match[3])
        elif kind == "latency":
            figures["latency"][match[2]] = (float(match[3]), float(match[4]))
        elif kind == "delay":
            figures["delay"][(match[2], match[3])] = (float(match[4]), float(match[5]))
        else:
            figures["power"] = tuple(float(value) for value in match.groups()[1:])

    missing = [side for side in ("setup", "hold") if side not in figures["slack"]]
    missing += [clock for clock in CLOCKS if clock not in figures["latency"]]
    expected = {(pin, clock) for clock, pins in LAUNCHED.items() for pin in pins}
    missing += [f"{pin} from {clock}" for pin, clock in sorted(expected - set(figures["delay"]))]
    if power and "power" not in figures:
        missing.append("power")
    if missing:
        raise FlowError(f"the routed timing at {corner} lacks {', '.join(missing)}")
    extra = set(figures["delay"]) - expected
    if extra:
        raise FlowError(f"the routed timing at {corner} has paths nobody expects: {sorted(extra)}")
    return figures


# CONTROL DELAYS
def document(corners, run):
    """The content of omel/control_delays.json from routed() figures of each corner, in ns.

    The co-simulations have one input bridge for both clocks and one output delay for every
    control. Their sum is the fb_clk to divider delay, because a late divider word miscounts
    and nothing else in the loop acts within nanoseconds. The bridge's share is the fb_clk tree.
    """
    out = {"generated by": GENERATOR, "run": run, "unit": "ns", "derate": "5% late on max, 5% early on min",
           "corners": {}}
    for name in ("ss", "tt", "ff"):
        figures = corners[name]
        latency = figures["latency"]
        delay = figures["delay"]
        divider = max(delay[(pin, "fb_clk")][1] for pin in DIVIDER)
        out["corners"][name] = {
            "liberty": LIBERTY[name],
            "clock_latency": {clock: {"min": latency[clock][0], "max": latency[clock][1]} for clock in CLOCKS},
            "controls": {pin: {clock: {"min": delay[(pin, clock)][0], "max": delay[(pin, clock)][1]}
                               for clock in CLOCKS if (pin, clock) in delay} for pin in CONTROLS},
            "divider": divider,
            "bridge": {"insertion": latency["fb_clk"][1], "clock_to_output": round(divider - latency["fb_clk"][1], 4)},
        }
    return out


@dataclass(frozen=True)
class ControlDelays:
    insertion: float        # s, input bridges: the fb_clk tree
    clock_to_output: float  # s, the logic's delay past the tree to the latest divider control
    divider: float          # s, fb_clk port to the latest divider control


def delays_at(corner, path=DELAYS):
    """The routed delays for a bench at a corner: a locked corner's own, and at a crossing those of the
    crossing's devices (SIGNOFF_PROCESS, ss or ff), the flow having run at the slow and fast corners only."""
    try:
        corners = json.loads(Path(path).read_text())["corners"]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"no routed control delays in {path}: {error!r}") from None
    if corner not in corners:
        corner = os.environ.get("SIGNOFF_PROCESS", corner)
    return control_delays(corner, path)


def control_delays(corner, path=DELAYS):
    """The routed delays of omel_ctrl's controls at a corner (tt, ss or ff), in seconds."""
    try:
        entry = json.loads(Path(path).read_text())["corners"][corner]
        values = (entry["bridge"]["insertion"], entry["bridge"]["clock_to_output"], entry["divider"])
        if not all(isinstance(value, float) and value > 0 for value in values):
            raise ValueError(f"delays {values} are not positive numbers")
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise FlowError(f"no routed control delays at corner {corner!r} in {path}: {error!r}") from None
    return ControlDelays(*(value * 1e-9 for value in values))
