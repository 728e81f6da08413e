"""Plant loop around the control logic under cocotb"""

import json
import os

from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, Timer

from ctrl_port import (CODES, CONTROL, GAIN, LOOP, N_REQUEST, PRESET, PRESET_GAIN,  # noqa: F401
                       STATUS, TABLE_CODES, TABLE_GAIN, TABLE_INDEX, TABLE_STATUS)
from plant import Codes, Plant

PERIOD_PS = 4000
START_PS = 10000

STATE_SEARCH = 4
STATE_PRELOCK = 5
STATE_TRACK = 7
STATE_HOLD = 8

COMPARED = ("dco_range", "dco_band", "dco_fine", "div_p", "div_s", "div_sync", "lock")
BETWEEN_EDGES = ("dco_range", "dco_band", "dco_fine", "div_sync", "lock")
BUS = ("psel", "penable", "pwrite", "paddr", "pwdata")
IDLE_BUS = dict.fromkeys(BUS, 0)


class Case:
    """Checks and figures of one case, written to the results file when it ends."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.passed = []
        self.failed = []
        self.figures = {}

    def check(self, condition, message):
        if condition:
            self.passed.append(message)
            self.log.info("ok: %s", message)
        else:
            self.failed.append(message)
            self.log.error("check failed: %s", message)
        return bool(condition)

    def figure(self, name, value):
        self.figures[name] = value
        self.log.info("%s.%s = %s", self.name, name, value)

    def save(self, loop=None):
        if loop is not None and loop.port is not None:
            self.figure("port_cycles", loop.port_cycles)
            self.figure("port_mismatches", loop.port_mismatches)
        record = {"case": self.name, "passed": self.passed, "failed": self.failed, "figures": self.figures,
                  "port": loop is not None and loop.port is not None}
        with open(os.environ["LOGIC_RESULTS"], "a") as results:
            results.write(json.dumps(record) + "\n")


class Loop:
    """The RTL clocked one reference period a slot, with the plant on its ports and the port beside it."""

    def __init__(self, dut, parameters, seed=1, port=None):
        self.dut = dut
        self.plant = Plant(parameters, seed)
        self.port = port
        self.cycle = 0
        self.present = True
        self.in_reset = True
        self.reset_level = 0
        self.bus = []
        self.bus_now = dict(IDLE_BUS)
        self.captured = (0, 0)
        self.falls = []
        self.outputs = {}
        self.step = None
        self.port_cycles = 0
        self.port_mismatches = 0
        self.first_mismatch = None
        self.watchers = []
        self.origin_ps = 0

    async def start(self):
        """Drive every input, hold reset for four periods and release it."""
        dut = self.dut
        self.origin_ps = int(get_sim_time("ps"))
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.rst_n.value = 0
        dut.tdc_q.value = 0
        dut.tdc_sign.value = 0
        self._drive_bus(IDLE_BUS)
        await Timer(START_PS, "ps")
        await self.reset()

    async def reset(self, cycles=4):
        """Assert rst_n a quarter period after an edge for a number of periods, with the port reset beside it."""
        self.reset_level = 0
        await self.run(cycles)
        self.reset_level = 1
        await self.run(2)

    async def restart(self, parameters, seed=1):
        """Reset the logic and the port, and start a fresh plant."""
        self.plant = Plant(parameters, seed)
        await self.reset()

    def _drive_bus(self, bus):
        for name, value in bus.items():
            getattr(self.dut, name).value = value

    def _read(self):
        dut = self.dut
        names = COMPARED + ("prdata", "pslverr")
        outputs = {name: int(getattr(dut, name).value) for name in names}
        outputs["error"] = dut.error.value.to_signed()
        outputs["saturated"] = int(dut.saturated.value)
        outputs["state"] = int(dut.state_code.value)
        outputs["sample"] = int(dut.sample.value)
        return outputs

    def _compare(self, expected, names):
        self.port_cycles += 1
        differ = [name for name in names if int(expected[name]) != self.outputs[name]]
        if differ:
            self.port_mismatches += 1
            if self.first_mismatch is None:
                self.first_mismatch = self.cycle
                self.dut._log.error("port differs at cycle %d in %s: port %s, RTL %s", self.cycle, differ,
                                    [int(expected[name]) for name in differ],
                                    [self.outputs[name] for name in differ])

    async def run(self, cycles):
        for _ in range(cycles):
            await self.slot()

    async def slot(self):
        """One reference period from its rising edge."""
        dut = self.dut
        edge = self.present and not self.in_reset
        start_ps = self.origin_ps + START_PS + self.cycle * PERIOD_PS
        if self.present:
            dut.clk_ref.value = 1
        await ReadOnly()
        self.outputs = self._read()

        # Clock the port on the same edge with the same word and bus. Between edges P and S are left out,
        # because the port moves them at the falling edge that it runs with the next rising edge.
        if self.port is not None and not self.in_reset:
            if edge:
                bus = tuple(self.bus_now[name] for name in BUS)
                self._compare(self.port.ref_edge(self.captured[0], self.captured[1], bus), COMPARED)
            else:
                self._compare(self.port.outputs(), BETWEEN_EDGES)

        # Run the plant for this period
        outputs = self.outputs
        codes = Codes(outputs["dco_range"], outputs["dco_band"], outputs["dco_fine"],
                      outputs["div_p"], outputs["div_s"], outputs["div_sync"])
        self.step = self.plant.step(codes, self.present)
        plant_start = self.plant.time - self.plant.period
        rises = [start_ps + max(1, min(PERIOD_PS - 1, round((edge_time - plant_start) * 1e12)))
                 for edge_time in self.step.div_edges]
        for watcher in self.watchers:
            watcher(self)

        # Drive the word, the bus, the falling edge and the divider clock in time order
        events = [(start_ps + PERIOD_PS // 4, 0, "drive")]
        if self.present:
            events.append((start_ps + PERIOD_PS // 2, 1, "fall"))
        events += [(time, 2, "rise") for time in rises]
        events += [(time, 3, "low") for time in self.falls if time < start_ps + PERIOD_PS]
        self.falls = [time for time in self.falls if time >= start_ps + PERIOD_PS]
        now = start_ps
        for time, _, action in sorted(events):
            if time > now:
                await Timer(time - now, "ps")
                now = time
            else:
                await Timer(1, "ps")
                now += 1
            if action == "drive":
                dut.tdc_q.value = self.step.tdc_q
                dut.tdc_sign.value = self.step.tdc_sign
                self.bus_now = self.bus.pop(0) if self.bus else dict(IDLE_BUS)
                self._drive_bus(self.bus_now)
                dut.rst_n.value = self.reset_level
                if self.reset_level == 0 and self.port is not None:
                    self.port.reset()
                self.in_reset = self.reset_level == 0
            elif action == "fall":
                dut.clk_ref.value = 0
                if not self.in_reset:
                    self.captured = (self.step.tdc_q, self.step.tdc_sign)
            elif action == "rise":
                dut.clk_div.value = 1
                self.falls.append(time + PERIOD_PS // 2)
                if self.port is not None and not self.in_reset:
                    self.port.div_edge()
            else:
                dut.clk_div.value = 0
        await Timer(start_ps + PERIOD_PS - now, "ps")
        self.cycle += 1

    # Register port

    async def write(self, address, data):
        """APB write; returns pslverr of its access phase."""
        common = {"psel": 1, "pwrite": 1, "paddr": address, "pwdata": data}
        self.bus += [dict(common, penable=0), dict(common, penable=1)]
        while self.bus:
            await self.slot()
        await self.slot()
        return self.outputs["pslverr"]

    async def read(self, address):
        """APB read; returns prdata of its access phase."""
        common = {"psel": 1, "pwrite": 0, "paddr": address, "pwdata": 0}
        self.bus += [dict(common, penable=0), dict(common, penable=1)]
        while self.bus:
            await self.slot()
        await self.slot()
        return self.outputs["prdata"]

    async def status(self):
        value = await self.read(STATUS)
        return {
            "state": value & 0xF,
            "lock": (value >> 8) & 1,
            "loss": (value >> 9) & 1,
            "cal_fail": (value >> 10) & 1,
            "refused": (value >> 11) & 1,
            "ref_lost": (value >> 12) & 1,
            "fail_n": (value >> 16) & 0x1F,
            "n_active": (value >> 24) & 0x1F,
        }

    async def table(self):
        """Every entry of the calibration table, N = 12 to 23."""
        entries = {}
        for index in range(12):
            await self.write(TABLE_INDEX, index)
            codes = await self.read(TABLE_CODES)
            gains = await self.read(TABLE_GAIN)
            entries[12 + index] = {
                "band": codes & 0x3F,
                "fine": (codes >> 8) & 0xFF,
                "failed": (codes >> 30) & 1,
                "valid": (codes >> 31) & 1,
                "k": (gains & 0x7FF) / 256.0,
                "bandstep": (gains >> 16) & 0xFF,
            }
        return entries

    async def start_up(self, n):
        await self.write(N_REQUEST, n)
        await self.write(CONTROL, 1)

    async def start_preset(self, n, dco_range, band, fine, k=256, bandstep=0):
        await self.write(N_REQUEST, n)
        await self.write(PRESET, (fine << 16) | (band << 8) | dco_range)
        await self.write(PRESET_GAIN, (bandstep << 16) | k)
        await self.write(CONTROL, 2)

    async def wait_lock(self, limit):
        """Periods until the lock output rises, or -1 after limit periods."""
        for count in range(1, limit + 1):
            await self.slot()
            if self.outputs["lock"]:
                return count
        return -1
