# Makes doc/plots/read_eye.png, the read eye at the pad from a lane run.
# ============================================================================
# plot_eye.py   read eye at the pad from a lane run
# ============================================================================
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import lane  # noqa: E402
from duffel import measure, ngspice  # noqa: E402

RUN = ROOT / "build" / "signoff" / "duffel.sim.lane" / "spec" / "lane" / "typical"
OUTPUT = ROOT / "doc" / "plots" / "read_eye.png"


def main():
    parser = argparse.ArgumentParser(description="read eye at the pad")
    parser.add_argument("--from-run", type=Path, default=RUN,
                        help="folder of a lane run holding lane.txt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    time, signals = ngspice.read_wrdata(arguments.from_run / "lane.txt", lane.LANE_COLUMNS)
    window = time >= lane.COMPARE_FROM
    threshold = float(np.mean(signals["vref"][window]))
    eye = measure.eye(time, signals["dq_in"], lane.UI, threshold, lane.COMPARE_FROM,
                      time[-1] - lane.UI)

    # two UI around the centre
    start = lane.COMPARE_FROM + eye.centre - lane.UI
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    span = 2 * lane.UI
    traces = int((time[-1] - start) / lane.UI) - 2
    for index in range(traces):
        begin = start + index * lane.UI
        mask = (time >= begin) & (time <= begin + span)
        axes.plot((time[mask] - begin) * 1e12, signals["dq_in"][mask], color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(threshold, color="tab:red", linewidth=0.8, label=f"VREF {threshold:.3f} V")
    axes.set_xlabel("time in two UI (ps)")
    axes.set_ylabel("pad (V)")
    axes.set_title(f"read eye at the pad, typical: {eye.height * 1e3:.0f} mV, "
                   f"{eye.width:.2f} UI (schematic)")
    axes.legend(loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
