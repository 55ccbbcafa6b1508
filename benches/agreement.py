import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import lock, loop, model  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Transistor loop and loop model cycle by cycle, from a loop bench run.")
    parser.add_argument("folders", nargs="+", type=Path, help="corner folders of the loop bench (spec/loop/CORNER)")
    parser.add_argument("--every", type=int, default=1, help="print every this many cycles")
    arguments = parser.parse_args()

    for folder in arguments.folders:
        record = json.loads((folder / "model_record.json").read_text())
        times = np.array(record["transistor_times_s"])
        errors = np.array(record["transistor_errors_s"])
        model_times = np.array(record["model_times_s"])
        model_errors = np.array(record["model_errors_s"])
        common = min(times.size, model_times.size)
        if not np.allclose(times[:common], model_times[:common], atol=1e-12):
            raise SystemExit(f"{folder}: the model's cycles are not the transistor run's")
        figure = model.model_error_pct(times, errors, model_times, model_errors, loop.STEP)
        print(f"{folder}: {record['run']}, corner {record['corner']}, band {record['band']}, "
              f"model_error_pct {figure:.2f}")

        # PER CYCLE
        smooth = lock.moving_mean(errors[:common], loop.SMOOTHING)
        model_smooth = lock.moving_mean(model_errors[:common], loop.SMOOTHING)
        print("cycle,time_ns,transistor_ps,model_ps,transistor_mean_ps,model_mean_ps,difference_pct")
        for index in range(0, common, arguments.every):
            mean = index - (loop.SMOOTHING - 1)
            means = (f"{smooth[mean] * 1e12:.1f},{model_smooth[mean] * 1e12:.1f},"
                     f"{(smooth[mean] - model_smooth[mean]) / loop.STEP * 100:.2f}") if mean >= 0 else ",,"
            print(f"{index},{times[index] * 1e9:.2f},{errors[index] * 1e12:.1f},{model_errors[index] * 1e12:.1f},{means}")


if __name__ == "__main__":
    main()
