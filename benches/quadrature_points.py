import argparse
import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import quadrature as quad  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="The quadrature bench's table of nominal points from its search runs.")
    parser.add_argument("folder", type=Path, help="sign-off run folder (--out) of the nominal search at tt, ss and ff")
    parser.add_argument("table", type=Path, help="table to write")
    arguments = parser.parse_args()

    runs = {}
    for corner in quad.POINTS_CORNERS:
        path = arguments.folder / "spec" / "quadrature" / corner / "points.json"
        if not path.is_file():
            raise quad.QuadratureError(f"{path} was not written; see the command.log beside it")
        runs[corner] = json.loads(path.read_text())
    table = quad.points_table(runs)
    arguments.table.write_text(json.dumps(table, indent=2) + "\n")
    for corner, points in table["corners"].items():
        print(f"{corner}: " + ", ".join(f"band {point['band']} at {point['vtune_v']:.4f} V for {point['target_mhz']:.0f} MHz"
                                        for point in points.values()))
    print(f"wrote {arguments.table}")


if __name__ == "__main__":
    try:
        main()
    except (quad.QuadratureError, json.JSONDecodeError, OSError) as error:
        print(f"quadrature points: {error}", file=sys.stderr)
        sys.exit(1)
