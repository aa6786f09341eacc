# ==============================================================================
# slice_post.py -- figures of one slice conversion
# ==============================================================================

import numpy as np

from model.transfer import code_of_bits, full_scale, ideal_code
from model.waveform import WaveformError, crossings, first_crossing, value_at

T_STOP = 113e-9
T_SAMPLE = 15e-9
T_PERIOD = 100e-9
BEFORE = 10e-12
TRACKED = 1e-9
SETTLE_STEP = 300e-12
SETTLE_FLOOR = 0.02
SETTLE_TARGET = 0.25
BIT_NAMES = [f"v(d{bit})" for bit in range(7, -1, -1)]
NAMES = ["v(samp)", "v(xdut.samp_d)", "v(xdut.clk)", "v(xdut.rdy)", "v(xdut.valid)",
         "v(xdut.outp)", "v(xdut.outn)", "v(xdut.topp)", "v(xdut.topn)",
         "v(vrefp)", "v(vrefn)", "v(done)", "v(xdut.dacgo)"] + BIT_NAMES
SAMPLE_NAMES = ["v(samp)", "v(xdut.samp_d)", "v(xdut.topp)", "v(xdut.topn)", "v(vinp)", "v(vinn)"]


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def settling_left(time, value, at, step, floor):
    """Error still to settle at time at, from three samples step apart.

    The slice takes the samples 300 ps apart. At 150 ps the solver's
    step-to-step wiggle (a few hundredths of an LSB at ff_hot) is as large as
    the tail's own change, and a plate 0.06 LSB from its end read 1.2 LSB.

    The last two changes of a first-order tail shrink by a fixed ratio r, so
    the error left is the last change times r / (1 - r). Where the samples do
    not decay (r outside 0..1), or the first change is under floor, the last
    change itself is returned. The floor keeps the solver's step-to-step
    wiggle on a settled plate (a few thousandths of an LSB) from being
    extrapolated as if it were a slow tail.
    """
    early, middle, late = (value_at(time, value, at - index * step) for index in (2, 1, 0))
    first, last = middle - early, late - middle
    if abs(first) < floor:
        return last
    ratio = last / first
    if 0.0 < ratio < 1.0:
        return -last * ratio / (1.0 - ratio)
    return last


