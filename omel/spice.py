"""Running ngspice from the benches and reading what it prints."""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)
PROBLEM = re.compile(r"^(?:.*\berror\b.*|.*\bfailed\b.*|.*\bno such vector\b.*|.*timestep too small.*)$", re.I | re.M)


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    log: str
    values: dict = field(default_factory=dict)
    cpu_s: float = float("nan")
    timepoints: int = 0


def signoff_files():
    """The corner's model header and the cells' netlist that the sign-off tool hands to a command bench."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path or not Path(path).is_file():
            raise SimulationError(f"${name} is not set or names no file")
        found.append(Path(path))
    return tuple(found)


def run_folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("$SIGNOFF_DIR is not set")
    return Path(path)


def run(deck, folder, name, expect=()):
    """Run one deck in batch mode and return its printed figures; any error or missing figure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in PROBLEM.findall(log) if "warning" not in line.lower()]
    if done.returncode != 0 or problems:
        first = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{folder / name}.sp: {first.strip()}")
    values = {key.lower(): float(number) for key, number in VALUE.findall(log)}
    if missing := [key for key in expect if key.lower() not in values]:
        raise SimulationError(f"{folder / name}.sp printed no {', '.join(missing)}")
    cpu = re.findall(rf"Total analysis time \(seconds\) = ({NUMBER})", log)
    points = re.findall(r"Transient timepoints = (\d+)", log)
    return Run(log, values, float(cpu[-1]) if cpu else float("nan"), int(points[-1]) if points else 0)


def read_table(path, columns):
    """Read a wrdata file (time and value pairs for each vector) into one time column and the values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]
