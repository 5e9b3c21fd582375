# Makes doc/plots/write_eye.png, the write eye and strobe from a write run.
# ============================================================================
# plot_write_eye.py   write eye at the DRAM pin with strobe crossings
# ============================================================================
import argparse
import json
import sys
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import write_bench  # noqa: E402
from duffel import ngspice  # noqa: E402

RUN = ROOT / "build" / "signoff" / "duffel.sim.write" / "spec" / "write" / "typical"
OUTPUT = ROOT / "doc" / "plots" / "write_eye.png"


def run_name(folder):
    folder = folder.resolve()
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def main():
    parser = argparse.ArgumentParser(description="write eye at the far-end DQ pin")
    parser.add_argument("--from-run", type=Path, default=RUN,
                        help="folder of a write run holding write.dat and write_eye.json")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    summary = json.loads((arguments.from_run / "write_eye.json").read_text())
    time, waves = ngspice.read_wrdata(arguments.from_run / "write.dat", write_bench.SIGNALS)
    ui, origin, threshold = summary["ui"], summary["origin"], summary["threshold"]
    eye = summary["eye"]
    pin = waves["pin"]

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=80)

    # DQ traces, half a UI either side of each data slot
    for slot in summary["slots"]:
        begin = origin + (slot - 0.5) * ui
        mask = (time >= begin) & (time <= begin + 2 * ui)
        axes.plot((time[mask] - begin - ui / 2) * 1e12, pin[mask], color="tab:blue",
                  linewidth=0.5, alpha=0.35)

    # eye edges at VREF and the strobe crossings
    axes.axhline(threshold, color="tab:gray", linewidth=0.8)
    for edge in (eye["left"], eye["right"]):
        axes.axvline(edge * 1e12, color="tab:gray", linewidth=0.8, linestyle="--")
    positions = np.array([crossing["left"] + eye["left"] for crossing in summary["crossings"]])
    rising = np.array([crossing["rising"] for crossing in summary["crossings"]])
    margin = min(min(crossing["left"], crossing["right"]) for crossing in summary["crossings"])
    axes.plot(positions[rising] * 1e12, np.full(rising.sum(), threshold), "^", color="tab:red",
              markersize=5, label="DQS rising, DQS# falling")
    axes.plot(positions[~rising] * 1e12, np.full((~rising).sum(), threshold), "v",
              color="tab:orange", markersize=5, label="DQS falling, DQS# rising")

    axes.set_xlim(-ui / 2 * 1e12, 3 * ui / 2 * 1e12)
    axes.set_xlabel("time from the DQ bit boundary (ps)")
    axes.set_ylabel("v(DQ pin) (V)")
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"write eye at the DRAM pin, {summary['corner']}, schematics\n"
                   f"run {run_name(arguments.from_run)}\n{eye['height'] * 1e3:.0f} mV, "
                   f"{eye['width']:.3f} UI at VREF, strobe margin {margin * 1e12:.0f} ps",
                   fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)

    # a 128-colour palette keeps the file small
    with Image.open(arguments.output) as image:
        palette = image.convert("RGB").quantize(colors=128, method=Image.Quantize.FASTOCTREE)
    palette.save(arguments.output, optimize=True)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
