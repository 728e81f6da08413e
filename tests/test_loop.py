import inspect
import pathlib
import re
import subprocess

import numpy as np
import pytest

import logic_power
import loop
import loop_measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
FULL = {"dco": "tr", "div": "tr", "tdc": "tr"}
SETTINGS = {"vdd": 0.7, "name": "tt", "header": "header.sp"}


def test_pick_band_takes_code_nearest_middle():
    low = np.array([2.8e9, 2.9e9, 3.0e9])
    high = np.array([3.1e9, 3.2e9, 3.3e9])
    band, code = loop.pick_band(low, high, 3.05e9)
    assert band == 1
    assert code == 128


def test_pick_band_keeps_rail_margin():
    low = np.array([2.99e9, 2.5e9])
    high = np.array([3.5e9, 3.01e9])
    with pytest.raises(loop_measure.LoopError):
        loop.pick_band(low, high, 3.0e9)


def test_pick_band_rejects_inverted_table():
    with pytest.raises(loop_measure.LoopError):
        loop.pick_band([3.1e9], [3.0e9], 3.05e9)
    with pytest.raises(loop_measure.LoopError):
        loop.pick_band([], [], 3.0e9)


def test_normalisation_gives_nominal_loop_gain():
    # 2 MHz a code at 5.75 GHz with a 5 ps step is G = 0.278, so k is close to 1
    k_code, gain = loop.normalisation(2.0e6, 5.75e9, 5.0)
    assert gain == pytest.approx(2.0e6 / (5.75e9 * 250e6 * 5e-12))
    assert k_code == round(256 * 0.28 / gain)
    k_low, _ = loop.normalisation(1.0e6, 5.75e9, 5.0)
    assert k_low == pytest.approx(2 * k_code, abs=1)


def test_normalisation_rejects_wrong_sign():
    with pytest.raises(loop_measure.LoopError):
        loop.normalisation(-1.0e6, 3.0e9, 6.0)


def test_centred_latency():
    # half of a 3 GHz period plus 20 steps of 6 ps, less the reference path
    assert loop.centred_latency_ps(6.0, 3.0e9) == pytest.approx(120 + 166.667 - 30, abs=0.01)


def test_fit_text_replaces_local_band():
    text = loop.fit_text({0: (1.0e9, 2.0e9), 1: (3.0e9, 4.0e9)}, {1: (1.0e6, 100, 3.2e9)})
    assert "0: begin low = 1.000000e+09; high = 2.000000e+09" in text
    assert "1: begin low = 3.100000e+09; high = 3.355000e+09" in text


def test_first_tracking_sample_after_corrections():
    result = {"sync_release": 10.0, "reads": np.arange(0.0, 30.0, 1.0)}
    assert loop.first_tracking_sample(result) == 11 + loop.FIRST_SAMPLE + 2
    with pytest.raises(loop_measure.LoopError):
        loop.first_tracking_sample({"sync_release": None, "reads": np.arange(5.0)})
    with pytest.raises(loop_measure.LoopError):
        loop.first_tracking_sample({"sync_release": 3.5, "reads": np.arange(5.0)})


def test_candidate_bands_around_the_predicted_one():
    bands = [0, 8, 16, 24]
    frequencies = [2.0e9, 2.4e9, 2.8e9, 3.2e9]
    assert loop.candidate_bands(bands, frequencies, 2.6e9) == [11, 12, 13]
    assert loop.candidate_bands(bands, frequencies, 2.0e9) == [0, 1]


def test_candidate_bands_rejects_bad_tables():
    with pytest.raises(loop_measure.LoopError):
        loop.candidate_bands([0, 8], [2.4e9, 2.0e9], 2.2e9)
    assert loop.candidate_bands([0, 8], [2.0e9, 2.4e9], 3.0e9) == [7, 8, 9]
    assert loop.candidate_bands([0, 8], [3.1e9, 3.4e9], 3.0e9) == [0, 1]
    with pytest.raises(loop_measure.LoopError):
        loop.candidate_bands([0, 8], [2.0e9, np.nan], 2.2e9)


def made_up_preparation(modulus=12):
    return {"parameters": {"N": modulus, "RANGE": 3, "BAND": 20, "FINE": 109, "K": 483},
            "step_ps": 7.16, "exact": 108.9, "slope": 0.8e6}


