# ==============================================================================
# loop.py -- comparator and loop timing from block runs
# ==============================================================================

import argparse
import glob
import math
import os
import resource
import sys

import numpy as np

from model import spice
from model.spice import SpiceError
from model.waveform import WaveformError, crossings, read_wrdata

THRESHOLD_BODY = "benches/model/comp_threshold.sp"
REGENERATION_BODY = "benches/model/comp_regeneration.sp"
CONVERSION_BODY = "benches/model/clk_conversion.sp"
TIMEOUT_BODY = "benches/model/clk_timeout.sp"
LOGIC_NETLIST = "build/sarlogic/sar_logic.spice"

# Common modes of the d7 and d0 decisions
CM_LOW = 0.36
CM_HIGH = 0.64

# Threshold search
SPLIT_LINEAR = 0.3        # raw-node split up to which a run is linear in its input (V)
PAIR_REACH = 1.5e-3       # farthest a fitted pair of runs may lie from its threshold
PAIR_SPACING = 50e-6      # closest two inputs that still give a slope
DECISION_BLUR = 20e-6     # runs this close to the threshold may decide either way

# Decision time
V_LSB = 4.1e-3
V_SMALL = 50e-6

# Conversion run: input, longest run after the sampling edge, timeout run. The
# input lies about ten LSB below mid-scale, away from a code edge at every
# corner, and raises the MSB group on the p side.
CONVERSION_VIN = -43e-3
CONVERSION_RUN = 90e-9
TIMEOUT_RUN = 12e-9
BITS = 8
CONTROLS = [f"ctl{side}{group}" for side in "pn" for group in range(6, -1, -1)]
CONVERSION_NAMES = ["samp_d", "clk", "valid", "rdy", "dacgo", "done"] + CONTROLS


