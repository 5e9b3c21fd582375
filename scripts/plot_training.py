# Makes doc/plots/training_trace.png, the data code in training from a model run.
# ============================================================================
# plot_training.py   data code against word clocks from a model run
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

from duffel import lock_measure, model_run  # noqa: E402

RUN    = ROOT / "build" / "signoff" / "duffel.sim.model" / "spec" / "model" / "typical"
OUTPUT = ROOT / "doc" / "plots" / "training_trace.png"
CODES  = lock_measure.CODES


def _rank(result):
    """Lock time for sorting; a start that never entered the window sorts last."""
    return result.run_words + 1 if result.lock_wclk is None else result.lock_wclk


def pick_starts(results):
    """(label, result) for the slowest, the median, the fastest and the start
    whose code at the gate opening lay farthest from its ideal code, each a
    different start."""
    results = list(results)
    if len(results) < 4:
        raise ValueError(f"{len(results)} starts, four needed")
    for result in results:
        if not result.codes:
            raise ValueError(f"start {result.index} holds no codes")
    ordered = sorted(results, key=lambda result: (_rank(result), result.index))
    choices = [
        ("slowest", sorted(results, key=lambda result: (-_rank(result), result.index))),
        ("median", ordered[(len(ordered) - 1) // 2:] + ordered[:(len(ordered) - 1) // 2][::-1]),
        ("fastest", ordered),
        ("farthest at the opening", sorted(results, key=lambda result: (
            -lock_measure.code_distance(result.codes[0], result.ideal_code), result.index))),
    ]
    picked, used = [], set()
    for label, candidates in choices:
        chosen = next(result for result in candidates if result.index not in used)
        used.add(chosen.index)
        picked.append((label, chosen))
    return picked


def window_bands(axes, ideal):
    """+-2 code bands about the ideal code and its alias 32 codes on."""
    window = lock_measure.LOCK_WINDOW
    for centre in (ideal % CODES, (ideal + lock_measure.HALF_TURN) % CODES):
        for shift in (-CODES, 0, CODES):
            low, high = centre + shift - window, centre + shift + window
            if high >= 0 and low <= CODES - 1:
                axes.axhspan(low - 0.5, high + 0.5, color="tab:green", alpha=0.18, linewidth=0)


def trace(axes, label, result):
    words = np.arange(len(result.codes))
    axes.step(words, result.codes, where="post", color="tab:blue", linewidth=1.0)
    window_bands(axes, result.ideal_code)
    if result.lock_wclk is not None:
        entered = result.lock_wclk
        axes.axvline(entered, color="tab:green", linewidth=1.0)
        axes.plot([entered], [result.codes[entered]], "o", color="tab:green", markersize=4)
        entry = f"in window from word {entered}"
    else:
        entry = "never settles in the window"
    if result.status == "locked" and result.lock_register > 0:
        axes.axvline(result.lock_register, color="tab:red", linewidth=1.0, linestyle="--")
        declared = f"LOCK_TIME {result.lock_register}"
    else:
        declared = result.status
    axes.set_ylim(-1, CODES)
    axes.set_yticks([0, 16, 32, 48, 63])
    axes.grid(True, linewidth=0.3)
    axes.set_title(f"{label}: start {result.index}, data delay {result.phase_ps:.0f} ps, "
                   f"start code {result.start_code}, ideal {result.ideal_code} (mod 32), "
                   f"{entry}, {declared}", fontsize=7.5)


def main():
    parser = argparse.ArgumentParser(description="data code in training from a model run")
    parser.add_argument("--from-run", type=Path, default=RUN,
                        help="folder of a model bench run holding lock_starts.txt and params.txt")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    arguments = parser.parse_args()

    # starts of the run
    folder = arguments.from_run
    try:
        corner = model_run.run_corner(folder / "params.txt")
        header, records = model_run.parse_starts(folder / "lock_starts.txt")
        results, _ = model_run.results_of(folder / "params.txt", header, records,
                                          folder / "lock_dump")
        picked = pick_starts(results)
        worst, median, failed, count = lock_measure.lock_figures(results)
    except (ValueError, model_run.ModelRunError, OSError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    figure, rows = plt.subplots(len(picked), 1, figsize=(7.5, 8.0), dpi=80, sharex=True)
    for axes, (label, result) in zip(rows, picked):
        trace(axes, label, result)
        axes.set_ylabel("data code")
    rows[-1].set_xlabel("word clocks after the gate opening")
    rows[-1].plot([], [], color="tab:green", linewidth=6, alpha=0.3, label="+-2 codes of the ideal code")
    rows[-1].plot([], [], color="tab:green", linewidth=1.0, label="code enters the window")
    rows[-1].plot([], [], color="tab:red", linewidth=1.0, linestyle="--", label="lock declared (LOCK_TIME)")
    rows[-1].legend(loc="lower right", fontsize=7)
    try:
        shown = folder.resolve().relative_to(ROOT)
    except ValueError:
        shown = folder
    figure.suptitle(f"training trace, model with the logic, bench model, {corner}, from {shown}\n"
                    f"{count} starts: window entered by word {worst} at worst, median {median:g}, "
                    f"{failed} failed", fontsize=9)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    for label, result in picked:
        print(f"plot_training: {label:<24} start {result.index:3d} window from word "
              f"{result.lock_wclk}, LOCK_TIME {result.lock_register}, {result.status}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