def test_model_parameters_put_the_lock_code_at_n_fref():
    parameters = loop.model_parameters(made_up_preparation(), {"vdd": 0.7, "temp": 25.0})
    low, high = parameters.fine0_hz[3, 20], parameters.fine255_hz[3, 20]
    assert low + (high - low) * 108.9 / 255 == pytest.approx(3.0e9)
    assert parameters.fine255_hz[3, 21] > parameters.fine255_hz[3, 20]


def test_model_response_starts_at_the_step_and_settles():
    for start in (7, -8):
        errors = loop.model_response(made_up_preparation(), {"vdd": 0.7, "temp": 25.0}, start, 60)
        print(f"model step from {start}: " + " ".join(str(int(value)) for value in errors[:12]))
        assert errors[0] == start
        assert abs(errors[-1]) <= 2
        assert np.all(np.sign(errors[:8]) == np.sign(start))


def test_pinned_model_starts_at_the_given_phase_and_settles_toward_lock():
    prepared = made_up_preparation(23)
    prepared["slope"] = 2.2e6
    prepared["exact"] = 150.4
    prepared["parameters"].update({"RANGE": 1, "BAND": 59, "FINE": 150, "K": 339})
    step = prepared["step_ps"] * 1e-12
    # made-up taps: seven ones at zero lag, so lock (20 ones) sits 13 steps out
    taps = (np.arange(40) - 6.5) * step
    lock = 0.5 * (taps[19] + taps[20])
    start_phase = lock + 10 * step
    model = loop.pinned_model_run(prepared, {"vdd": 0.7, "temp": 25.0}, taps, [-5, -5, 10], 3, start_phase, 30)
    phases = model["phases"]
    print("pinned model phases (ps): " + " ".join(f"{value * 1e12:.1f}" for value in phases[:12]))
    print("pinned model errors: " + " ".join(str(int(value)) for value in model["errors"][:12]))
    assert phases.size == 31
    assert phases[0] == pytest.approx(start_phase, abs=0.01e-12)
    assert model["errors"][0] == 10
    assert abs(phases[-1] - lock) < 3 * step
    assert abs(phases[5] - lock) < abs(phases[0] - lock)


def test_pinned_model_rejects_a_start_it_cannot_place():
    prepared = made_up_preparation(23)
    taps = (np.arange(40) - 6.5) * 7e-12
    with pytest.raises(loop_measure.LoopError):
        loop.pinned_model_run(prepared, {"vdd": 0.7, "temp": 25.0}, taps, [-5, -5], 3, 100e-12, 10)
    with pytest.raises(loop_measure.LoopError):
        loop.pinned_model_run(prepared, {"vdd": 0.7, "temp": 25.0}, taps, [-5, -5, 3], 3, -10e-12, 10)


def test_tdc_in_loop_moves_the_swept_taps_onto_the_run():
    taps = (np.arange(40) - 0.5) * 7e-12 + 2e-12
    sweep = {"taps": taps}
    phases = np.linspace(120e-12, 200e-12, 12)
    words = list(np.searchsorted(taps + 14e-12, phases, side="left") - 20)
    moved, shift, miss = loop.tdc_in_loop(sweep, phases, words + [None], {"TRUST_LOW": -15})
    print(f"TDC moved by {shift * 1e12:.2f} ps, {miss:.2f} codes missed")
    assert miss == 0
    assert abs(shift - 14e-12) < 3.5e-12
    assert moved == pytest.approx(taps + shift)
    with pytest.raises(loop_measure.LoopError):
        loop.tdc_in_loop(sweep, phases[:3], words[:3], {"TRUST_LOW": -15})


def test_full_deck_takes_the_decoupling_from_the_top_cell_alone():
    print("decoupling in the top cell")
    top = (ROOT / "cells/top/sustileclock.sp").read_text()
    capacitors = re.findall(r"^cdecouple\s+vdd\s+vss\s+(\S+)\s*$", top, re.MULTILINE | re.IGNORECASE)
    assert capacitors == [loop.DECOUPLING]
    full = loop.deck(SETTINGS, "cells.sp", FULL, 1e-9)
    assert not re.search(r"^c\S*\s+vdd\s+0\s", full, re.MULTILINE | re.IGNORECASE)
    assert "sustileclock.sp" in full


def test_decks_without_the_top_cell_carry_its_decoupling():
    print("decoupling stands in where the blocks are placed alone")
    for blocks in ({"dco": "tr", "div": "bh", "tdc": "bh"}, {"dco": "bh", "div": "bh", "tdc": "tr"}):
        text = loop.deck(SETTINGS, "cells.sp", blocks, 1e-9)
        assert "sustileclock.sp" not in text
        assert text.count(f"cdecouple vdd 0 {loop.DECOUPLING}") == 1


