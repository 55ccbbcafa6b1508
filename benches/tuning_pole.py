import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import blocks, spice  # noqa: E402

# The tuning path from vtune to the current into the ring's vr at the window's ends and its middle, read with
# the model bench's own deck and reader (omel.blocks.tune_pole): the drawn ring at its balance point, the
# pole from the magnitude or the 45 degree point, and the excess delay near the crossover.
VOLTS = (0.45, 0.85, 1.25)
BAND = 8  # the band that band search keeps at tt for the loop bench's lock run
CROSSOVER_HZ = 1.14e6


def main():
    header, netlist = spice.signoff_files()
    folder = spice.run_folder() / "tuning_pole"
    corner = blocks.Corner.from_environment()
    poles = []
    for vtune in VOLTS:
        name = f"v{vtune * 100:.0f}"
        path = blocks.tune_pole(header, netlist, folder / name, corner, BAND, vtune)
        lag = math.degrees(math.atan(CROSSOVER_HZ / path.hertz) + 2 * math.pi * CROSSOVER_HZ * path.delay)
        poles.append(path.hertz)
        print(f"ring_{name}_ua = {path.ring_current * 1e6:.1f}")
        print(f"lag_{name}_deg = {lag:.3f}")
        print(f"pole_{name}_mhz = {path.hertz / 1e6:.2f}")
        print(f"delay_{name}_ns = {path.delay * 1e9:.2f}")
    print(f"pole_min_mhz = {min(poles) / 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, spice.SimulationError, OSError) as error:
        print(f"tuning_pole bench: {error}", file=sys.stderr)
        sys.exit(1)
