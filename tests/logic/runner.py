import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))


class BenchError(RuntimeError):
    pass


def _simulate(folder, toplevel, sources, module, seed=1, environment=None):
    from cocotb_tools.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    if results.exists():
        results.unlink()
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if not RTL or missing:
        raise BenchError(f"sources missing: {', '.join(missing) or ROOT / 'rtl'}")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=toplevel, build_dir=folder, timescale=("1ns", "1ps"), always=True,
                 log_file=folder / "build.log")

    # The simulator's own Python gets this process's sys.path, so the project goes on it.
    for folder_on_path in (str(ROOT), str(HERE)):
        if folder_on_path not in sys.path:
            sys.path.insert(0, folder_on_path)
    runner.test(hdl_toplevel=toplevel, test_module=module, test_dir=HERE, build_dir=folder,
                results_xml=str(folder / "results.xml"), seed=seed, log_file=folder / "sim.log",
                extra_env={"OMEL_LOGIC_RESULTS": str(results), **(environment or {})})
    return read_results(results, folder / "sim.log")


def read_results(path, log):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the simulation wrote no results; see {log}")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path} is not JSON: {error}") from None
    if not isinstance(results, dict):
        raise BenchError(f"{path} holds no results")
    return results


def reset_test(folder):
    """Output bits of omel_ctrl still X or Z four cycles of each clock after reset."""
    return _simulate(Path(folder) / "reset", "omel_ctrl", RTL, "reset_case")


def loop_bench(folder, groups=None):
    """The self-checking cases around the loop model, every group or the named ones."""
    environment = {} if groups is None else {"OMEL_LOGIC_CASES": ",".join(groups)}
    return _simulate(Path(folder) / "loop", "omel_ctrl_bench", [*RTL, HERE / "omel_ctrl_bench.sv"], "loop_cases",
                     environment=environment)