def test_logic_supply_of_the_full_deck_feeds_only_drivers_and_reference_buffers():
    print("vlogic in the full deck")
    full = loop.deck(SETTINGS, "cells.sp", FULL, 1e-9)
    users = [line.split()[0] for line in full.splitlines() if re.search(r"\bvlogic\b", line)]
    drivers = [f"xdrive{port}" for port in (loop.CODE_PORTS + " " + loop.DIVIDER_PORTS).split()]
    assert sorted(users) == sorted(["vlogic", "xrefbuf1", "xrefbuf2"] + drivers)
    assert len(drivers) == 22
    assert "i(vlogic)" in loop.CYCLE_PROBES and "i(vsupply)" in loop.CYCLE_PROBES


def test_loop_bench_stops_before_any_run_without_a_record(tmp_path, monkeypatch):
    print("loop bench without a record")

    def no_run(*args, **kwargs):
        raise AssertionError("a run started")

    monkeypatch.setattr(loop, "prepare", no_run)
    monkeypatch.setattr(logic_power, "RECORD", tmp_path / "absent.json")
    with pytest.raises(logic_power.RecordError):
        loop.loop_bench({"dir": tmp_path})
    (tmp_path / "absent.json").write_text('{"logic_power_mw": 2.02, "run": "a test"}')
    with pytest.raises(logic_power.RecordError, match="written_by"):
        loop.loop_bench({"dir": tmp_path})


def square_wave(time, rises, high=2e-9, edge=20e-12, level=0.7):
    """A clock of the given rising edges, high for high seconds, with linear edges."""
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.maximum(wave, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + high - time) / edge + 0.5, 0, 1))
    return wave * level


def made_up_cycles(stop_after_edges):
    """Reference edges 4 ns apart from a release at 10 ns, one edge moved, divider edges 150 ps after each,
    and a run that stops 10 ps after the given reference edge."""
    period = 4e-9
    reference = 10e-9 + period * np.arange(16)
    reference[3:] -= 60e-12
    divider = reference + 150e-12
    stop = reference[stop_after_edges] + 10e-12
    time = np.arange(0.0, stop, 2e-12)
    columns = {"v(ref)": square_wave(time, reference), "v(clkdiv)": square_wave(time, divider[divider < stop])}
    reads = reference[:-1] + 2e-9 + loop.READ_DELAY_S
    reads = reads[reads <= stop]
    result = {"sync_release": 10.5e-9, "reads": reads, "errors": np.arange(reads.size) - 20}
    return reference, time, columns, result


def test_cycle_edges_keep_the_closing_edge_without_its_phase():
    print("run that stops at the reference edge after the last cycle")
    reference, time, columns, result = made_up_cycles(14)
    edges, phases, words = loop.cycle_edges(dict(result, sync_release=reference[0] + 0.5e-9), time, columns, 0.35)
    assert edges.size == 15 and phases.size == 14
    assert edges[-1] == pytest.approx(reference[14], abs=1e-12)
    assert phases == pytest.approx(np.full(14, 150e-12), abs=1e-12)
    assert words == [int(value) for value in result["errors"][:14]]


def test_cycle_edges_drop_an_edge_whose_divider_edge_is_to_come():
    print("run that stops between a reference edge and its divider edge")
    reference, time, columns, result = made_up_cycles(14)
    keep = time < reference[13] + 100e-12
    cut = {name: values[keep] for name, values in columns.items()}
    reads = result["reads"][result["reads"] < time[keep][-1]]
    cut_result = dict(result, sync_release=reference[0] + 0.5e-9, reads=reads, errors=result["errors"][:reads.size])
    edges, phases, _ = loop.cycle_edges(cut_result, time[keep], cut, 0.35)
    assert edges.size == 14 and phases.size == 13


def test_check_cycles_needs_every_phase_and_the_closing_edge():
    start = 3
    phases = np.zeros(start + loop.CYCLE_COUNT + 1)
    reference = np.zeros(start + loop.CYCLE_COUNT + 2)
    loop.check_cycles(reference, phases, start)
    with pytest.raises(loop_measure.LoopError, match="cycles after"):
        loop.check_cycles(reference, phases[:-1], start)
    with pytest.raises(loop_measure.LoopError, match="edge after the last cycle"):
        loop.check_cycles(reference[:-1], phases, start)


