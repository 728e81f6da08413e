#!/usr/bin/env python3
"""Plots for the documents, from the run folders of a signoff run"""

import argparse
import json
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 125)


def band_table(values):
    """Frequency by band, from the DCO table's mapping keyed by band number."""
    return {int(band): float(value) for band, value in sorted(values.items(), key=lambda item: int(item[0]))}


def tuning(spec, output):
    """Frequency of every band at fine codes 0 and 255, seed 1, each corner and temperature."""
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    found = 0
    for axis, temp in zip(axes, TEMPERATURES):
        for corner, colour in zip(CORNERS, ("black", "tab:blue", "tab:red")):
            path = spec / "dco" / f"{corner}_temp_{temp}" / "dco_table.json"
            if not path.is_file():
                continue
            sample = json.loads(path.read_text())["samples"][0]
            low = band_table(sample["fine0_hz"])
            high = band_table(sample["fine255_hz"])
            axis.plot(list(low), [value / 1e9 for value in low.values()], color=colour, lw=1,
                      label=f"{corner}, range {sample['range']}")
            axis.plot(list(high), [value / 1e9 for value in high.values()], color=colour, lw=1, ls="--")
            found += 1
        axis.axhline(3.0, color="grey", lw=0.5)
        axis.axhline(5.75, color="grey", lw=0.5)
        axis.set_title(f"{temp} C, seed 1", fontsize=9)
        axis.set_xlabel("band (fine 0 solid, fine 255 dashed)", fontsize=8)
        axis.legend(fontsize=7)
    if not found:
        raise SystemExit(f"no DCO tables under {spec / 'dco'}")
    axes[0].set_ylabel("GHz")
    figure.text(0.01, 0.01, "schematic, dco bench run by signoff; drawn by doc/plots.py", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=110)


def lock(spec, output):
    """TDC error and fine code a reference cycle in the settle bench's two runs."""
    figure, axes = plt.subplots(2, 1, figsize=(7, 4), sharex=True)
    for label, colour in (("bh", "tab:blue"), ("tr", "black")):
        path = spec / "settle" / "tt" / label / "samples.json"
        if not path.is_file():
            raise SystemExit(f"missing {path}")
        run = json.loads(path.read_text())
        start = run["tracking_from"]
        cycles = range(len(run["errors"]) - start)
        name = "behavioural blocks" if label == "bh" else "transistors"
        axes[0].plot(cycles, run["errors"][start:], color=colour, lw=1, drawstyle="steps-post", label=name)
        axes[1].plot(cycles, run["fine"][start:], color=colour, lw=1, drawstyle="steps-post", label=name)
    axes[0].axhspan(-2, 2, color="tab:green", alpha=0.15)
    axes[0].set_ylabel("TDC error (steps)")
    axes[1].set_ylabel("fine code")
    axes[1].set_xlabel("reference cycle from the start of tracking")
    axes[0].legend(fontsize=7)
    axes[0].set_title("Settling at tt, N = 12", fontsize=9)
    figure.text(0.01, 0.01, "schematic, settle bench run by signoff; drawn by doc/plots.py", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/signoff/sustileclock",
                        help="folder of a signoff run")
    arguments = parser.parse_args()
    spec = pathlib.Path(arguments.run) / "spec"
    tuning(spec, HERE / "dco_tuning.png")
    lock(spec, HERE / "lock_transient.png")
    print(f"wrote {HERE / 'dco_tuning.png'} and {HERE / 'lock_transient.png'}")


if __name__ == "__main__":
    main()
