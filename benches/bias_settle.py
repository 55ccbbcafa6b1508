import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import blocks, ring, spice  # noqa: E402

SEARCH_US = 5.6  # band search starts this long after enable
RELEASE_US = 8.0  # preset falls after the search
EDGE_US = 0.001
STOP_US = 40.0  # long enough for the filter to settle after the release
STEP_NS = 10
SETTLED = 0.005  # a ring current within 0.5% of final counts as settled


def deck(header, netlist, vdd):
    return "\n".join([
        "ring bias from enable, with preset held through band search",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* SUPPLY, ENABLE AND PRESET",
        f"vdd vdd 0 {vdd}",
        f"ven en 0 pwl(0 0 100n 0 {100 + 1}n {vdd})",
        f"vpreset preset 0 pwl(0 {vdd} {RELEASE_US}u {vdd} {RELEASE_US + EDGE_US}u 0)",
        f"vtune vtune 0 {ring.VMID}",
        "",
        "* BIAS, V-TO-I AND THE RING'S SOURCES",
        "xbias vdd 0 en ibias_pump ibias_vco bias_ref",
        f"xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {ring.PUMP_LOAD}",
        "cw_ibias_vco ibias_vco 0 8f",
        "xv2i vdd 0 vtune ibias_vco preset vbn vbp vr_v2i vco_v2i",
        "xsrc vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=19 mult=19",
        "vsense vr_v2i vr 0",
        f"vring vr 0 {ring.VR_SHARE * vdd:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"tran {STEP_NS}n {STOP_US}u uic",
        "let ring_current = i(vring)",
        "wrdata settle ring_current",
        ".endc",
        ".end",
        "",
    ])


def value_at(time, current, seconds):
    return float(np.interp(seconds, time, current))


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder() / "bias_settle"
    corner = blocks.Corner.from_environment()
    spice.run(deck(header, netlist, corner.vdd), folder, "settle")
    time, (current,) = spice.read_table(folder / "settle", 1)
    final = value_at(time, current, STOP_US * 1e-6)
    held = value_at(time, current, RELEASE_US * 1e-6)
    search = value_at(time, current, (SEARCH_US + 0.1) * 1e-6)
    away = np.abs(current / final - 1) > SETTLED
    before = time < RELEASE_US * 1e-6
    settled_us = time[before][away[before]][-1] * 1e6 if np.any(away[before]) else 0.0

    # AFTER THE RELEASE
    after = time > RELEASE_US * 1e-6
    step = np.max(np.abs(current[after] / held - 1))
    print(f"final_ma = {final * 1e3:.4f}")
    print(f"search_error_pct = {(search / final - 1) * 100:.3f}")
    print(f"held_error_pct = {(held / final - 1) * 100:.3f}")
    print(f"settled_us = {settled_us:.2f}")
    print(f"release_step_pct = {step * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, spice.SimulationError, ValueError, OSError) as error:
        print(f"bias_settle bench: {error}", file=sys.stderr)
        sys.exit(1)
