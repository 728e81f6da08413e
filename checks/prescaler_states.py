"""Prescaler start states"""

import itertools
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import divider_common as common
import ngspice
import waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
FREQUENCY = 6.9e9
CYCLES = 16
FREE_LIMIT = 4
HOLD_LIMIT = 1
VDD = 0.7

# legal state sequences as (a, b, c)
CYCLE4 = [(1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1)]
CYCLE5 = [(1, 0, 0), (1, 1, 0), (0, 1, 1), (0, 0, 1), (0, 0, 0)]
FORCED = (0, 0, 1)


def deck(state, mc, sync, stop):
    a, b, c = state
    rises, _ = common.clock_edges([(FREQUENCY, stop - 0.3e-9)], 0.2e-9)
    models = pathlib.Path(os.environ["PDK_ROOT"], "asap7/models/ngspice/7nm_TT.pm")
    cell = ROOT / "cells/prescaler45.sp"
    kit = ngspice.kit_cells(["INVx1_ASAP7_75t_R", "INVx3_ASAP7_75t_R"], "")
    level = {0: 0.0, 1: VDD}
    return f"""prescaler from state {a}{b}{c}
* include
.include {models}
.temp 25
.param vdd={VDD} cwire=0.15f
.include {cell}
{kit}
* options
.options method=trap

* sources
vdd vdd 0 {VDD}
vck clock 0 {common.clock_pwl(rises, stop, VDD)}
xck1 0 vdd clock clockn INVx1_ASAP7_75t_R
xck2 0 vdd clockn clk INVx3_ASAP7_75t_R
vmc mc 0 {level[mc]}
vsy sync 0 {level[sync]}

* device under test
xdut clk mc sync q vdd 0 prescaler45
cload q 0 3f

* start state on the flip-flop outputs, with the dynamic nodes precharged as in the clk low phase
.ic v(xdut.a)={level[a]} v(xdut.bn)={level[1 - b]} v(xdut.b)={level[b]} v(xdut.c)={level[c]} v(clockn)={VDD} v(clk)=0
.ic v(xdut.ya)={VDD} v(xdut.yb)={VDD} v(xdut.yc)={VDD}
.ic v(xdut.na3)={level[a]} v(xdut.nb4)={level[1 - b]} v(xdut.nc2)={level[c]}

* control
.tran {common.MAX_STEP} {stop:.6g} uic
.control
run
wrdata states.dat v(clk) v(xdut.a) v(xdut.b) v(xdut.c)
.endc
.end
"""


def sampled_states(time, clk, a, b, c, settle=0.1e-9):
    """Flip-flop states read before the first clk edge and at each falling edge, when the outputs are settled.

    The initial levels can pull clk through vdd / 2 for a few ps at t = 0, so crossings before settle are no edges.
    """
    falls = waves.crossings(time, clk, VDD / 2, "fall")
    rises = waves.crossings(time, clk, VDD / 2, "rise")
    falls = falls[falls > settle]
    rises = rises[rises > settle]
    if rises.size == 0:
        raise common.BenchError("clk never rose")
    index = np.searchsorted(time, np.concatenate([[rises[0] - 0.05e-9], falls]))
    index = index[index < time.size]
    return [tuple(int(v[i] > VDD / 2) for v in (a, b, c)) for i in index]


def cycles_to_legal(states, legal):
    """Clock cycles until the states follow the legal cycle to the end; None if they never do."""
    for start in range(len(states) - len(legal)):
        tail = states[start:]
        if tail[0] not in legal:
            continue
        offset = legal.index(tail[0])
        if all(state == legal[(offset + k) % len(legal)] for k, state in enumerate(tail)):
            return start
    return None


def cycles_to_hold(states):
    """Clock cycles until the states stay in the forced state; None if they never do."""
    for start in range(len(states) - 2):
        if all(state == FORCED for state in states[start:]):
            return start
    return None


def main():
    workdir = pathlib.Path(os.environ.get("DIVIDER_WORK", ROOT / "build/divider/prescaler_states"))
    stop = 0.2e-9 + CYCLES / FREQUENCY
    failures = 0
    rows = []
    for state, (mc, sync) in itertools.product(itertools.product((0, 1), repeat=3), ((0, 0), (1, 0), (0, 1), (1, 1))):
        name = f"s{''.join(map(str, state))}_mc{mc}_sync{sync}"
        common.run_deck(deck(state, mc, sync, stop), workdir / name, name)
        time, columns = ngspice.read_wrdata(workdir / name / "states.dat", ["clk", "a", "b", "c"])
        common.check_finished(time, stop)
        states = sampled_states(time, columns["clk"], columns["a"], columns["b"], columns["c"])
        if sync:
            cycles = cycles_to_hold(states)
        else:
            cycles = cycles_to_legal(states, CYCLE5 if mc else CYCLE4)
        ok = cycles is not None and cycles <= (HOLD_LIMIT if sync else FREE_LIMIT)
        failures += not ok
        trace = " ".join("".join(map(str, s)) for s in states[:8])
        rows.append((state, mc, sync, cycles, trace))
        print(f"start {''.join(map(str, state))} mc {mc} sync {sync}: "
              f"{'settled after ' + str(cycles) + ' cycles' if cycles is not None else 'never settled'}: {trace}",
              flush=True)
    print(f"prescaler_state_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
