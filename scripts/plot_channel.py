# Makes doc/plots/channel_loss.png, the channel's |S21| from 10 MHz to 5 GHz.
# ============================================================================
# plot_channel.py   channel insertion loss plot
# ============================================================================
import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from channel_post import read_s21  # noqa: E402
from duffel import channel_measure as measure  # noqa: E402
from duffel import ngspice  # noqa: E402

DECK   = ROOT / "bench" / "channel_bench.spice"
OUTPUT = ROOT / "doc" / "plots" / "channel_loss.png"


def sweep(folder):
    """S21 from the bench's ac.txt in FOLDER, or from a run of its own."""
    if folder is not None:
        return read_s21(folder)
    with tempfile.TemporaryDirectory(prefix="channel_plot_") as scratch:
        ngspice.run(DECK.read_text().replace("$ROOT", str(ROOT)), "channel", scratch)
        return read_s21(scratch)


def main():
    parser = argparse.ArgumentParser(description="channel insertion loss plot")
    parser.add_argument("--from-run", type=Path, default=None,
                        help="folder of a channel bench run holding ac.txt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    frequency, s21 = sweep(arguments.from_run)
    shown = (frequency >= 10e6) & (frequency <= 5e9)
    magnitude_db = 20 * np.log10(np.abs(s21[shown]))
    loss = measure.loss_db(frequency, s21, 1e9)

    # plot
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency[shown], magnitude_db, color="tab:blue")
    axes.plot([1e9], [-loss], "o", color="tab:red")
    axes.annotate(f"{-loss:.2f} dB at 1 GHz", (1e9, -loss), textcoords="offset points",
                  xytext=(-110, -18))
    axes.set_xlim(10e6, 5e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|S21| (dB), 50 ohm")
    axes.set_title("DQ channel, DRAM pin to die pad")
    axes.grid(True, which="both", linewidth=0.4)
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output, metadata={"Software": "scripts/plot_channel.py"})
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
