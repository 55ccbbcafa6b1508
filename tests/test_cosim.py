import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_modulator_runs_in_ngspice_at_the_programmed_mean():
    target = ROOT / "build" / "logic" / "mash11_cosim.vvp"
    target.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-P", "mash11_cosim.N_INT=10", "-P", "mash11_cosim.N_FRAC=19661",
                    "-o", str(target), "benches/cosim/mash11_cosim.sv", "rtl/mash11.sv"], cwd=ROOT, check=True)
    done = subprocess.run(["ngspice", "-b", "benches/cosim/mash11_smoke.sp"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    found = re.findall(r"^mean_ratio = ([-+.\deE]+)", done.stdout, re.M)
    assert found, "the smoke deck printed no mean_ratio"
    assert abs(float(found[-1]) - 10.3) < 0.005
