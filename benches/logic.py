import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))
sys.path.insert(0, str(ROOT))

import runner  # noqa: E402
from omel import spice  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    try:
        reset = runner.reset_test(folder)
        bench = runner.loop_bench(folder)
    except (runner.BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, source, key in (("unknown_outputs", reset, "unknown_outputs"), ("checks", bench, "checks"),
                              ("failures", bench, "failures")):
        if not isinstance(source.get(key), int):
            print(f"error: the {name} figure is missing from the results", file=sys.stderr)
            return 1

    for entry in bench["results"]:
        if not entry["passed"]:
            line = f"failed: {entry['case']}: {entry['check']}: {entry['detail']}"
            print(line.replace("=", ":"))
    if reset["unknown"]:
        print("unknown after reset: " + ", ".join(f"{name} ({bits} bits)" for name, bits in reset["unknown"].items()))
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    print(f"checks = {bench['checks']}")
    print(f"failures = {bench['failures']}")
    spice.report_cpu()
    return 0


if __name__ == "__main__":
    sys.exit(main())
