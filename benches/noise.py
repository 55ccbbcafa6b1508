import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import blocks, loop, noise, ring, spice  # noqa: E402

OFFSET_HZ = 1e6
BUDGET_DBC = -96  # the architecture's oscillator share at 850 MHz at ss


def main():
    parser = argparse.ArgumentParser(description="Noise sources of the loop at the lock point for one target frequency.")
    parser.add_argument("--target-mhz", type=float, default=float(os.environ.get("OMEL_NOISE_TARGET_MHZ", 1030)),
                        help="oscillator frequency of the lock point (default 1030, ratio 10.3)")
    arguments = parser.parse_args()

    header, netlist = spice.signoff_files()
    folder = spice.run_folder()
    corner = blocks.Corner.from_environment()
    point = loop.ring_lock_point(header, netlist, folder / "lock_point", arguments.target_mhz * 1e6)
    band, vlock = point.band, point.vlock
    print(f"band = {band}")
    print(f"vlock_v = {vlock:.4f}")

    sources = noise.estimate(header, netlist, folder / "noise", corner, band, vlock)
    for name, value in sources.figures.items():
        print(f"{name} = {value:.6g}")

    # OSCILLATOR
    oscillator = {"ring": sources.ring, "bias": sources.bias}
    for name, spectrum in oscillator.items():
        print(f"{name}_l1m_dbc = {noise.ssb_dbc(spectrum, OFFSET_HZ):.2f}")
        print(f"{name}_white_l1m_dbc = {10 * math.log10(spectrum.white_part(OFFSET_HZ) / 2):.2f}")
        print(f"{name}_flicker_l1m_dbc = {10 * math.log10(spectrum.flicker_part(OFFSET_HZ) / 2):.2f}")
        corner_hz = spectrum.corner_hz()
        print(f"{name}_flicker_corner_mhz = {corner_hz / 1e6 if corner_hz else float('nan'):.3f}")
    both = float(sources.ring(OFFSET_HZ) + sources.bias(OFFSET_HZ))
    print(f"oscillator_l1m_dbc = {10 * math.log10(both / 2):.2f}")
    if corner.name == "ss":
        print(f"note: the architecture gives the oscillator {BUDGET_DBC} dBc/Hz at 1 MHz at 850 MHz at ss; "
              f"this lock point runs at {sources.frequency_hz / 1e6:.1f} MHz")

    # PUMP AND FILTER
    for name, spectrum, unit, scale in (("pump", sources.pump, "pa", 1e12), ("r1", sources.r1, "nv", 1e9),
                                        ("r3", sources.r3, "nv", 1e9)):
        print(f"{name}_1m_{unit}_rthz = {math.sqrt(spectrum(OFFSET_HZ)) * scale:.4g}")
        print(f"{name}_white_{unit}_rthz = {math.sqrt(spectrum.white_part(OFFSET_HZ)) * scale:.4g}")
        print(f"{name}_flicker_1m_{unit}_rthz = {math.sqrt(spectrum.flicker_part(OFFSET_HZ)) * scale:.4g}")
    print(sources.describe(), file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (noise.NoiseError, blocks.BlockError, loop.BenchError, ring.RingError, spice.SimulationError, ValueError, OSError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
