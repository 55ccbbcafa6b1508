import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Combine, Timer

OUTPUTS = ("reg_rdata", "lock", "bias_en", "pfd_rst", "pump_en", "preset", "band", "div_p", "div_ext", "gate_en")
REFERENCE_NS = 10
FEEDBACK_PS = 9714  # unrelated to the reference, so the domains slide past each other


def unknown_bits(dut):
    """Output bits that are X or Z, by output."""
    found = {}
    for name in OUTPUTS:
        value = str(getattr(dut, name).value)
        count = sum(1 for bit in value if bit not in "01")
        if count:
            found[name] = count
    return found


@cocotb.test()
async def reset_leaves_no_unknown_output(dut):
    dut.rst_n.value = 1
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_we.value = 0
    Clock(dut.ref_clk, REFERENCE_NS, "ns").start()
    Clock(dut.fb_clk, FEEDBACK_PS, "ps").start()

    # Every flop starts at X. Reset is asserted and released with both clocks running.
    await Timer(33, "ns")
    before = unknown_bits(dut)
    dut.rst_n.value = 0
    await Timer(47, "ns")
    dut.rst_n.value = 1
    await Combine(ClockCycles(dut.ref_clk, 4), ClockCycles(dut.fb_clk, 4))
    after = unknown_bits(dut)

    result = {"unknown_before_reset": sum(before.values()), "before": before, "unknown_outputs": sum(after.values()), "unknown": after}
    with open(os.environ["OMEL_LOGIC_RESULTS"], "w") as file:
        json.dump(result, file)
