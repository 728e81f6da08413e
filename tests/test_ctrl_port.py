"""Python port of the control logic against the RTL"""

import pathlib
import random
import subprocess
import types

import pytest

import ctrl_port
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
        self.pending = (0, 0)

    def frequency(self, range_, band, fine):
        return (self.f_top * 1.15 ** range_ / (1.0 + 0.04 * (63 - band)) * (1.0 + 0.00035 * fine)
                * self.drift)

    def word(self, out):
        """TDC word at the next falling edge. It shows the divider edge that the
        codes of the edge before last placed, so each word waits a cycle."""
        if out["div_sync"]:
            self.phase = None
            self.pending = (0, 0)
            return 0, 0
        word = self.pending
        divide_by = 4 * out["div_p"] + out["div_s"]
        period = divide_by * 1.0e12 / self.frequency(out["dco_range"], out["dco_band"], out["dco_fine"])
        if self.phase is None:
            spread = self.spread_steps * self.random.uniform(-1.0, 1.0)
            self.phase = (20.5 + self.offset_steps + spread) * self.step_ps
        self.phase = min(max(self.phase + period - REFERENCE_PS, -REFERENCE_PS), REFERENCE_PS)
        ones = min(40, int(abs(self.phase) / self.step_ps))
        self.pending = ((1 << ones) - 1, int(self.phase >= 0))
        return word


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
        self.plant.pending = (0, 0)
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
    sequencer = run.port.sequencer
    print(f"k {sequencer.table_k}, band steps {sequencer.table_step}", flush=True)
    assert all(240 <= k <= 310 for k in sequencer.table_k)
    assert all(step > 0 for step in sequencer.table_step)
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_bus_as_dict_equals_bus_as_tuple():
    ports = [CtrlPort(), CtrlPort()]
    write = (1, 1, 1, N_REQUEST, 17)
    first = ports[0].ref_edge(0, 0, write)
    second = ports[1].ref_edge(0, 0, dict(psel=1, penable=1, pwrite=1, paddr=N_REQUEST, pwdata=17))
    assert first == second
    assert ports[0].regs.n_request == ports[1].regs.n_request == 17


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