# ------------------------------------------------------------------------------
# Deck settings and figures
# ------------------------------------------------------------------------------
def write_settings(folder, name, values):
    """Parameters for a deck body, which reads them with .include $RUN/NAME.param."""
    os.makedirs(folder, exist_ok=True)
    lines = [f".param {key} = {value:.9g}" for key, value in values.items()]
    with open(os.path.join(folder, f"{name}.param"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def clear_tables(folder, pattern):
    for path in glob.glob(os.path.join(folder, pattern)):
        os.remove(path)


def require(figures, names, deck):
    """Every name must be among a deck's figures and finite."""
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{deck} printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SpiceError(f"{deck} printed {', '.join(bad)} as not finite")


def run_count(figures, name="runs"):
    require(figures, [name], "the deck")
    count = figures[name]
    if count != int(count) or count < 1:
        raise SpiceError(f"{name} is {count}, not a count of runs")
    return int(count)


def table(path, names, end):
    """A wrdata table that must reach end, the last time its deck printed."""
    try:
        # the printed end carries six digits
        return read_wrdata(path, names, end * (1 - 1e-5))
    except WaveformError as error:
        raise SpiceError(str(error)) from error


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------
def linear_limit(time, split, level=SPLIT_LINEAR):
    """Time at which |split| first reaches level, or the table's end if it never does."""
    size = np.abs(split)
    over = np.nonzero(size >= level)[0]
    if over.size == 0:
        return float(time[-1])
    index = int(over[0])
    if index == 0:
        raise ValueError("the raw nodes are split before the run starts")
    t0, t1 = time[index - 1], time[index]
    s0, s1 = size[index - 1], size[index]
    return float(t0 + (level - s0) * (t1 - t0) / (s1 - s0))


def threshold(runs, level=SPLIT_LINEAR, reach=PAIR_REACH, spacing=PAIR_SPACING,
              blur=DECISION_BLUR):
    """Input difference at which the decision flips, from runs near it.

    runs holds (vid, time, split) for each run at one common mode, split being
    rawp - rawn. The two runs that stay linear longest are taken at the last
    instant both are still linear, where each split is proportional to its
    input's distance from the threshold, and the threshold is the secant's
    zero. Every run that decided must have decided on its own side of it.
    """
    if len(runs) < 2:
        raise ValueError(f"{len(runs)} runs, at least two are needed")
    limits = [linear_limit(time, split, level) for _, time, split in runs]
    order = sorted(range(len(runs)), key=lambda index: limits[index], reverse=True)
    first = order[0]
    second = next((index for index in order[1:]
                   if abs(runs[index][0] - runs[first][0]) >= spacing), None)
    if second is None:
        raise ValueError(f"no two runs lie {spacing * 1e6:.3g} uV apart")

    v_a, time_a, split_a = runs[first]
    v_b, time_b, split_b = runs[second]
    at = min(limits[first], limits[second])
    y_a = float(np.interp(at, time_a, split_a))
    y_b = float(np.interp(at, time_b, split_b))
    gain = (y_b - y_a) / (v_b - v_a)
    if not gain > 0:
        raise ValueError(f"the split does not grow with the input (gain {gain:.4g})")
    value = v_a - y_a / gain
    if max(abs(v_a - value), abs(v_b - value)) > reach:
        raise ValueError(f"the closest runs lie more than {reach * 1e3:.3g} mV from the "
                         f"threshold {value * 1e3:.4g} mV")

    for vid, _, split in runs:
        final = split[-1]
        if abs(final) < level or abs(vid - value) <= blur:
            continue
        if (final > 0) != (vid > value):
            raise ValueError(f"the run at {vid * 1e3:.4g} mV decided against the threshold "
                             f"{value * 1e3:.4g} mV")
    return value


def threshold_runs(figures, folder, name, common_modes):
    """Runs of a threshold deck as (vid, time, split), grouped by common mode and preset.

    The result maps (index of the common mode, previous decision 0 or 1) to
    that group's runs. The forced decision ahead of each run must have gone
    the way it was forced.
    """
    count = run_count(figures)
    fields = [f"run{run}_{field}" for run in range(1, count + 1)
              for field in ("cm", "after", "preset_split", "vid", "end")]
    require(figures, fields, name)
    groups = {(index, after): [] for index in range(len(common_modes)) for after in (0, 1)}
    for run in range(1, count + 1):
        common_mode = figures[f"run{run}_cm"]
        distance = [abs(common_mode - wanted) for wanted in common_modes]
        index = int(np.argmin(distance))
        # the deck prints six digits
        if distance[index] > 1e-5 * max(1.0, abs(common_mode)):
            raise SpiceError(f"{name} run {run} was made at {common_mode} V, "
                             "not at a mode asked for")
        after = figures[f"run{run}_after"]
        if after not in (0.0, 1.0):
            raise SpiceError(f"{name} run {run} follows a decision of {after:g}, not 0 or 1")
        after = int(after)
        if (figures[f"run{run}_preset_split"] > 0) != bool(after):
            raise SpiceError(f"{name} run {run}: the preset decision did not go to {after}")
        path = os.path.join(folder, f"{name}_{run}.txt")
        split = table(path, ["vd"], figures[f"run{run}_end"])
        groups[(index, after)].append((figures[f"run{run}_vid"], split["time"], split["vd"]))
    return groups


def offsets(folder, common_modes=(CM_LOW, CM_HIGH)):
    """Comparator offset and memory (V) at a low and a high common mode, from one deck.

    The threshold is the input difference (inp - inn) at which outp turns
    high, found after a forced 0 and after a forced 1. The offset is their
    mean, and the memory half their difference, positive when a decision of 1
    raises the next threshold.
    """
    if len(common_modes) != 2 or not common_modes[0] < common_modes[1]:
        raise ValueError("two common modes are needed, the lower one first")
    name = "comp_threshold"
    low, high = common_modes
    write_settings(folder, name, {"cm_a": low, "cm_b": high})
    clear_tables(folder, f"{name}_*.txt")
    figures = spice.run_deck(THRESHOLD_BODY, folder, name, ["runs"])
    groups = threshold_runs(figures, folder, name, common_modes)

    result = {"cm_low": low, "cm_high": high}
    for index, (mode, common_mode) in enumerate(zip(("low", "high"), common_modes)):
        found = {}
        for after in (0, 1):
            try:
                found[after] = threshold(groups[(index, after)])
            except ValueError as error:
                raise SpiceError(f"{name} at {common_mode} V after {after}: {error}") from error
        result[f"offset_{mode}"] = 0.5 * (found[0] + found[1])
        result[f"memory_{mode}"] = 0.5 * (found[1] - found[0])
        result[f"after_zero_{mode}"] = found[0]
    return result


# ------------------------------------------------------------------------------
# Decision time and noise
# ------------------------------------------------------------------------------
def regeneration(t_large, t_small, v_large, v_small):
    """tau of t(v) = t_large + tau ln(v_large / v) through two decision times."""
    if not 0 < v_small < v_large:
        raise ValueError("the small input must lie between zero and the large one")
    tau = (t_small - t_large) / math.log(v_large / v_small)
    if not tau > 0:
        raise ValueError(f"the small input decided no later than the large one "
                         f"({t_small * 1e9:.4g} against {t_large * 1e9:.4g} ns)")
    return tau


def decision(folder, offset=None, v_lsb=V_LSB, v_small=V_SMALL):
    """Decision time against input at the d0 common mode, and the input noise at both.

    offset is what offsets() returns, whose two common modes and thresholds
    after a 0 are used; without it, they are measured at 0.36 and 0.64 V
    first. Each decision follows a 0, with its input set about the
    comparator's own threshold after a 0, on both sides. t_lsb is the slower
    side at v_lsb, and tau_regen the slope of the mean of both sides against
    ln(v), which takes out a small error of the threshold.
    """
    if offset is None:
        offset = offsets(folder)
    name = "comp_regeneration"
    write_settings(folder, name, {"cm_low": offset["cm_low"], "cm_high": offset["cm_high"],
                                  "th_low": offset["after_zero_low"],
                                  "th_high": offset["after_zero_high"],
                                  "v_lsb": v_lsb, "v_small": v_small})
    cases = ["lsb_pos", "lsb_neg", "small_pos", "small_neg"]
    expect = [f"t_{case}" for case in cases] + [f"split_{case}" for case in cases]
    expect += [f"{figure}_{mode}" for figure in ("t_int", "noise") for mode in ("low", "high")]
    figures = spice.run_deck(REGENERATION_BODY, folder, name, expect)

    for case in cases:
        if (figures[f"split_{case}"] > 0) != case.endswith("pos"):
            raise SpiceError(f"{name}: the {case.replace('_', ' ')} input decided the wrong way")
        if not figures[f"t_{case}"] > 0:
            raise SpiceError(f"{name}: t_{case} is {figures[f't_{case}']:.4g} s")
    large = [figures["t_lsb_pos"], figures["t_lsb_neg"]]
    small = [figures["t_small_pos"], figures["t_small_neg"]]
    try:
        tau = regeneration(float(np.mean(large)), float(np.mean(small)), v_lsb, v_small)
    except ValueError as error:
        raise SpiceError(f"{name}: {error}") from error
    return {
        "t_lsb": worst(large),
        "tau_regen": tau,
        "t_small": worst(small),
        "noise_low": figures["noise_low"],
        "noise_high": figures["noise_high"],
        "t_int_low": figures["t_int_low"],
        "t_int_high": figures["t_int_high"],
    }


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def worst(values):
    """The longest of a set of delays."""
    values = list(values)
    if not values:
        raise ValueError("no delay to pick from")
    return float(max(values))


def edges(wave, name, direction, level, after=None, before=None):
    return crossings(wave["time"], wave[name], level, direction, after, before)


def toggles(wave, name, level, after, before):
    """Every crossing of level, either way, in time order."""
    both = np.concatenate([edges(wave, name, 1, level, after, before),
                           edges(wave, name, -1, level, after, before)])
    return np.sort(both)


def last_edge(wave, names, level, after, before):
    """Latest crossing of any of names in a window, and how many there were."""
    found = np.concatenate([toggles(wave, name, level, after, before) for name in names])
    if found.size == 0:
        return None, 0
    return float(found.max()), int(found.size)


def loop_timing(wave, level):
    """Loop delays of one conversion, each the worst over its cycles.

    A cycle counts as decided when valid rises while clk is high. The delays
    after valid are taken over decided cycles only; the first seven rdy edges
    must each be followed by exactly one dacgo edge and a control edge.
    """
    sampled = edges(wave, "samp_d", -1, level)
    if sampled.size != 1:
        raise WaveformError(f"samp_d fell {sampled.size} times, expected once")
    t_sampled = sampled[0]
    done = edges(wave, "done", 1, level, after=t_sampled)
    if done.size != 1:
        raise WaveformError(f"done rose {done.size} times, expected once")
    t_done = done[0]

    rises = edges(wave, "clk", 1, level, t_sampled, t_done)
    falls = edges(wave, "clk", -1, level, t_sampled, t_done)
    ready = edges(wave, "rdy", 1, level, t_sampled, t_done)
    for what, found in (("clk rises", rises), ("clk falls", falls), ("rdy rises", ready)):
        if found.size != BITS:
            raise WaveformError(f"{found.size} {what} before done, expected {BITS}")
    if (np.any(falls < rises) or np.any(ready < falls) or np.any(falls[:-1] > rises[1:])
            or np.any(ready[:-1] > rises[1:])):
        raise WaveformError("clk and rdy edges are out of order")

    decide, clk_fall, rdy = [], [], []
    for rise, fall, strobe in zip(rises, falls, ready):
        valid = edges(wave, "valid", 1, level, rise, fall)
        if valid.size > 1:
            raise WaveformError(f"valid rose {valid.size} times in the cycle from {rise:.4g} s")
        if valid.size == 1:
            decide.append(valid[0] - rise)
            clk_fall.append(fall - valid[0])
            rdy.append(strobe - valid[0])
    if not decide:
        raise WaveformError("no cycle was decided, every one timed out")

    logic, logic_control, wait, settle, periods = [], [], [], [], []
    extra = 0
    for index in range(BITS - 1):
        start, end = ready[index], rises[index + 1]
        strobe = toggles(wave, "dacgo", level, start, end)
        if strobe.size != 1:
            raise WaveformError(f"dacgo changed {strobe.size} times between rdy {index + 1} and "
                                "the next clk rise, expected once")
        control, count = last_edge(wave, CONTROLS, level, start, end)
        if control is None:
            raise WaveformError(f"no control changed between rdy {index + 1} and the next clk rise")
        extra += count - 1
        logic.append(strobe[0] - start)
        logic_control.append(control - start)
        wait.append(end - strobe[0])
        settle.append(end - control)
        periods.append(rises[index + 1] - rises[index])

    return {
        "t_start": float(rises[0] - t_sampled),
        "t_clk_fall": worst(clk_fall),
        "t_rdy": worst(rdy),
        "t_logic": worst(logic),
        "t_logic_bits": [float(value) for value in logic],
        "t_logic_control": worst(logic_control),
        "t_wait": worst(wait),
        "t_settle_min": float(min(settle)),
        "t_store": float(t_done - ready[-1]),
        "t_decide_max": worst(decide),
        "bit_cycle": worst(periods),
        "t_conversion": float(t_done - t_sampled),
        "cycles_decided": float(len(decide)),
        "control_glitches": float(extra),
    }


# ------------------------------------------------------------------------------
# Loop timing
# ------------------------------------------------------------------------------
def cycle(folder, code=4, vin=CONVERSION_VIN):
    """Loop delays (s) of one conversion at a timeout code, and the timeout itself.

    The conversion runs the drawn clock generator and comparator with the
    logic netlist and both CDAC halves. bit_cycle is the longest measured
    clk-to-clk period, and bit_cycle_parts the sum of the worst decision in
    this run and the worst rdy, logic and wait delays, which bounds it.
    """
    if code not in range(8):
        raise ValueError(f"timeout code {code} is not 0..7")
    level = spice.corner_parameter("vdd") / 2

    name = "clk_conversion"
    write_settings(folder, name, {"code": code, "vin": vin, "t_run": CONVERSION_RUN})
    clear_tables(folder, f"{name}.txt")
    figures = spice.run_deck(CONVERSION_BODY, folder, name, ["t_last"], includes=(LOGIC_NETLIST,))
    wave = table(os.path.join(folder, f"{name}.txt"), CONVERSION_NAMES, figures["t_last"])
    try:
        result = loop_timing(wave, level)
    except (ValueError, WaveformError) as error:
        raise SpiceError(f"{name}: {error}") from error

    name = "clk_timeout"
    write_settings(folder, name, {"code": code, "t_run": TIMEOUT_RUN})
    figures = spice.run_deck(TIMEOUT_BODY, folder, name, ["t_timeout"])
    if not figures["t_timeout"] > 0:
        raise SpiceError(f"{name}: t_timeout is {figures['t_timeout']:.4g} s")
    result["t_timeout"] = figures["t_timeout"]
    result["bit_cycle_parts"] = (result["t_decide_max"] + result["t_rdy"] + result["t_logic"]
                                 + result["t_wait"])
    return result


def budget(timing):
    """Bit cycle and conversion time from the loop delays and 1 LSB decisions.

    A bit cycle is the decision, valid to rdy, rdy to dacgo and the DAC wait;
    bit_cycle_model takes the slowest rdy to dacgo. The conversion (samp_d
    falling to done) is the start wait, seven bit cycles with each one's own
    rdy to dacgo, then the last decision and rdy, and the store.
    """
    fixed = timing["t_lsb"] + timing["t_rdy"] + timing["t_wait"]
    logic = timing.get("t_logic_bits") or [timing["t_logic"]] * (BITS - 1)
    if len(logic) != BITS - 1:
        raise ValueError(f"{len(logic)} rdy to dacgo delays, expected {BITS - 1}")
    conversion = (timing["t_start"] + (BITS - 1) * fixed + sum(logic) + timing["t_lsb"]
                  + timing["t_rdy"] + timing["t_store"])
    return {"bit_cycle_model": fixed + timing["t_logic"], "t_conversion_model": conversion}


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
PARTS = ["offsets", "decision", "cycle"]

# Printed name and scale of every figure
PRINTED = {
    "cm_low": ("cm_low_v", 1), "cm_high": ("cm_high_v", 1),
    "offset_low": ("offset_low_mv", 1e3), "offset_high": ("offset_high_mv", 1e3),
    "memory_low": ("memory_low_mv", 1e3), "memory_high": ("memory_high_mv", 1e3),
    "after_zero_low": ("after_zero_low_mv", 1e3), "after_zero_high": ("after_zero_high_mv", 1e3),
    "t_lsb": ("t_lsb_ns", 1e9), "tau_regen": ("tau_regen_ps", 1e12),
    "t_small": ("t_small_ns", 1e9),
    "noise_low": ("noise_low_mv", 1e3), "noise_high": ("noise_high_mv", 1e3),
    "t_int_low": ("t_int_low_ns", 1e9), "t_int_high": ("t_int_high_ns", 1e9),
    "cycles_decided": ("cycles_decided", 1), "control_glitches": ("control_glitches", 1),
}


def printed(key, value):
    label, scale = PRINTED.get(key, (f"{key}_ns", 1e9))
    return f"{label} = {value * scale:.6g}"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.loop")
    parser.add_argument("parts", nargs="*", metavar="part",
                        help=f"any of {', '.join(PARTS)}; all when none is given")
    parser.add_argument("--common-modes", nargs=2, type=float, default=[CM_LOW, CM_HIGH])
    parser.add_argument("--code", type=int, default=4)
    options = parser.parse_args(argv)
    unknown = [part for part in options.parts if part not in PARTS]
    if unknown:
        parser.error(f"unknown part {', '.join(unknown)}")
    parts = options.parts or PARTS

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("model.loop: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = os.path.join(folder, "loop")
    figures = {}
    offset = None
    try:
        for part in PARTS:
            if part not in parts:
                continue
            start = cpu_seconds()
            if part == "offsets":
                offset = offsets(folder, tuple(options.common_modes))
                found = offset
            elif part == "decision":
                found = decision(folder, offset)
            else:
                found = cycle(folder, options.code)
            figures.update(found)
            print(f"{part}_cpu_s = {cpu_seconds() - start:.3g}")
        if "t_lsb" in figures and "t_rdy" in figures:
            figures.update(budget(figures))
    except (SpiceError, ValueError) as error:
        print(f"model.loop: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(printed(f"{key}_d{BITS - 1 - index}", item))
        else:
            print(printed(key, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
