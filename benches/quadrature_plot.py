import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from omel import quadrature as quad  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Systematic and mismatch parts of the quadrature row over its samples.")
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off run folders (--out) of the quadrature bench")
    parser.add_argument("--png", type=Path, help="plot of spacing error and duty over the samples")
    parser.add_argument("--complete", action="store_true", help="leave out samples that gave no figures, and list them")
    arguments = parser.parse_args()

    samples = {}
    failed = [] if arguments.complete else None
    for folder in arguments.folders:
        for where, values in quad.read_row(folder).items():
            print(f"row quadrature at {where}: {', '.join(f'{value:.3f}' for value in values)} deg")
        for corner, figures in quad.read_samples(folder, failed).items():
            if corner in samples:
                raise quad.QuadratureError(f"corner {corner} is in more than one folder")
            samples[corner] = figures

    for log in failed or ():
        print(f"left out, no figures: {log}")
    print("| corner | samples | error mean | error mean + 3 sigma | systematic (pair) | largest 3 sigma (pair) |")
    print("|---|---|---|---|---|---|")
    for corner, row in quad.summary(samples).items():
        print(f"| {corner} | {row['samples']} | {row['error_mean_deg']:.2f} | {row['error_3sigma_deg']:.2f} | "
              f"{row['systematic_deg']:+.2f} ({row['systematic_pair']}) | {row['mismatch_3sigma_deg']:.2f} ({row['mismatch_pair']}) |")
    for corner, row in quad.summary(samples).items():
        duties = ", ".join(f"{name.removesuffix('_duty_pct')} {mean:.2f} +/- {spread:.2f}" for name, (mean, spread) in row["duty"].items())
        print(f"{corner} duty % (mean +/- 3 sigma): {duties}")
    if arguments.png:
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        quad.plot_samples(samples, arguments.png)
        print(f"wrote {arguments.png}")


if __name__ == "__main__":
    try:
        main()
    except (quad.QuadratureError, OSError, ValueError, KeyError) as error:
        print(f"quadrature plot: {error}", file=sys.stderr)
        sys.exit(1)
