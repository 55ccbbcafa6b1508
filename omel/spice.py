"""Running ngspice from the benches and reading what it prints."""

import os
import re
import resource
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)
NODE_VALUE = re.compile(rf"^([\w.#]+)\s*=\s*({NUMBER})\s*$", re.M)
PROBLEM = re.compile(r"^(?:.*\berror\b.*|.*\bfailed\b.*|.*\bno such vector\b.*|.*timestep too small.*)$", re.I | re.M)
POLL_S = 1.0  # how often a watched run's marker file is looked for


class SimulationError(RuntimeError):
    pass


@dataclass
class Run:
    log: str
    values: dict = field(default_factory=dict)
    cpu_s: float = float("nan")
    timepoints: int = 0
    iterations: int = 0
    load_s: float = float("nan")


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


def parse(log, folder, name, returncode, expect=()):
    """Figures and run statistics of a finished ngspice log; any error or missing figure raises."""
    problems = [line for line in PROBLEM.findall(log) if "warning" not in line.lower()]
    if returncode != 0 or problems:
        first = problems[0] if problems else f"exit code {returncode}"
        raise SimulationError(f"{Path(folder) / name}.sp: {first.strip()}")
    values = {key.lower(): float(number) for key, number in VALUE.findall(log)}
    if missing := [key for key in expect if key.lower() not in values]:
        raise SimulationError(f"{Path(folder) / name}.sp printed no {', '.join(missing)}")

    def last(pattern, kind):
        found = re.findall(pattern, log)
        return kind(found[-1]) if found else kind("nan" if kind is float else 0)

    return Run(log, values,
               cpu_s=last(rf"Total analysis time \(seconds\) = ({NUMBER})", float),
               timepoints=last(r"Transient timepoints = (\d+)", int),
               iterations=last(r"Transient iterations = (\d+)", int),
               load_s=last(rf"Transient load time = ({NUMBER})", float))


def run(deck, folder, name, expect=()):
    """Run one deck in batch mode and return its printed figures; any error or missing figure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    return parse(log, folder, name, done.returncode, expect)


def run_watched(deck, folder, name, marker, decide, until=None):
    """Run a deck that writes `marker` part of the way through, and let decide(text) stop it there.

    decide gets the marker file's text once it is complete and returns True to let the run go on.
    When decide says no and `until` names a second marker that the deck writes later, the run goes on
    until that marker is complete and is stopped there. Returns the finished Run, or None when stopped.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    flags = [folder / marker, *([folder / until] if until else [])]
    for flag in flags:
        flag.unlink(missing_ok=True)

    def complete(flag):
        return flag.is_file() and flag.read_text().rstrip().endswith("end")

    with open(folder / f"{name}.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
                                   text=True)
        decided = going = None
        while process.poll() is None:
            if decided is None and complete(flags[0]):
                decided = True
                going = decide(flags[0].read_text())
                if not going and not until:
                    break
            if decided and not going and complete(flags[-1]):
                break
            time.sleep(POLL_S)
        if process.poll() is None:
            process.send_signal(signal.SIGTERM)
            process.wait()
            return None
    log = (folder / f"{name}.log").read_text()
    if decided is None:
        if not complete(flags[0]):
            raise SimulationError(f"{folder / name}.sp ended without writing {marker}")
        going = decide(flags[0].read_text())
    if not going:
        if until and not complete(flags[-1]):
            raise SimulationError(f"{folder / name}.sp ended without writing {until}")
        return None
    return parse(log, folder, name, process.returncode)


def watched_figures(text):
    """CPU seconds and time points that a watched run wrote into its marker file."""
    cpu = re.search(rf"Total analysis time \(seconds\) = ({NUMBER})", text)
    points = re.search(rf"points = ({NUMBER})", text)
    if not cpu or not points:
        raise SimulationError("the marker holds no CPU time or time points")
    return {"cpu_s": float(cpu[1]), "timepoints": int(float(points[1]))}


def node_values(log):
    """Every node voltage that `print all` wrote after an operating point, by name."""
    return {name.lower(): float(value) for name, value in NODE_VALUE.findall(log)}


def read_table(path, columns):
    """Read a wrdata file (time and value pairs for each vector) into one time column and the values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape[1]} columns, not {2 * columns}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(columns)]


def report_cpu():
    """CPU minutes of the bench and of every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_min = {(own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60:.2f}")
