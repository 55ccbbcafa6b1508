import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import blocks, ring, spice  # noqa: E402

VOLTS = (0.45, 0.85, 1.25)
VR_SHARE = 0.75  # the ring's supply node sits near 0.75 vdd over bands and corners
START_HZ, STOP_HZ = 1e5, 1e10


def deck(header, netlist, vdd, vtune):
    return "\n".join([
        f"tuning path from vtune to the ring's supply node, vtune {vtune:.3f} V",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "",
        "* SUPPLY AND CONTROL",
        f"vdd vdd 0 {vdd}",
        f"vtune vtune 0 dc {vtune:.4f} ac 1",
        "",
        "* BIAS AND V-TO-I",
        "xbias vdd 0 vdd ibias_pump ibias_vco bias_ref",
        f"xpump_load ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 {ring.PUMP_LOAD}",
        "cw_ibias_vco ibias_vco 0 8f",
        "xv2i vdd 0 vtune ibias_vco 0 vbn vbp vr_v2i vco_v2i",
        "xsrc vr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 m=19 mult=19",
        "vsense vr_v2i vr 0",
        f"vring vr 0 {VR_SHARE * vdd:.4f}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"ac dec 40 {START_HZ:g} {STOP_HZ:g}",
        "let gain = mag(i(vsense))",
        "let phase = cph(i(vsense)) * 180 / pi",
        "wrdata response gain phase",
        ".endc",
        ".end",
        "",
    ])


CROSSOVER_HZ = 1.14e6


# The resistor's own capacitance bypasses the degeneration at high frequency, so the gain rises
# again there. The path is therefore judged by its phase: the pole is the single pole that lags
# 45 degrees at the same frequency.
def lag_deg(phase):
    return -(phase - phase[0])


def pole_hz(frequency, phase):
    """First frequency where the phase lags 45 degrees behind its low-frequency value."""
    lag = lag_deg(phase)
    beyond = np.nonzero(lag >= 45)[0]
    if beyond.size == 0:
        raise ValueError(f"the tuning path lags under 45 degrees up to {frequency[-1]:.3g} Hz")
    index = beyond[0]
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (45 - lag[index - 1]) / (lag[index] - lag[index - 1])
    return 10 ** (low + share * (high - low))


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder() / "tuning_pole"
    corner = blocks.Corner.from_environment()
    poles = []
    for vtune in VOLTS:
        name = f"v{vtune * 100:.0f}"
        spice.run(deck(header, netlist, corner.vdd, vtune), folder / name, name)
        data = np.loadtxt(folder / name / "response")
        frequency, gain, phase = data[:, 0], data[:, 1], np.unwrap(data[:, 2], period=360)
        pole = pole_hz(frequency, phase)
        poles.append(pole)
        print(f"gain_{name}_ua_per_v = {gain[0] * 1e6:.2f}")
        print(f"lag_{name}_deg = {np.interp(np.log10(CROSSOVER_HZ), np.log10(frequency), lag_deg(phase)):.3f}")
        print(f"pole_{name}_mhz = {pole / 1e6:.2f}")
    print(f"pole_min_mhz = {min(poles) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, spice.SimulationError, ValueError, OSError) as error:
        print(f"tuning_pole bench: {error}", file=sys.stderr)
        sys.exit(1)
