# Makes doc/plots/read_bathtub.png, the read lane's estimated bathtub on the model.
# ============================================================================
# plot_bathtub.py   estimated read bathtub from a model run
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

import budget  # noqa: E402
from duffel import bathtub, blockruns, lock_measure, model_run  # noqa: E402

RUN    = ROOT / "build" / "signoff" / "duffel.sim.model" / "spec" / "model" / "typical"
OUTPUT = ROOT / "doc" / "plots" / "read_bathtub.png"

# Assumed, not simulated: ngspice's devices are silent in transient, so the
# slicer's input-referred noise is a stated figure. The random jitter is the
# larger of the bench clocks' source jitter and the block run's figure at CK,
# because the interpolator averages its two inputs' jitter down.
SLICER_NOISE_MV = 2.0
TARGET          = 1e-12
FLOOR           = 1e-18
SCAN_STEP_PS    = 1.0


def main():
    parser = argparse.ArgumentParser(description="estimated read bathtub of a model run")
    parser.add_argument("--from-run", type=Path, default=RUN,
                        help="folder of a model bench run holding params.txt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # run parameters
    params_path = arguments.from_run / "params.txt"
    try:
        params = blockruns.read_params(params_path)
        corner = model_run.run_corner(params_path)
        pattern = bathtub.pattern_from_params(params)
        measured = float(params["clock_jitter_rms_ps"])
        threshold = float(params["slicer_offset_mv"])
        duty = budget.duty_error_ps(params["clkbuf_duty_pct"])
    except (ValueError, model_run.ModelRunError, OSError) as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    dither = budget.dither_ps()
    bench_jitter = blockruns.CLOCK_JITTER * 1e12
    jitter = max(bench_jitter, measured)
    deterministic = duty + dither

    # both tubs
    ui = pattern.ui
    offsets = np.arange(-ui / 2, ui / 2 + SCAN_STEP_PS / 2, SCAN_STEP_PS)
    try:
        random_only = bathtub.bit_error_rate(pattern, offsets, threshold, jitter, SLICER_NOISE_MV)
        with_dj = bathtub.bit_error_rate(pattern, offsets, threshold, jitter, SLICER_NOISE_MV,
                                         dj_pp_ps=deterministic, centre_ps=random_only.centre_ps)
        openings = [bathtub.opening(offsets, tub.ber, TARGET) for tub in (random_only, with_dj)]
    except ValueError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    window = lock_measure.LOCK_WINDOW * budget.LSB_PS

    figure, axes = plt.subplots(figsize=(7.5, 4.6), dpi=80)
    axes.semilogy(offsets, np.maximum(random_only.ber, FLOOR), color="tab:blue",
                  label=f"random jitter and noise: {openings[0]:.0f} ps open at 1e-12")
    axes.semilogy(offsets, np.maximum(with_dj.ber, FLOOR), color="tab:red",
                  label=f"with {deterministic:.1f} ps dual-Dirac DJ: {openings[1]:.0f} ps open at 1e-12")
    axes.axhline(TARGET, color="black", linewidth=0.6, linestyle=":")
    axes.axvspan(-window, window, color="tab:green", alpha=0.15, label="+-2 code lock window")
    axes.set_ylim(FLOOR, 1.0)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("sampling phase offset from the eye centre (ps)")
    axes.set_ylabel("bit-error rate, estimate")
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(loc="upper center", fontsize=7.5)

    assumptions = "\n".join([
        "assumed noise and jitter:",
        f"random jitter {jitter:.2f} ps rms, the larger of the bench clocks' {bench_jitter:.2f} ps "
        f"and {measured:.2f} ps measured at CK (block run)",
        f"slicer noise {SLICER_NOISE_MV:.1f} mV rms (assumed, not simulated)",
        f"threshold at the slicer offset {threshold:.1f} mV (block run)",
        f"DJ: clock duty error {duty:.1f} ps + loop dither +-1 code {dither:.1f} ps",
        "ISI from the PRBS-7 pattern on the model's pulse response",
        "no supply-driven jitter, no slicer mismatch",
    ])
    axes.text(0.5, 0.03, assumptions, transform=axes.transAxes, ha="center", va="bottom",
              fontsize=6.5, bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    try:
        shown = arguments.from_run.resolve().relative_to(ROOT)
    except ValueError:
        shown = arguments.from_run
    axes.set_title(f"read bathtub estimate, model, bench model, {corner}\nfrom {shown}", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"plot_bathtub: eye centre {random_only.centre_ps:.1f} ps after the pulse peak; "
          f"open at {TARGET:g}: {openings[0]:.1f} ps with random jitter and noise, "
          f"{openings[1]:.1f} ps with {deterministic:.1f} ps DJ")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