def settle_time(time, value, start, end, tolerance):
    """Time after start from which value stays within tolerance of its value at end.

    Zero where the value is already within the band at start.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveformError(f"no samples between {start:.4g} s and {end:.4g} s")
    final = value_at(time, value, end)
    outside = time[inside][np.abs(value[inside] - final) > tolerance]
    if outside.size == 0:
        return 0.0
    return float(outside[-1] - start)


def sample_gain(wave, vdd):
    """Held differential just before samp_d falls, over the input tracked before the edge.

    The input is read TRACKED ahead of the sampling edge, because the gates'
    charge kicks the input pins back through the source impedance as they turn
    off, and the pins have not recovered when the plates are read.
    """
    time = wave["time"]
    t_samp = first_crossing(time, wave["v(samp)"], vdd / 2, -1, after=1e-9, what="sampling edge")
    t_held = first_crossing(time, wave["v(xdut.samp_d)"], vdd / 2, -1, after=t_samp - 1e-9,
                            what="samp_d fall") - BEFORE
    t_tracked = t_samp - TRACKED
    held = value_at(time, wave["v(xdut.topp)"], t_held) - value_at(time, wave["v(xdut.topn)"], t_held)
    applied = value_at(time, wave["v(vinp)"], t_tracked) - value_at(time, wave["v(vinn)"], t_tracked)
    if abs(applied) < 0.05:
        raise WaveformError(f"the gain run applies {applied:.4f} V, too little to read a gain")
    return held / applied


def measure(wave, vin, vdd, gain=1.0):
    """Figures of one conversion from its waveforms.

    gain is the sampler's held-over-input gain, so the input-referred full scale
    is the charge-measured one divided by it.
    """
    time = wave["time"]
    half = vdd / 2

    def edges(name, direction, after=None, before=None):
        return crossings(time, wave[name], half, direction, after, before)

    def at(name, when):
        return value_at(time, wave[name], when)

    # sampling edge and conversion time
    t_samp = first_crossing(time, wave["v(samp)"], half, -1, after=1e-9, what="sampling edge")
    t_next = t_samp + T_PERIOD - 13e-9
    t_samp_d = first_crossing(time, wave["v(xdut.samp_d)"], half, -1, after=t_samp - 1e-9,
                              what="samp_d fall")
    t_done = first_crossing(time, wave["v(done)"], half, 1, after=t_samp, before=t_next,
                            what="done within the period")

    # code, read 1 ns after done, every bit at a clean level
    t_read = t_done + 1e-9
    bits = []
    for name in BIT_NAMES:
        level = at(name, t_read)
        if 0.2 * vdd < level < 0.8 * vdd:
            raise WaveformError(f"{name} is {level:.3f} V at the read, not a logic level")
        bits.append(level > half)
    code = code_of_bits(bits)

    # clock cycles
    rises = edges("v(xdut.clk)", 1, after=t_samp_d, before=t_done)
    falls = edges("v(xdut.clk)", -1, after=t_samp_d, before=t_done + 1e-9)
    ready = edges("v(xdut.rdy)", 1, after=t_samp_d, before=t_done + 1e-9)
    if rises.size != 8 or falls.size != 8 or ready.size != 8:
        raise WaveformError(f"{rises.size} clk rises, {falls.size} falls and {ready.size} rdy "
                            "rises before done, expected 8 of each")
    if np.any(falls < rises) or np.any(falls[:-1] > rises[1:]) or np.any(ready < falls):
        raise WaveformError("clk and rdy edges are out of order")
    evaluation = falls - rises

    # rdy to the dacgo edge of each of the first seven decisions
    strobes, dacgo_edges = [], []
    for index, strobe in enumerate(ready[:7]):
        toggles = np.concatenate([edges("v(xdut.dacgo)", 1, strobe, rises[index + 1]),
                                  edges("v(xdut.dacgo)", -1, strobe, rises[index + 1])])
        if toggles.size != 1:
            raise WaveformError(f"dacgo changed {toggles.size} times between rdy {index + 1} and "
                                "the next clk rise, expected once")
        strobes.append(toggles[0] - strobe)
        dacgo_edges.append(toggles[0])

    # attenuation by charge, comparator in reset
    t_held = t_samp_d - BEFORE
    t_step = rises[0] - BEFORE
    step = at("v(vrefp)", t_held) - at("v(vrefn)", t_step)
    alpha_p = (at("v(xdut.topp)", t_held) - at("v(xdut.topp)", t_step)) / step
    alpha_n = (at("v(xdut.topn)", t_held) - at("v(xdut.topn)", t_step)) / step
    alpha = (alpha_p + alpha_n) / 2
    fs_charge = full_scale(alpha, at("v(vrefp)", t_held), at("v(vrefn)", t_held))
    fs = fs_charge / gain
    ideal = ideal_code(vin, fs)
    lsb = fs_charge / 256
    held = at("v(xdut.topp)", t_held) - at("v(xdut.topn)", t_held)

    # DAC settling left at each clk rise after a DAC update
    diff = wave["v(xdut.topp)"] - wave["v(xdut.topn)"]
    settle = [settling_left(time, diff, rise - BEFORE, SETTLE_STEP, SETTLE_FLOOR * lsb) / lsb
              for rise in rises]

    # time each group's step needs from its dacgo edge to come within the
    # design target of the value it has at the next clk rise
    need = [settle_time(time, diff, start, rises[index + 1] - BEFORE, SETTLE_TARGET * lsb)
            for index, start in enumerate(dacgo_edges)]

    # latch output settled ahead of rdy
    margins = []
    for rise, strobe in zip(rises, ready):
        changes = np.concatenate([edges("v(xdut.outp)", 1, rise, strobe),
                                  edges("v(xdut.outp)", -1, rise, strobe),
                                  edges("v(xdut.outn)", 1, rise, strobe),
                                  edges("v(xdut.outn)", -1, rise, strobe)])
        if changes.size:
            margins.append(strobe - changes.max())

    figures = {
        "t_conv_ns": (t_done - t_samp) * 1e9,
        "code": code,
        "ideal_code": ideal,
        "code_error_lsb": abs(code - ideal),
        "alpha": alpha,
        "alpha_p": alpha_p,
        "alpha_n": alpha_n,
        "fs_charge_vpp": fs_charge,
        "fs_in_vpp": fs,
        "sample_gain": gain,
        "sampled_error_lsb": (held - vin) / lsb,
        "start_wait_ns": (rises[0] - t_samp) * 1e9,
        "eval_max_ns": evaluation.max() * 1e9,
        "rdy_dacgo_max_ns": max(strobes) * 1e9,
        "dac_settle_max_lsb": float(np.max(np.abs(settle))),
    }
    for index, value in enumerate(evaluation):
        figures[f"eval_d{7 - index}_ns"] = value * 1e9
    for index, value in enumerate(settle):
        figures[f"dac_settle_d{7 - index}_lsb"] = value
    for index, value in enumerate(need):
        figures[f"dac_need_g{6 - index}_ns"] = value * 1e9
    figures["dac_wait_min_ns"] = min(rise - edge for rise, edge in zip(rises[1:], dacgo_edges)) * 1e9
    if margins:
        figures["outp_margin_ns"] = min(margins) * 1e9
    return figures


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def print_figures(figures):
    """Every figure as 'name = value', and a note where the outp margin is missing."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if "outp_margin_ns" not in figures:
        print("note: the SR latch output did not change in any cycle, so no outp margin")


# ------------------------------------------------------------------------------
# Code width
# ------------------------------------------------------------------------------
def code_width(codes, code, step):
    """Width of code (in the grid's unit) from the codes of an ascending input grid.

    Each grid point stands for step of input, so the width is the number of
    points that convert to code times step, within one step. The grid must
    start below code and end above it, and every conversion must have given a
    code.
    """
    values = [float(value) for value in codes]
    if len(values) < 3:
        raise ValueError(f"{len(values)} grid points, too few for a code width")
    if step <= 0:
        raise ValueError("the grid step must be positive")
    bad = [value for value in values if value != int(value) or not 0 <= value <= 255]
    if bad:
        raise ValueError(f"the grid holds {bad[0]:g}, not a code")
    if not (values[0] < code and values[-1] > code):
        raise ValueError(f"the grid runs from code {values[0]:g} to {values[-1]:g} and does not "
                         f"span code {code}")
    return sum(value == code for value in values) * step
