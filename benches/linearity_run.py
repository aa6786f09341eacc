#!/usr/bin/env python3
# ==============================================================================
# linearity_run.py -- DNL and INL of one mismatch instance
# ==============================================================================

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import linearity, parameters, sar  # noqa: E402
from model.spice import SpiceError  # noqa: E402

HITS_PER_CODE = 64
OVERRANGE = 1.02


def ramp_codes(params):
    """Codes of a slow differential ramp that overdrives both ends."""
    span = OVERRANGE * params.full_scale
    count = HITS_PER_CODE * 2 ** sar.BITS
    vin = np.linspace(-span / 2, span / 2, count)
    return sar.convert_in_order(params, params.vin_cm + vin / 2, params.vin_cm - vin / 2)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("linearity_run: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        params = parameters.instance(os.path.join(folder, "blocks"))
        dnl, inl = linearity.dnl_inl(linearity.ramp_histogram(ramp_codes(params)))
    except (SpiceError, ValueError) as error:
        print(f"linearity_run: {error}", file=sys.stderr)
        return 1
    figures = {
        "dnl_max_lsb": float(np.max(np.abs(dnl))),
        "inl_max_lsb": float(np.max(np.abs(inl))),
        "offset_low_mv": params.offset_low * 1e3,
        "offset_high_mv": params.offset_high * 1e3,
        "drift_mv": (params.offset_high - params.offset_low) * 1e3,
        "cm_low_v": params.cm_low,
        "cm_high_v": params.cm_high,
        "memory_low_mv": params.memory_low * 1e3,
        "memory_high_mv": params.memory_high * 1e3,
        "instance_pass": linearity.instance_pass(dnl, inl),
    }
    with open(os.path.join(folder, "linearity.json"), "w") as handle:
        json.dump({"dnl": dnl.tolist(), "inl": inl.tolist()}, handle)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
