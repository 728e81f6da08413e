"""Phase noise plot by source"""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "phase_noise.png"
LABELS = {
    "ring_white": "ring, white",
    "ring_flicker": "ring, flicker",
    "bias": "bias",
    "header": "header",
    "dac": "fine DAC",
    "fine_quantisation": "fine code quantisation",
    "tdc_quantisation": "TDC quantisation",
}


def find_result(path):
    """The model bench's results file: given directly, or under a signoff run folder at tt."""
    path = pathlib.Path(path)
    if path.is_file():
        return path
    # Skip the fault runs, which sit beside the spec runs in a signoff folder
    found = sorted(match for match in path.glob("**/model/tt/model_fit.json") if "faults" not in match.parts)
    if not found:
        raise SystemExit(f"no model/tt/model_fit.json under {path}")
    return found[0]


def ssb(density, carrier_hz):
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(density) / 2)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: phase_noise.py RUN_FOLDER_OR_MODEL_FIT_JSON")
    source = find_result(argv[1])
    print(f"reading {source}", flush=True)
    result = json.loads(source.read_text())
    if result.get("generator") != "benches/model_bench.py":
        raise SystemExit(f"{source} was not written by the model bench")
    offsets = np.asarray(result["offset_hz"])
    carrier = result["carrier_hz"]
    closed = result["closed_loop_s2_per_hz"]
    figures = result["figures"]

    # Draw each source and the total
    figure, axes = plt.subplots(figsize=(6.0, 3.8), dpi=80)
    for name, density in closed.items():
        axes.semilogx(offsets, ssb(density, carrier), linewidth=1.0, label=LABELS.get(name, name))
    total = np.sum([np.asarray(value) for value in closed.values()], axis=0)
    axes.semilogx(offsets, ssb(total, carrier), color="black", linewidth=2.0,
                  label=f"total, {figures['jitter_ps']:.2f} ps rms")
    free = np.sum([np.asarray(value) for value in result["free_running_s2_per_hz"].values()], axis=0)
    axes.semilogx(offsets, ssb(free, carrier), color="grey", linestyle="--", linewidth=1.0,
                  label="DCO free-running")

    # Label what the curves are
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Locked loop at 5.75 GHz, {result['corner']}: model estimate", fontsize=10)
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    try:
        run = source.resolve().relative_to(ROOT)
    except ValueError:
        run = source
    figure.text(0.01, 0.005, "Estimate from simulated sensitivities and device noise, schematic block runs; "
                f"benches/model_bench.py, {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {source}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
