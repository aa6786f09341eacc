#!/usr/bin/env python3
# ==============================================================================
# drift_table.py -- offset drift of two benches, seed by seed
# ==============================================================================

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from scripts.sweep_results import faults, load_config, number, read_runs, simple_table  # noqa: E402

CORNER = "ff_hot"
# The bisection steps are 0.06 mV, so two benches that read the same
# threshold differ by up to about that at each mode.
AGREEMENT_MV = 0.2
# A bench's common mode may stand this far from the other's.
MODE_MATCH_V = 2e-3


# ------------------------------------------------------------------------------
# Pairs
# ------------------------------------------------------------------------------
def by_sample(runs, bench):
    """Runs of every mismatch sample of a bench, keyed by sample number."""
    return {int(run.conditions["sample"]): run for run in runs
            if run.bench == bench and run.corner == CORNER and "sample" in run.conditions}


def figures_of(run, names):
    """Named figures of a run, every one of which it must have printed."""
    values = {name: run.value(name) for name in names}
    missing = [name for name, value in values.items() if value is None]
    if missing:
        raise ValueError(f"{run.folder} printed no {', '.join(missing)}")
    return values


def pairs(runs):
    """Model and bisection figures of the samples that both benches ran.

    The bisection's common modes are its run conditions and must match the
    model's own within MODE_MATCH_V.
    """
    model = by_sample(runs, "linearity")
    bisection = by_sample(runs, "comp_offset")
    common = sorted(set(model) & set(bisection))
    if not common:
        raise ValueError("no sample ran in both benches")
    rows = []
    for sample in common:
        low = figures_of(model[sample], ("offset_low_mv", "offset_high_mv", "drift_mv",
                                         "cm_low_v", "cm_high_v"))
        high = figures_of(bisection[sample], ("offset_low_mv", "offset_high_mv", "drift_mv"))
        modes = bisection[sample].conditions
        for key, mode in (("cm_low_v", "vcm7"), ("cm_high_v", "vcm0")):
            if mode not in modes or abs(low[key] - modes[mode]) > MODE_MATCH_V:
                raise ValueError(f"sample {sample}: the bisection ran at {modes.get(mode)} V, "
                                 f"the model at {low[key]:.4g} V")
        rows.append({"sample": sample,
                     "model": (low["offset_low_mv"], low["offset_high_mv"], low["drift_mv"]),
                     "bisection": (high["offset_low_mv"], high["offset_high_mv"], high["drift_mv"])})
    return rows


def summary(rows):
    """Drift sigma of each bench and the largest differences over the pairs."""
    model = np.array([row["model"] for row in rows])
    bisection = np.array([row["bisection"] for row in rows])
    difference = model - bisection
    return {
        "samples": len(rows),
        "drift_sigma_model_mv": float(np.std(model[:, 2], ddof=1)) if len(rows) > 1 else None,
        "drift_sigma_bisection_mv": float(np.std(bisection[:, 2], ddof=1)) if len(rows) > 1 else None,
        "offset_difference_max_mv": float(np.max(np.abs(difference[:, :2]))),
        "drift_difference_max_mv": float(np.max(np.abs(difference[:, 2]))),
        "drift_difference_mean_mv": float(np.mean(difference[:, 2])),
        "pairs_apart": int(np.sum(np.any(np.abs(difference) > AGREEMENT_MV, axis=1))),
    }


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def table(rows, figures, problems=()):
    header = ["Sample", "Model d7", "Model d0", "Model drift", "Bisection d7", "Bisection d0",
              "Bisection drift"]
    lines = [[row["sample"], *(number(value) for value in row["model"]),
              *(number(value) for value in row["bisection"])] for row in rows]
    text = ["Offsets in mV at the model's d7 and d0 common modes, from the model's "
            "threshold runs and from the bisection bench, at the same seeds.", "",
            simple_table(header, lines), ""]
    text += [f"{name} = {number(value, 4)}" for name, value in figures.items()]
    text += [f"failed: {line}" for line in problems]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("root")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    # a failed run is listed and fails the table, whose pairs are still written
    problems = faults(os.path.join(args.root, "sim.log"))
    rows = []
    try:
        config = load_config(args.config)
        rows = pairs(read_runs(args.root, config["corners"]))
    except (OSError, ValueError) as error:
        problems.append(str(error))
    for line in problems:
        print(f"drift_table: {line}", file=sys.stderr)
    if not rows:
        return 1
    text = table(rows, summary(rows), problems)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text, end="")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
