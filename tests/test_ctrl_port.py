"""Run the RTL in Icarus and the Python port on the same inputs, edge for edge."""

import pathlib
import random
import subprocess

import pytest

from ctrl_port import (CODES, CONTROL, GAIN, IDLE_BUS, LOOP, N_REQUEST, PRESET, PRESET_GAIN, STATUS,
                       TABLE_CODES, TABLE_GAIN, TABLE_INDEX, TABLE_STATUS, CtrlPort)

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
HARNESS = ROOT / "tests" / "rtl" / "tb_port.sv"
REFERENCE_PS = 4000.0


class Plant:
    """DCO, divider and TDC of the testbench's plant, one reference cycle a step."""

    def __init__(self, seed, step_ps=5.0, spread_steps=2.0, offset_steps=0.0, f_top=6.6e9):
        self.random = random.Random(seed)
        self.step_ps = step_ps
        self.spread_steps = spread_steps
        self.offset_steps = offset_steps
        self.f_top = f_top
        self.drift = 1.0
        self.phase = None

    def frequency(self, range_, band, fine):
        return (self.f_top * 1.15 ** range_ / (1.0 + 0.04 * (63 - band)) * (1.0 + 0.00035 * fine)
                * self.drift)

    def word(self, out):
        """TDC word at the next falling edge, from the codes after a rising edge."""
        if out["div_sync"]:
            self.phase = None
            return 0, 0
        divide_by = 4 * out["div_p"] + out["div_s"]
        period = divide_by * 1.0e12 / self.frequency(out["dco_range"], out["dco_band"], out["dco_fine"])
        if self.phase is None:
            spread = self.spread_steps * self.random.uniform(-1.0, 1.0)
            self.phase = (20.5 + self.offset_steps + spread) * self.step_ps
        self.phase = min(max(self.phase + period - REFERENCE_PS, -REFERENCE_PS), REFERENCE_PS)
        ones = min(40, int(abs(self.phase) / self.step_ps))
        return (1 << ones) - 1, int(self.phase >= 0)


class Run:
    """Closed loop of the port around the plant, keeping every input event and output."""

    def __init__(self, seed=1, **options):
        self.port = CtrlPort()
        self.plant = Plant(seed, **options)
        self.events = []
        self.outputs = []
        self.word = (0, 0)
        self.reference = True

    def reset(self):
        self.events.append("x")
        self.outputs.append(self.port.reset())
        self.plant.phase = None
        self.word = (0, 0)

    def cycle(self, bus=IDLE_BUS):
        word, sign = self.word
        psel, penable, pwrite, paddr, pwdata = bus
        out = self.port.ref_edge(word, sign, bus)
        self.events.append(f"r {word:010x} {sign} {psel} {penable} {pwrite} {paddr:02x} {pwdata:08x}")
        self.outputs.append(out)
        self.word = self.plant.word(out)
        if not out["div_sync"]:
            self.divider_edge()
        return out

    def divider_edge(self):
        self.events.append("d")
        self.outputs.append(self.port.div_edge())

    def cycles(self, count):
        for _ in range(count):
            out = self.cycle()
        return out

    def write(self, address, data):
        self.cycle((1, 0, 1, address, data))
        out = self.cycle((1, 1, 1, address, data))
        self.cycle()
        return out["pslverr"]

    def read(self, address):
        self.cycle((1, 0, 0, address, 0))
        out = self.cycle((1, 1, 0, address, 0))
        self.cycle()
        return out["prdata"]

    def until_lock(self, limit):
        for count in range(1, limit + 1):
            if self.cycle()["lock"]:
                return count
        return -1


def line(out):
    return ("{dco_range} {dco_band} {dco_fine} {div_p} {div_s} {div_sync} {lock} {prdata:08x} {pready} "
            "{pslverr} {error} {saturated}".format(**out))


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("port")
    image = folder / "tb_port.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_port", "-o", str(image), str(HARNESS), *map(str, RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def replay(image, run, folder):
    """Replay the run's inputs into the RTL; return the number of equal events."""
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("\n".join(run.events) + "\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+stimulus={stimulus}"], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    lines = [text for text in result.stdout.splitlines() if "$finish called" not in text]
    assert lines[-1] == f"PASS port ({len(run.events)} events)", lines[-3:]
    rtl_lines = lines[:-1]
    assert len(rtl_lines) == len(run.outputs)
    print(f"replayed {len(run.events)} events", flush=True)
    for index, (rtl, out) in enumerate(zip(rtl_lines, run.outputs)):
        port = line(out)
        assert rtl == port, (f"event {index} ({run.events[index][:1]}): RTL {rtl!r}, port {port!r}; "
                             f"context {run.events[max(0, index - 3):index + 1]}")
    return len(rtl_lines)


def start_up(run, n):
    run.reset()
    run.cycles(3)
    run.write(N_REQUEST, n)
    run.write(CONTROL, 1)
    taken = run.until_lock(8000)
    print(f"start-up at N = {n}: lock after {taken} cycles", flush=True)
    assert taken > 0
    return taken


def test_startup_at_12_runs_equal(harness, tmp_path):
    run = Run(seed=3)
    start_up(run, 12)
    run.cycles(200)
    assert run.read(TABLE_STATUS) == 0x0000_0FFF
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_unequal_output_is_caught(harness, tmp_path):
    run = Run(seed=3)
    run.reset()
    run.cycles(3)
    run.write(N_REQUEST, 17)
    run.write(CONTROL, 3)
    run.cycles(5)
    run.outputs[-2] = dict(run.outputs[-2], dco_fine=run.outputs[-2]["dco_fine"] ^ 1)
    with pytest.raises(AssertionError, match="RTL"):
        replay(harness, run, tmp_path)
