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
from duffel import measure, model_run, ngspice  # noqa: E402

RUN = ROOT / "build" / "signoff" / "duffel.sim.lane" / "spec" / "lane" / "typical"
OUTPUT = ROOT / "doc" / "plots" / "read_eye.png"


def folded(axes, time, difference, eye, title, stop):
    """Traces of two UI around the eye centre up to STOP, in millivolts."""
    start = lane.COMPARE_FROM + eye.centre - lane.UI
    span = 2 * lane.UI
    traces = int((stop - start) / lane.UI) - 2
    for index in range(traces):
        begin = start + index * lane.UI
        mask = (time >= begin) & (time <= begin + span)
        axes.plot((time[mask] - begin) * 1e12, difference[mask] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.4)
    axes.axhline(0.0, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time in two UI (ps)")
    axes.set_title(f"{title}: {eye.height * 1e3:.0f} mV, {eye.width:.2f} UI", fontsize=9)
    axes.grid(True, linewidth=0.3)


def main():
    parser = argparse.ArgumentParser(description="read eye at the slicer input, transistors and model")
    parser.add_argument("--from-run", type=Path, default=RUN,
                        help="folder of a lane run holding lane.txt and model/training_wave.txt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # transistor lane
    time, signals = ngspice.read_wrdata(arguments.from_run / "lane.txt", lane.LANE_COLUMNS)
    difference = signals["dq_in"] - signals["vref"]
    # the compared window only: both codes step off centre after it
    eye = measure.eye(time, difference, lane.UI, 0.0, lane.COMPARE_FROM, lane.STEP_AT - lane.UI)

    # model of the same run
    model_ps, model_mv, _ = model_run.read_waveform(arguments.from_run / "model" / "training")
    model_time = model_ps * 1e-12 - model_ps[0] * 1e-12 + lane.COMPARE_FROM
    model_difference = model_mv * 1e-3
    model_eye = measure.eye(model_time, model_difference, lane.UI, 0.0, lane.COMPARE_FROM,
                            model_time[-1] - lane.UI)

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=80, sharey=True)
    folded(left, time, difference, eye, "transistors (extracted pi6, schematics)", lane.STEP_AT)
    folded(right, model_time, model_difference, model_eye, "model", model_time[-1])
    left.set_ylabel("v(dq_in) - v(vref) (mV)")
    figure.suptitle("read eye at the slicer input, typical", fontsize=10)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
