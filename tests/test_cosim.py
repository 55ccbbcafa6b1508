import re
import subprocess
from pathlib import Path

from omel import flow, loop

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


def test_controls_start_at_their_preset_levels_and_then_follow_the_logic(tmp_path):
    # d_cosim holds its outputs at 0 for its first delay; the bench's latches must cover that.
    target = tmp_path / "mash.vvp"
    subprocess.run(["iverilog", "-g2012", "-P", "mash11_cosim.N_INT=10", "-P", "mash11_cosim.N_FRAC=19661",
                    "-o", str(target), str(ROOT / "benches/cosim/mash11_cosim.sv"), str(ROOT / "rtl/mash11.sv")], check=True)
    pins = ("div_ext1", "div_ext0", "div_p3", "div_p2", "div_p1", "div_p0")
    levels = loop.control_levels(8)
    chain = loop.logic_chain(1.8, target, ("rst_n", "fb_clk"), ("rst_n_d", "fb_clk_d"), [f"{pin}_d" for pin in pins], pins,
                             levels, flow.control_delays("tt"))
    loads = "\n".join(f"c{pin} {pin} 0 5f" for pin in pins)
    deck = f"""preset latches
.subckt {loop.KIT_BUFFER} A VGND VNB VPB VPWR X
r1 A X 100
.ends
vlogic vlogic 0 1.8
vrst rst_n 0 1.8
vfb fb_clk 0 pulse(0 1.8 3n 100p 100p 4.9n 9.7n)
{chain}
{loads}
.control
set num_threads=1
tran 5p 200n 0 20p uic
print {" ".join(f"v({pin}_a)[0]" for pin in pins)}
linearize v(div_p0)
let low = 0
let samples = 0
while samples < 190
  if v(div_p0)[floor((10n + samples * 1n) / 20p)] < 0.9
    let low = low + 1
  end
  let samples = samples + 1
end
print low
.endc
.end
"""
    (tmp_path / "latch.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "latch.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    for pin in pins:
        found = re.search(rf"^v\({pin}_a\)\[0\] = ([-+.\deE]+)", done.stdout, re.M)
        assert found, f"no start level of {pin}"
        assert abs(float(found[1]) - 1.8 * levels[pin]) < 0.05, pin
    low = re.search(r"^low = ([-+.\deE]+)", done.stdout, re.M)
    assert low and 0 < float(low[1]) < 190, "div_p0 never follows the modulator"
