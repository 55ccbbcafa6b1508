import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel.crossings import BENCHES, CROSSINGS, OUT, order, run_all, table  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Each block's shortest bench at each crossing of the corners.")
    parser.add_argument("--jobs", type=int, default=2, help="cores that the runs may share")
    parser.add_argument("--bench", default=",".join(BENCHES), help="benches, with commas between them")
    parser.add_argument("--crossing", default=",".join(CROSSINGS), help="crossings, with commas between them")
    arguments = parser.parse_args()
    benches = arguments.bench.split(",")
    crossings = arguments.crossing.split(",")
    if unknown := [name for name in benches if name not in BENCHES] + [name for name in crossings
                                                                       if name not in CROSSINGS]:
        parser.error(f"unknown bench or crossing: {', '.join(unknown)}")

    OUT.mkdir(parents=True, exist_ok=True)
    runs = order(benches, crossings)
    run_all(runs, max(1, arguments.jobs))

    text = table(runs)
    (OUT / "table.md").write_text(text)
    print(text, end="")
    total = sum(run.cpu_min for run in runs)
    print(f"total: {total:.1f} CPU minutes in {len(runs)} runs; table in {OUT / 'table.md'}")
    failed = [f"{run.bench} at {run.crossing}" for run in runs if run.failed]
    if failed:
        print(f"failed or missed a row: {', '.join(failed)}")
        sys.exit(1)


if __name__ == "__main__":
    main()