def test_hops_run_equal(harness, tmp_path):
    run = Run(seed=5)
    start_up(run, 12)
    run.cycles(50)
    for n in (23, 12, 18, 18, 13):
        run.write(N_REQUEST, n)
        taken = run.until_lock(1000)
        print(f"hop to N = {n}: lock after {taken} cycles", flush=True)
        assert taken > 0
        run.cycles(50)
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_band_moves_run_equal(harness, tmp_path):
    run = Run(seed=7)
    start_up(run, 20)
    run.cycles(100)
    moves = {"locked": 0, "unlocked": 0}

    def step(count):
        for _ in range(count):
            band = run.port.sequencer.band_q
            out = run.cycle()
            if run.port.sequencer.state == 7 and out["dco_band"] != band:
                moves["locked" if run.port.lock_detect.locked else "unlocked"] += 1

    # Ramp the DCO 10% up over 4,000 cycles, then hold it
    for count in range(400):
        run.plant.drift = 1.0 + 0.10 * (count + 1) / 400
        step(10)
    taken = run.until_lock(3000)
    print(f"ramp: {moves}, lock {taken} cycles after it", flush=True)
    assert taken > 0
    assert moves["unlocked"] >= 2

    # Slow it 8% over 16,000 cycles in lock
    for count in range(200):
        run.plant.drift = 1.10 * (1.0 - 0.08 * (count + 1) / 200)
        step(80)
    print(f"with the slow drift: {moves}", flush=True)
    assert moves["locked"] >= 1
    assert run.cycle()["lock"]
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_research_and_retry_run_equal(harness, tmp_path):
    run = Run(seed=11)
    start_up(run, 20)
    run.cycles(100)

    # Step the DCO 12% up, then wobble it through the first pre-lock
    run.plant.drift = 1.12
    states = []
    for count in range(3000):
        run.cycle()
        state = run.port.sequencer.state
        if not states or states[-1] != state:
            states.append(state)
        if states.count(5) == 1 and state == 5:
            run.plant.drift = 1.12 * (1.02 if (count // 20) % 2 == 0 else 0.98)
        else:
            run.plant.drift = 1.12
    taken = run.until_lock(3000)
    print(f"states {states}, lock after {taken} more cycles", flush=True)
    assert states.count(4) == 2
    assert run.read(TABLE_STATUS) == 0x0000_0FFF
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_failed_retry_runs_equal(harness, tmp_path):
    run = Run(seed=23)
    start_up(run, 20)
    run.cycles(100)

    # Step the DCO 12% up and wobble it through every pre-lock
    states = []
    last_locked = None
    for count in range(4000):
        state = run.port.sequencer.state
        run.plant.drift = 1.12 * ((1.02 if (count // 20) % 2 == 0 else 0.98) if state == 5 else 1.0)
        out = run.cycle()
        if out["lock"]:
            last_locked = (out["dco_band"], out["dco_fine"])
        if not states or states[-1] != run.port.sequencer.state:
            states.append(run.port.sequencer.state)
    status = run.read(STATUS)
    held = (out["dco_band"], out["dco_fine"])
    print(f"states {states}, status {status:08x}, held at {held}, last locked at {last_locked}", flush=True)
    assert states.count(4) == 2 and states[-1] == 8
    assert held == last_locked
    assert (status >> 16) & 0x1F == 20 and status & (1 << 10)
    assert run.read(TABLE_STATUS) == 0x0100_0EFF
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_late_release_runs_equal(harness, tmp_path):
    run = Run(seed=13, step_ps=4.5, spread_steps=1.0, offset_steps=23.0)
    start_up(run, 15)
    run.cycles(100)
    assert replay(harness, run, tmp_path) == len(run.outputs)


# Writes outside the documented ranges, each refused
BAD_WRITES = [
    (LOOP, 0x003F_4040),
    (LOOP, 0x0000_4040),
    (LOOP, 0x000F_4040),
    (LOOP, 0x0015_4040),
    (LOOP, 0x0014_4000),
    (LOOP, 0x0014_101F),
    (LOOP, 0x0014_4081),
    (LOOP, 0x0014_40FF),
    (LOOP, 0x0014_0040),
    (LOOP, 0x0014_0F40),
    (LOOP, 0x0014_4140),
    (LOOP, 0x0054_4040),
    (TABLE_INDEX, 12),
    (TABLE_INDEX, 15),
    (TABLE_INDEX, 0x13),
]


def test_registers_run_equal(harness, tmp_path):
    run = Run(seed=17)
    run.reset()
    run.cycles(3)

    # Preset tracking
    run.write(N_REQUEST, 12)
    run.write(PRESET, (160 << 16) | (22 << 8) | 1)
    run.write(PRESET_GAIN, (60 << 16) | 250)
    run.write(CONTROL, 2)
    assert run.until_lock(600) > 0

    # Refused and accepted writes, sticky bits
    for value in (11, 24, 0, 31, 0x110):
        assert run.write(N_REQUEST, value) == 1
    for address, value in BAD_WRITES:
        assert run.write(address, value) == 1
    assert run.write(0x40, 5) == 1
    assert run.write(LOOP, 0x0014_4040) == 0
    run.write(STATUS, 0xE00)
    for address in range(0, 0x34, 4):
        run.read(address)
    for index in (0, 5, 11, 12, 15):
        run.write(TABLE_INDEX, index)
        run.read(TABLE_INDEX)
        run.read(TABLE_CODES)
        run.read(TABLE_GAIN)
    run.read(CODES)
    run.read(GAIN)

    # Gains and target changed under lock
    assert run.write(LOOP, 0x0012_2080) == 0
    run.cycles(100)
    run.write(LOOP, 0x0014_4040)
    run.cycles(100)

    # Manual codes, then idle
    run.write(N_REQUEST, 17)
    run.write(PRESET, (77 << 16) | (40 << 8) | 2)
    run.write(CONTROL, 3)
    run.cycles(10)
    run.write(N_REQUEST, 22)
    run.cycles(10)
    run.write(CONTROL, 0)
    run.cycles(10)
    assert replay(harness, run, tmp_path) == len(run.outputs)


def test_reference_loss_runs_equal(harness, tmp_path):
    run = Run(seed=19)
    run.reset()
    run.cycles(3)
    run.write(N_REQUEST, 12)
    run.write(PRESET, (160 << 16) | (22 << 8) | 1)
    run.write(CONTROL, 2)
    assert run.until_lock(600) > 0
    run.cycles(50)

    # Stop the reference while the divider runs on
    for _ in range(200):
        run.divider_edge()
    assert run.outputs[-1]["lock"] == 0
    run.plant.phase = 3000.0
    taken = run.until_lock(1000)
    print(f"relock {taken} cycles after the reference returned", flush=True)
    assert taken > 0
    assert run.read(STATUS) & (1 << 9)
    assert replay(harness, run, tmp_path) == len(run.outputs)


def scramble(run, rng, cycles):
    """Closed loop with random bubbles, register writes, DCO steps, reference gaps and resets."""
    addresses = [CONTROL, N_REQUEST, PRESET, PRESET_GAIN, LOOP, STATUS, TABLE_INDEX, CODES, 0x30, 0x41]
    for _ in range(cycles):
        chance = rng.random()
        if chance < 0.002:
            address = rng.choice(addresses)
            if address == CONTROL:
                data = rng.choice([0, 1, 2, 2, 3, 5])
            elif address == N_REQUEST:
                data = rng.choice([rng.randint(12, 23), rng.randint(0, 31), 0x100 | 18])
            elif address == LOOP and rng.random() < 0.5:
                kp = rng.randint(32, 128)
                data = (rng.randint(16, 20) << 16) | (rng.randint(16, kp) << 8) | kp
            elif address == LOOP:
                data = (rng.randint(14, 22) << 16) | (rng.randint(0, 255) << 8) | rng.randint(0, 255)
            elif address == TABLE_INDEX:
                data = rng.choice([rng.randint(0, 15), rng.getrandbits(32)])
            else:
                data = rng.getrandbits(32)
            run.write(address, data)
        elif chance < 0.004:
            run.read(rng.choice(addresses + [GAIN, TABLE_CODES, TABLE_GAIN, TABLE_STATUS]))
        elif chance < 0.0045:
            for _ in range(rng.randint(1, 30)):
                run.divider_edge()
            run.plant.phase = rng.uniform(-4000.0, 4000.0) if run.plant.phase is not None else None
        elif chance < 0.005:
            run.plant.drift = rng.uniform(0.9, 1.1)
        elif chance < 0.0051:
            run.reset()
        else:
            word, sign = run.word
            if rng.random() < 0.05:
                run.word = (word ^ (1 << rng.randrange(40)), sign)
            run.cycle()


@pytest.mark.parametrize("seed", [29, 31, 37])
def test_random_inputs_run_equal(harness, tmp_path, seed):
    rng = random.Random(seed)
    run = Run(seed=seed, spread_steps=6.0)
    start_up(run, rng.randint(12, 23))
    scramble(run, rng, 30000)
    states = {run.port.sequencer.state}
    print(f"seed {seed}: {len(run.events)} events, ending in state {states}", flush=True)
    assert replay(harness, run, tmp_path) == len(run.outputs)


def loaded_filter(level, pull_in):
    filter_ = ctrl_port.LoopFilter()
    filter_.reset()
    filter_.rise(0, 0, 0, 0, 1, level, pull_in, 0, 0, 0, 256, 64, 64)
    return filter_


def sample(filter_, error, shift_up=0):
    filter_.rise(error, 0, 1, 0, 0, 0, 0, 0, shift_up, 40 if shift_up else 0, 256, 64, 64)


def test_load_splits_level_into_code_and_fraction():
    filter_ = loaded_filter((150 << 3) | 5, 0)
    assert filter_.fine == 150
    assert filter_.residue == 5 << 7
    assert filter_.integrator == ((150 << 3) | 5) << (ctrl_port.FRAC - 3)
    assert filter_.level == (150 << 2) | 2


def test_pull_in_holds_integrator_for_its_samples():
    loaded = loaded_filter(150 << 3, 1).integrator
    filter_ = loaded_filter(150 << 3, 1)
    print("sampling e = +5 through the pull-in", flush=True)
    for _ in range(ctrl_port.LoopFilter.PULL_IN_CYCLES):
        sample(filter_, 5)
        assert filter_.integrator == loaded
    sample(filter_, 5)
    assert filter_.integrator == loaded + 5 * 64 * 256

    # Without a pull-in the first sample integrates, with the sign of e
    filter_ = loaded_filter(150 << 3, 0)
    sample(filter_, -3)
    assert filter_.integrator == loaded - 3 * 64 * 256


def test_band_move_ends_pull_in():
    filter_ = loaded_filter(200 << 3, 1)
    sample(filter_, 0, shift_up=1)
    moved = filter_.integrator
    assert moved == (200 - 40) << 22
    sample(filter_, 2)
    assert filter_.integrator > moved


def test_table_codes_read_quarter_codes():
    regs = ctrl_port.Regs()
    regs.reset()
    status = types.SimpleNamespace(valid_mask=1, failed_mask=0, entry_level=(150 << 2) | 3, entry_band=41)
    assert regs.read((1, 0, 0, TABLE_CODES, 0), status) == (1 << 31) | (3 << 16) | (150 << 8) | 41
    status.entry_level = (151 << 2) | 1
    assert regs.read((1, 0, 0, TABLE_CODES, 0), status) == (1 << 31) | (1 << 16) | (151 << 8) | 41


def port_write(port, address, data):
    """One write through setup and access phases; returns pslverr of the access phase."""
    port.ref_edge(0, 0, (1, 0, 1, address, data))
    error = port.ref_edge(0, 0, (1, 1, 1, address, data))["pslverr"]
    port.ref_edge(0, 0)
    return error


def port_read(port, address):
    port.ref_edge(0, 0, (1, 0, 0, address, 0))
    return port.ref_edge(0, 0, (1, 1, 0, address, 0))["prdata"]


@pytest.mark.parametrize("address, value", BAD_WRITES)
def test_write_out_of_range_is_refused(address, value):
    port = CtrlPort()
    before = port_read(port, address)
    print(f"writing {value:#010x} to {address:#04x}, which holds {before:#010x}", flush=True)
    assert port_write(port, address, value) == 1
    assert port_read(port, address) == before
    assert port_read(port, STATUS) >> 11 & 1 == 1
    assert port_write(port, STATUS, 1 << 11) == 0
    assert port_read(port, STATUS) >> 11 & 1 == 0


@pytest.mark.parametrize("address, value", [
    (LOOP, 0x0010_1020),
    (LOOP, 0x0014_8080),
    (LOOP, 0x0010_2020),
    (LOOP, 0x0014_1080),
    (TABLE_INDEX, 0),
    (TABLE_INDEX, 11),
])
def test_write_at_the_ends_of_range_is_taken(address, value):
    port = CtrlPort()
    print(f"writing {value:#010x} to {address:#04x}", flush=True)
    assert port_write(port, address, value) == 0
    assert port_read(port, address) == value
    assert port_read(port, STATUS) >> 11 & 1 == 0


def test_ranges_follow_each_field():
    print("checking every kp and ki at target 20, and every target at the default gains", flush=True)
    for kp in range(256):
        for ki in range(256):
            expected = 32 <= kp <= 128 and 16 <= ki <= kp
            assert ctrl_port.Regs.legal(LOOP, (20 << 16) | (ki << 8) | kp) == expected, (kp, ki)
    for target in range(64):
        assert ctrl_port.Regs.legal(LOOP, (target << 16) | 0x4040) == (16 <= target <= 20), target
    for index in range(16):
        assert ctrl_port.Regs.legal(TABLE_INDEX, index) == (index <= 11), index
    for address in (CONTROL, PRESET, PRESET_GAIN, STATUS):
        assert ctrl_port.Regs.legal(address, 0xFFFF_FFFF)


def test_refused_index_keeps_the_selected_entry():
    port = CtrlPort()
    port.sequencer.valid_mask = 1 << 5
    port.sequencer.table_band[5] = 41
    port.sequencer.table_band[0] = 7
    assert port_write(port, TABLE_INDEX, 5) == 0
    for value in (12, 13, 14, 15):
        assert port_write(port, TABLE_INDEX, value) == 1
        codes = port_read(port, TABLE_CODES)
        print(f"after index {value}: TABLE_CODES {codes:#010x}", flush=True)
        assert codes >> 31 == 1 and codes & 0x3F == 41
