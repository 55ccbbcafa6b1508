import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[1]

# The simulator's own Python gets this process's sys.path, so both folders must be on it.
for folder in (ROOT, ROOT / "tests"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from omel import mash  # noqa: E402

PERIOD_NS = 8
CASES = [(10, 0x8000), (9, 0x4CCD), (8, 0x8A3D), (11, 1), (10, 0xFFFF)]
CYCLES = 2000


# HELPERS
def pins(dut):
    """Returns (div_p, div_ext) as integers and fails on any X or Z."""
    p, ext = dut.div_p.value, dut.div_ext.value
    assert p.is_resolvable and ext.is_resolvable, f"unknown divider control: div_p={p} div_ext={ext}"
    return p.to_unsigned(), ext.to_unsigned()


async def reset(dut, n_int, n_frac):
    """Called at a falling edge. Reset is released in a low phase, 3 ns before a rising edge."""
    dut.hold.value = 0
    dut.rst_n.value = 0
    dut.n_int.value = n_int
    dut.n_frac.value = n_frac
    await Timer(2 * PERIOD_NS + 1, "ns")
    dut.rst_n.value = 1
    await Timer(1, "ns")


async def compare(dut, model, holds):
    """Clock once per entry of holds and check the pins after every rising edge against the model."""
    for cycle, hold in enumerate(holds):
        dut.hold.value = int(hold)
        await FallingEdge(dut.clk)
        expected = mash.divider_code(model.clock(hold))
        assert pins(dut) == expected, f"cycle {cycle}: pins {pins(dut)}, model {expected}"


# TESTS
@cocotb.test()
async def reset_leaves_no_unknown(dut):
    # Assert reset while n_int and n_frac are still undriven: the outputs must come
    # from the reset alone.
    dut.clk.value = 0
    dut.hold.value = 0
    dut.rst_n.value = 0
    await Timer(10, "ns")
    assert pins(dut) == mash.divider_code(mash.RESET_RATIO)

    dut.n_int.value = 10
    dut.n_frac.value = 19661
    dut.rst_n.value = 1
    await Timer(2, "ns")
    assert pins(dut) == mash.divider_code(mash.RESET_RATIO)

    Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False)
    for _ in range(50):
        await FallingEdge(dut.clk)
        pins(dut)


@cocotb.test()
async def sequence_matches_model(dut):
    Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False)
    for n_int, n_frac in CASES:
        await FallingEdge(dut.clk)
        await reset(dut, n_int, n_frac)
        await compare(dut, mash.Mash11(n_int, n_frac), [False] * CYCLES)


@cocotb.test()
async def hold_freezes_modulator(dut):
    n_int, n_frac = 10, 0x8A3D
    Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False)
    await FallingEdge(dut.clk)
    await reset(dut, n_int, n_frac)
    model = mash.Mash11(n_int, n_frac)
    holds = [False] * 300 + [True] * 40 + [False] * 300 + [True] + [False] * 5 + [True] * 3 + [False] * 300
    await compare(dut, model, holds)

    # The held pins must not move between edges either.
    dut.hold.value = 1
    await FallingEdge(dut.clk)
    frozen = pins(dut)
    for _ in range(20):
        await FallingEdge(dut.clk)
        assert pins(dut) == frozen


@cocotb.test()
async def reset_restarts_sequence(dut):
    n_int, n_frac = 9, 0x4CCD
    Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False)
    await FallingEdge(dut.clk)
    await reset(dut, n_int, n_frac)
    await compare(dut, mash.Mash11(n_int, n_frac), [False] * 123)
    await FallingEdge(dut.clk)
    await reset(dut, n_int, n_frac)
    await compare(dut, mash.Mash11(n_int, n_frac), [False] * 500)


# RUNNER
def test_mash11_icarus():
    from cocotb_tools.runner import get_runner

    build_dir = ROOT / "build" / "logic" / "mash11_cocotb"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "mash11.sv"],
        hdl_toplevel="mash11",
        build_dir=build_dir,
        timescale=("1ns", "1ps"),
        always=True,
    )
    results = runner.test(
        hdl_toplevel="mash11",
        test_module="test_mash11",
        test_dir=ROOT / "tests",
        build_dir=build_dir,
        results_xml=build_dir / "results.xml",
        seed=1,
    )

    from cocotb_tools.check_results import get_results

    total, failed = get_results(results)
    assert total == 4 and failed == 0, f"{failed} of {total} cocotb tests failed"
