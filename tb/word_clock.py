"""Word clock for the logic benches"""

import cocotb
from cocotb.triggers import Timer


async def toggle(dut, period_ps):
    # Write both ports in one step, as the top's one net drives them
    # Two separate clocks could let one port's registers see the other's new values first.
    while True:
        for level in (1, 0):
            dut.wclk.value = level
            dut.wclk_sym.value = level
            await Timer(period_ps // 2, unit="ps")


def start(dut, period_ps):
    """Drive wclk and wclk_sym from the same edges, high first"""
    return cocotb.start_soon(toggle(dut, period_ps))
