#!/usr/bin/env python3
# ============================================================================
# model_bench.py   block runs, model parameters, budget and lock over 200 starts
# ============================================================================
import numbers
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import budget  # noqa: E402
from duffel import blockruns, ngspice  # noqa: E402

STARTS = 200
SEED   = 1

# block-run figures printed beside the parameter file's own
EXTRA = ["pi_spacing_error_ps", "pi_inl_lsb", "pi_nonmonotonic_steps", "ck_high_pct",
         "ck_rise_ps", "ck_fall_ps", "slicer_hysteresis_mv", "slicer_aperture_raw_ps",
         "slicer_input_edge_ps", "pad_to_slicer_gain", "pulse_main_mv", "pulse_peak_ps",
         "pulse_tail_mv", "driver_cap_ff", "odt_code"]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def lock_over_starts(params_path, folder, model_run, lock_measure, starts=STARTS, seed=SEED):
    """Lock figures of the model and the logic over STARTS start phases."""
    results = list(model_run.run_starts(params_path, folder, starts=starts, seed=seed))
    if len(results) != starts:
        raise ValueError(f"the model ran {len(results)} starts, not {starts}")
    worst, median, failed, count = lock_measure.lock_figures(results)
    return {"lock_wclk": worst, "starts": count, "lock_wclk_median": median,
            "failed_starts": failed}


def budget_figures(params_path, limits=budget.LIMITS, out=print):
    params = blockruns.read_params(params_path)
    limit = budget.row_limit(budget.JITTER_ROW, limits)
    terms, margin, eye, measured = budget.budget(params, limit)
    budget.report(terms, margin, eye, measured, limit, out=out)
    figures = {f"budget_{term.name}_ps": term.ps for term in terms}
    figures["budget_margin_ps"] = margin
    figures["budget_eye_width_ps"] = eye.width_ps
    return figures


def show(figures):
    for name, value in figures.items():
        if isinstance(value, numbers.Integral):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {float(value):.6g}")


def main():
    corner = ngspice.corner_from_environment()
    folder = corner.folder

    # block runs and parameters
    figures, _ = blockruns.block_runs(corner)
    params_path = folder / "params.txt"
    blockruns.write_params(params_path, figures, note=f"block runs at corner {corner.name}")
    print(f"model: parameters in {params_path}")
    shown = {name: figures[name] for name in blockruns.SCALARS}
    shown.update({name: figures[name] for name in EXTRA})
    shown["clkbuf_duty_error_pct"] = abs(figures["clkbuf_duty_pct"] - 50.0)
    shown.update(budget_figures(params_path))
    shown["blockruns_cpu_seconds"] = figures["blockruns_cpu_seconds"]
    show(shown)

    # model and logic
    from duffel import lock_measure, model_run
    before = cpu_seconds()
    lock = lock_over_starts(params_path, folder, model_run, lock_measure)
    model_cpu = cpu_seconds() - before
    lock["model_cpu_seconds"] = model_cpu
    lock["cpu_seconds"] = figures["blockruns_cpu_seconds"] + model_cpu
    show(lock)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, ValueError, RuntimeError, ImportError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
