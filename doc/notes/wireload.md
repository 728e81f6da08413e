# Doubled wire loads

Nothing analog is drawn on ASAP7, so every local net of the schematics carries a wire capacitor of `{cwire}`,
which the specification's corners set to 0.15 fF. Doubling it to 0.3 fF stands in for layout. `make wireload`
runs the prescaler, divider, DCO and TDC benches at tt, slow and fast, each at -40 and 125 C, once at 0.15 fF
and once at 0.3 fF, and prints the figures of both side by side.

## Running it

| Target | Runs |
|---|---|
| `make wireload` | every block at both loads, then the table of all four |
| `make wireload-prescaler` (also `-divider`, `-dco`, `-tdc`) | one block at both loads, then its table |
| `make wireload-base-dco`, `make wireload-doubled-dco` | one block at one load, no table |

Each set is one `signoff sim` with `-j 2` (`WIRELOAD_JOBS`). The 0.15 fF set is a plain run and the doubled
set adds `--at cwire=3e-16` (`WIRELOAD_CWIRE`):

    signoff sim signoff/sustileclock.toml dco --corner tt,slow,fast -j 2 --out build/wireload/base/dco
    signoff sim signoff/sustileclock.toml dco --corner tt,slow,fast --at cwire=3e-16 -j 2 --out build/wireload/doubled/dco

The bench rows ask for -40 and 125 C, and `--at` adds cwire to those conditions, so each set of a block is
six runs. The run folders are `build/wireload/base/BLOCK/` and `build/wireload/doubled/BLOCK/`. Beside each
the target keeps `BLOCK.log` (signoff's output and its exit code) and `BLOCK.commit` (the commit, followed by
any local change to cells/, benches/ or signoff/). `checks/wireload.py` then reads both sets and writes the
table to `build/wireload/table.md`. It fails when a run gave no figure or crashed, when a run's header does
not hold the wire load of its set, when no deck of a run includes that header, or when the runs of a block
simulated different cells. A figure that misses a row of the specification is a result, so it is listed in
the table and does not fail the script.

`WIRELOAD_CORNERS=slow` limits both sets to one corner. `WIRELOAD_BASE=DIR` takes the 0.15 fF figures from an
earlier run folder of the same commit in place of a new run. DIR may be a set like `build/wireload/base` or
the out folder of a whole `signoff run`. The script then checks that its cells match those of the doubled
runs, and names the commit as unknown where DIR holds no `BLOCK.commit`.

The DCO is expected to change. After a new DCO cell lands, `make wireload-dco` reruns both of its sets, and
the table names the commit that each set came from.

## How the load reaches the benches

`--at cwire=3e-16` needs no change in the project. Each run folder is named after its point
(`slow_cwire_3e-16_temp_125`), its `header.spice` begins with `* slow cwire=3e-16 temp=125` and holds
`.param cwire=3e-16`, and `SIGNOFF_CWIRE=3e-16` was found in the environment of a running bench. Every bench
deck includes that header, every cell takes its wire capacitors from `{cwire}`, and neither a cell nor a
bench sets cwire itself. The prescaler bench's own load on `q` (`4*cwire`) doubles with it.

## Prescaler speed

The prescaler bench sweeps the nominal netlist (no mismatch) upward from 6.9 GHz in 3 GHz steps to 30 GHz.
Those steps are too coarse for the margin, so `checks/prescaler_fmax.py` runs the slow runs again, on the
header and netlist that each run left in its folder. It starts at 6.9 GHz, goes on at the bench's highest
working frequency and steps up by 0.25 GHz to the bench's next step. The figure is the highest frequency up to
which every output period of both ratios counts exactly 4 or 5 input edges. The refined runs are kept in
`build/wireload/SET/prescaler.fine/`. At fast, -40 C the bench's figure at 0.15 fF is the top of its sweep,
so it is a lower bound.

## Results

RESULTS

## Findings

FINDINGS
