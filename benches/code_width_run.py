#!/usr/bin/env python3
# ==============================================================================
# code_width_run.py -- width of one code from DC conversions on a fine grid
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from benches.slice_post import (NAMES, SAMPLE_NAMES, T_SAMPLE, T_STOP, code_width,  # noqa: E402
                                measure, sample_gain)
from model.spice import SpiceError, corner_parameter, integer_parameter, run_deck  # noqa: E402
from model.waveform import WaveformError, read_wrdata  # noqa: E402

# Code 133 (1000 0101): its lower edge is decided at d0 after a 0 and its
# upper edge at d1 after a 1, so a comparator that remembers its previous
# decision widens it. The grid runs from 4 to 7 LSB above mid-scale in tenths.
CODE = 133
FIRST_LSB = 4.0
STEP_LSB = 0.1
POINTS = 31
SCALE_VIN = 21.5e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("code_width_run: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        vdd = corner_parameter("vdd")
        code = integer_parameter("code", default=4)

        # full scale of this corner, from one ordinary conversion
        run_deck("benches/slice.sp", folder, "slice", ["power_uw"],
                 params={"vin": SCALE_VIN, "code": code})
        gain = sample_gain(read_wrdata(os.path.join(folder, "sample.dat"), SAMPLE_NAMES, T_SAMPLE), vdd)
        scale = measure(read_wrdata(os.path.join(folder, "slice.dat"), NAMES, T_STOP), SCALE_VIN, vdd, gain)
        lsb = scale["fs_in_vpp"] / 256

        # the grid
        names = [f"code_{index}" for index in range(POINTS)] + ["grid_points"]
        printed = run_deck("benches/code_width.sp", folder, "code_width", names,
                           params={"vin": SCALE_VIN, "code": code, "lsb": lsb, "first": FIRST_LSB,
                                   "step": STEP_LSB, "count": POINTS})
        if printed["grid_points"] != POINTS:
            raise SpiceError(f"the grid ran {printed['grid_points']:g} points, not {POINTS}")
        codes = [printed[f"code_{index}"] for index in range(POINTS)]
        width = code_width(codes, CODE, STEP_LSB)
    except (SpiceError, WaveformError, ValueError) as error:
        print(f"code_width_run: {error}", file=sys.stderr)
        return 1

    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"note: codes {' '.join(str(int(value)) for value in codes)}")
    print(f"width_{CODE}_lsb = {width:.6g}")
    print(f"dnl_{CODE}_lsb = {width - 1:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
