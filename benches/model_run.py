#!/usr/bin/env python3
# ==============================================================================
# model_run.py -- the slice's model at one corner
# ==============================================================================

import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import parameters, sar, spectrum  # noqa: E402
from model.spice import SpiceError  # noqa: E402

SAMPLE_RATE = 10e6
POINTS = 4096
AMPLITUDE = 0.5
SEED = 1
TONES = {"sndr_db": 4.9e6, "sndr_39m_db": 39e6}


# ------------------------------------------------------------------------------
# Sine record
# ------------------------------------------------------------------------------
def sine_codes(params, timing, frequency, rng, points=POINTS):
    """Codes of a coherent differential sine of 1.0 Vpp through the model."""
    times = np.arange(points) / SAMPLE_RATE
    omega = 2.0 * np.pi * frequency
    half = AMPLITUDE / 2.0

    def side(sign, at):
        return params.vin_cm + sign * half * np.sin(omega * at)

    def slope(sign, at):
        return sign * half * omega * np.cos(omega * at)

    decisions = parameters.decision_instants(timing)
    moved_p = np.array([side(1, times + delay) - side(1, times) for delay in decisions])
    moved_n = np.array([side(-1, times + delay) - side(-1, times) for delay in decisions])
    return sar.convert_in_order(params, side(1, times), side(-1, times), slope(1, times),
                                slope(-1, times), moved_p, moved_n, rng)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model_run: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        params, timing = parameters.full(os.path.join(folder, "blocks"))
        figures = {
            "alpha": params.alpha,
            "alpha_p": params.alpha_p,
            "alpha_n": params.alpha_n,
            "fs_charge_vpp": params.full_scale_charge,
            "fs_in_vpp": params.full_scale,
            "held_gain": params.held_gain,
            "ktc_mv": params.ktc_sigma * 1e3,
            "comparator_noise_mv": params.noise_comparator * 1e3,
            "drift_mv": (params.offset_high - params.offset_low) * 1e3,
            "memory_low_mv": params.memory_low * 1e3,
            "memory_high_mv": params.memory_high * 1e3,
            "settle_left": params.settle_left,
            "resolvable_uv": params.resolvable * 1e6,
            "t_cycle_ns": parameters.bit_cycle(timing) * 1e9,
            "t_conv_ns": parameters.conversion_time(timing) * 1e9,
        }
        for name, frequency in TONES.items():
            tone, cycles = spectrum.coherent_frequency(frequency, SAMPLE_RATE, POINTS)
            tracking = parameters.with_tracking(params, timing, frequency)
            codes = sine_codes(tracking, timing, tone, np.random.default_rng(SEED))
            figures[name] = spectrum.sndr_db(codes, cycles)

        # record for the ramp and the long spectra, which run outside CI
        with open(os.path.join(folder, "model.json"), "w") as handle:
            json.dump({"params": sar.to_record(params), "timing": timing}, handle, indent=1)
    except (SpiceError, ValueError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
