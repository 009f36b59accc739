"""Calibration loop on the model"""

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, ReadOnly, RisingEdge, Timer

from jurtex import ramp

import word_clock

WORD_PS = 8000


def now_s():
    return get_sim_time("ps") * 1e-12


class Loop:
    """Comparator decisions from the replica model under the present conditions, and code records"""

    def __init__(self, dut, setup):
        self.dut = dut
        self.table = setup.replica_table()
        self.conditions = ramp.Conditions(setup.corner_temp, setup.corner_vdd)
        self.replica = ramp.Replica(leg_b=lambda when: self.legs(when)[2],
                                    pull_up=lambda when: self.legs(when)[0],
                                    pull_down=lambda when: self.legs(when)[1],
                                    vdd=lambda when: float(self.conditions.at(when)[1]),
                                    offset_volt=setup.offset_volt, noise_volt=setup.noise_volt, seed=setup.seed)
        self.codes = []
        self.errors = []
        self.cached = (None, None)

    def legs(self, when):
        if self.cached[0] != when:
            temp, vdd = self.conditions.at(when)
            self.cached = (when, (*self.table.at(float(temp), float(vdd)),
                                  self.table.leg_b_ohms(float(temp), float(vdd))))
        return self.cached[1]

    async def comparator(self):
        # Decide on each strobe; the latch holds the decision until the next one
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            trial = {name: int(getattr(dut, name).value) for name in
                     ("rep_pu_code", "rep_pd_code", "rep_pu_en", "rep_pd_en",
                      "rep_pu_plus", "rep_pu_minus", "rep_pd_plus", "rep_pd_minus")}
            dut.cmp_out.value = self.replica.cmp_out(**trial, time=now_s())

    async def watch_codes(self):
        dut = self.dut
        while True:
            await First(dut.pu_code.value_change, dut.pd_code.value_change)
            await ReadOnly()
            self.codes.append((now_s(), int(dut.pu_code.value), int(dut.pd_code.value)))

    async def watch_errors(self):
        while True:
            await RisingEdge(self.dut.cal_error)
            self.errors.append(now_s())

    async def lock(self):
        """Reset, then the time from reset release to locked"""
        dut = self.dut
        dut.rst_n.value = 0
        await ClockCycles(dut.wclk, 4)
        await FallingEdge(dut.wclk)
        dut.rst_n.value = 1
        released = now_s()
        await ReadOnly()
        self.codes.append((now_s(), int(dut.pu_code.value), int(dut.pd_code.value)))
        limit = Timer(int(ramp.LOCK_LIMIT_SECONDS * 1e12), unit="ps")
        await First(RisingEdge(dut.locked), RisingEdge(dut.cal_error), limit)
        if not int(dut.locked.value):
            return None
        return now_s() - released


@cocotb.test()
async def lock_and_ramp(dut):
    setup = ramp.LoopSetup.load(os.environ["MODEL_LOOP_SETUP"])
    loop = Loop(dut, setup)
    dut.rst_n.value = 0
    dut.rate3g.value = 0
    dut.tx_data.value = 0
    dut.reg_write.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.cmp_out.value = 0
    word_clock.start(dut, WORD_PS)
    cocotb.start_soon(loop.comparator())
    cocotb.start_soon(loop.watch_codes())
    cocotb.start_soon(loop.watch_errors())

    # Lock at the corner's own temperature and supply
    lock_time = await loop.lock()
    corner_codes = [int(dut.pu_code.value), int(dut.pd_code.value)]
    cocotb.log.info("lock at the corner: %s s, codes %s", lock_time, corner_codes)
    results = {"lock_time": lock_time if lock_time is not None else float("nan"), "corner_codes": corner_codes,
               "ramp_locked": False, "ramp_start": float("nan"), "ramp_stop": float("nan"), "codes": [],
               "errors": loop.errors}
    if os.environ.get("MODEL_LOOP_RAMP") != "1":
        with open(os.environ["MODEL_LOOP_RESULTS"], "w") as output:
            json.dump(results, output)
        return

    # Lock at the ramp's start, then ramp
    loop.conditions = ramp.Conditions(ramp.RAMP_TEMPERATURES[0], ramp.RAMP_SUPPLIES[0])
    loop.codes.clear()
    loop.errors.clear()
    ramp_lock = await loop.lock()
    await Timer(int(ramp.SETTLE_AFTER_LOCK * 1e12), unit="ps")
    start = now_s()
    loop.conditions = ramp.Conditions(ramp.RAMP_TEMPERATURES[0], ramp.RAMP_SUPPLIES[0], start=start)
    cocotb.log.info("ramp from %.3f us after locking in %s", start * 1e6, ramp_lock)
    await Timer(int(ramp.RAMP_SECONDS * 1e12), unit="ps")
    stop = now_s()

    results.update({"ramp_locked": ramp_lock is not None, "ramp_start": start, "ramp_stop": stop,
                    "codes": loop.codes, "errors": loop.errors})
    with open(os.environ["MODEL_LOOP_RESULTS"], "w") as output:
        json.dump(results, output)
