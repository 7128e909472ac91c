import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from portlase import model
from portlase.sequencer_bench import TCLK_PERIOD_NS, cases

IDLE_CYCLES = 5
TEST_DELAY_NS = 20
RUN_CYCLES = 250
HOLD_CYCLES = 10


class Tester:
    def __init__(self, dut, parameters, laser):
        self.dut = dut
        self.parameters = parameters
        self.laser = laser
        self.samples = []
        self.level = None
        self.level_start_ns = 0.0

    def sample(self, event):
        signals = [getattr(self.dut, name) for name in ("test", "tmode", "tdata", "in_window", "done", "pass")]
        self.samples.append([get_sim_time("ns"), event] + [str(signal.value) for signal in signals])

    def follow_level(self):
        tmode, tdata = str(self.dut.tmode.value), str(self.dut.tdata.value)
        level = int(tdata) if tmode == "1" and tdata in ("0", "1") else None
        if level is not None and level != self.level:
            self.level_start_ns = get_sim_time("ns")
        self.level = level

    def window(self, time_ns):
        # the window is off outside test mode
        if self.level is None:
            return 0
        elapsed = (time_ns - self.level_start_ns) * 1e-9
        return int(bool(model.in_window(self.parameters, self.laser, self.level, elapsed)))

    async def cycle(self):
        # IN_WINDOW changes half a cycle ahead of the edge that samples it, at the value the model gives for that edge
        await FallingEdge(self.dut.clk)
        self.dut.in_window.value = self.window(get_sim_time("ns") + TCLK_PERIOD_NS / 2)
        await ReadOnly()
        self.sample("fall")
        await RisingEdge(self.dut.clk)
        await ReadOnly()
        self.sample("rise")
        self.follow_level()

    async def set_test(self, value):
        await Timer(TEST_DELAY_NS, unit="ns")
        self.dut.test.value = value
        await ReadOnly()
        self.sample("test")
        self.follow_level()

    async def run_until_done(self, limit):
        held = None
        for _ in range(limit):
            await self.cycle()
            if held is None and str(self.dut.done.value) == "1":
                held = 0
            if held is not None:
                held += 1
                if held > HOLD_CYCLES:
                    return


async def run_case(dut, case):
    tester = Tester(dut, model.load_parameters(case["corner"]), case["laser"])
    await tester.set_test(0)
    for _ in range(IDLE_CYCLES):
        await tester.cycle()

    await tester.set_test(1)
    if case["drop_cycle"] is not None:
        for _ in range(case["drop_cycle"]):
            await tester.cycle()
        await tester.set_test(0)
        for _ in range(IDLE_CYCLES):
            await tester.cycle()
        await tester.set_test(1)
    await tester.run_until_done(RUN_CYCLES)
    return tester.samples


@cocotb.test()
async def sequencer_cases(dut):
    dut.test.value = 0
    dut.in_window.value = 0
    Clock(dut.clk, TCLK_PERIOD_NS, unit="ns").start(start_high=False)

    traces = []
    for case in cases():
        traces.append({"case": case, "samples": await run_case(dut, case)})
    with open(os.environ["SEQUENCER_TRACE"], "w") as output:
        json.dump({"cases": traces}, output)