def test_tdc_transfer_sweeps_from_below_lock_to_past_the_start(tmp_path, monkeypatch):
    print("sweep window")
    step = 7e-12
    swept = []

    def made_up_sweep(settings, seed, lags, folder=None):
        swept.extend(lags)
        return [{"lag": lag, "ones": int(np.clip(np.floor(lag / step) + 7, 0, 40)), "sign": 1} for lag in lags]

    monkeypatch.setattr(loop.tdc, "sweep", made_up_sweep)
    # seven ones at zero lag, so the word of 90 ps reads 19 and the lock lag sits 13 steps out
    transfer = loop.tdc_transfer({"dir": tmp_path}, step * 1e12, 19, 10)
    lock = loop.tdc.MIDDLE_LAG + step
    assert swept[0] == pytest.approx(lock - loop.SWEEP_BELOW_TAPS * step)
    assert swept[-1] == pytest.approx(lock + (10 + loop.SWEEP_ABOVE_TAPS) * step)
    assert np.diff(swept) == pytest.approx(np.full(len(swept) - 1, step / 2))
    assert len(swept) == 2 * (loop.SWEEP_BELOW_TAPS + 10 + loop.SWEEP_ABOVE_TAPS) + 1
    assert transfer["lock_lag"] == pytest.approx(13.5 * step, abs=step / 2)


def test_cycle_run_stops_at_the_edge_after_its_last_cycle():
    print("done and the idle behavioural DCO in the ten-cycle run")
    text = (ROOT / "benches/loop_cosim.sv").read_text()
    assert "done = HOLD_CYCLES > 0 && corrected >= CORRECTIONS && since_move > HOLD_CYCLES;" in text
    source = inspect.getsource(loop.cycle_run)
    assert "HOLD_CYCLES=CYCLE_COUNT + 1" in source and "DCO_IDLE=1" in source


def run_cosim_top(folder, **parameters):
    """Events of the loop's co-simulation top run alone in Icarus on behavioural blocks."""
    (folder / "loop_fit.svh").write_text(loop.fit_text({32: (3.0e9 - 128 * 1.2e6, 3.0e9 + 127 * 1.2e6)}))
    sources = [ROOT / "tests/rtl/tb_loop_cosim.sv", ROOT / "benches/loop_cosim.sv", ROOT / "benches/loop_model.sv",
               ROOT / "benches/ctrl_cosim.sv"] + sorted((ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-s", "tb_loop_cosim", "-I", str(folder), "-o", str(folder / "tb.vvp")]
    command += [f"-Ptb_loop_cosim.{name}={value}" for name, value in parameters.items()]
    compiled = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True,
                              cwd=folder)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(folder / "tb.vvp")], capture_output=True, text=True, cwd=folder)
    assert ran.returncode == 0, ran.stderr
    edges = np.array([int(line.split()[1]) for line in ran.stdout.splitlines() if line.startswith("ref ")]) * 1e-12
    done = [int(line.split()[1]) * 1e-12 for line in ran.stdout.splitlines() if line.startswith("done ")]
    rises = int(re.search(r"dco rises (\d+)", ran.stdout).group(1))
    return edges, done, rises


def test_done_rises_at_the_edge_after_the_compared_cycles(tmp_path):
    edges, done, _ = run_cosim_top(tmp_path, HOLD_CYCLES=loop.CYCLE_COUNT + 1)
    start = loop_measure.regular_from(edges[edges < done[0] - 1e-9], 1 / loop.REFERENCE_HZ, loop.PERIOD_TOLERANCE_S)
    print(f"moved edge at {edges[start] * 1e9:.3f} ns, done at {done[0] * 1e9:.3f} ns")
    assert np.diff(edges[start - 1:start + 1])[0] != pytest.approx(1 / loop.REFERENCE_HZ, abs=5e-12)
    assert done[0] - edges[start + loop.CYCLE_COUNT + 1] == pytest.approx(0.0, abs=5e-12)


def test_idle_behavioural_dco_leaves_its_clock_low(tmp_path):
    _, _, running = run_cosim_top(tmp_path, DCO_BH=0, DIV_BH=0, DCO_IDLE=0, STOP_PS=20000)
    _, _, idle = run_cosim_top(tmp_path, DCO_BH=0, DIV_BH=0, DCO_IDLE=1, STOP_PS=20000)
    print(f"behavioural DCO clock rose {running} times running, {idle} times idle")
    assert running > 50 and idle == 0
