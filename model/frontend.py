# ==============================================================================
# frontend.py -- sampler and CDAC parameters from block runs
# ==============================================================================

import os
import resource
import sys

import numpy as np

from model.spice import SpiceError, corner_parameter, run_deck
from model.waveform import WaveformError, first_crossing, read_wrdata, value_at

CAPACITANCE      = "benches/model/frontend_capacitance.sp"
HELD             = "benches/model/sampler_held.sp"
FEEDTHROUGH      = "benches/model/sampler_feedthrough.sp"
SINE             = "benches/model/sampler_sine.sp"
UNITS            = "benches/model/cdac_units.sp"
MSB              = "benches/model/cdac_msb.sp"

# bit groups from 1 to 64 units, then the dummy unit
GROUPS           = ("0", "1", "2", "3", "4", "5", "6")
DUMMY            = "d"
BITS             = 8

TRACKING_LSB     = 4.1e-3
QUIET            = 1e-9
EDGE_GUARD       = 0.1e-9
SINE_SETTLE      = 2e-9
SINE_GRID        = 0.02
SINE_SPAN        = 0.24
SLOPE_FLOOR      = 0.2
SETTLE_FROM      = 2.0e-9
SETTLE_FLOOR     = 1e-4
SINE_FREQUENCIES = (4.9e6, 39e6)


# ------------------------------------------------------------------------------
# Charge and capacitance
# ------------------------------------------------------------------------------
def step_charge(time, charge, t_step, t_end, quiet=QUIET):
    """Charge that a step delivers between t_step and t_end, leakage removed.

    The leakage is the mean drift of the charge over the quiet window that
    ends at t_step and the one that ends at t_end, so both must be still.
    """
    before = (value_at(time, charge, t_step) - value_at(time, charge, t_step - quiet)) / quiet
    after = (value_at(time, charge, t_end) - value_at(time, charge, t_end - quiet)) / quiet
    drift = 0.5 * (before + after) * (t_end - t_step)
    return value_at(time, charge, t_end) - value_at(time, charge, t_step) - drift


def step_capacitance(time, charge, voltage, t_step, t_end, coupled=False, quiet=QUIET):
    """Capacitance from the charge that a held node takes when a voltage steps.

    With coupled false the held node is the one stepped (C = Q / dV). With
    coupled true the voltage is another node's, and the charge flows the
    opposite way (C = -Q / dV).
    """
    delta = value_at(time, voltage, t_end) - value_at(time, voltage, t_step)
    if abs(delta) < 1e-3:
        raise WaveformError(f"the step at {t_step:.4g} s moved its node by {delta:.3g} V only")
    delivered = step_charge(time, charge, t_step, t_end, quiet)
    return (-delivered if coupled else delivered) / delta


def group_capacitances(charge, bottoms, least_swing=0.1):
    """Capacitance of each group from a held top plate's charge and its bottom plates.

    charge holds the charge delivered to the top plate at each time point,
    bottoms one column of bottom-plate voltage a group. With the top plate
    held, dQ = -sum(C_k dV_k) at every point, which is solved by least squares,
    so the groups need not settle between their steps.
    """
    charge = np.asarray(charge, dtype=float)
    bottoms = np.asarray(bottoms, dtype=float)
    if bottoms.ndim != 2 or bottoms.shape[0] != charge.size:
        raise WaveformError("the bottom plates and the charge hold different numbers of points")
    moved = bottoms - bottoms[0]
    swing = np.max(np.abs(moved), axis=0)
    still = np.nonzero(swing < least_swing)[0]
    if still.size:
        raise WaveformError(f"group column {int(still[0])} moved by {swing[still[0]]:.3g} V only")
    delivered = charge - charge[0]
    solution, _, rank, _ = np.linalg.lstsq(-moved, delivered, rcond=None)
    if rank < bottoms.shape[1]:
        raise WaveformError("the group steps cannot be told apart")
    misfit = np.sqrt(np.mean((-moved @ solution - delivered) ** 2))
    if misfit > 1e-3 * np.sqrt(np.mean(delivered ** 2)):
        raise WaveformError(f"the charge does not follow the bottom plates ({misfit:.3g} C rms misfit)")
    return solution


def attenuation(c_dac_p, c_dac_n, c_top_p, c_top_n):
    """alpha of each half, and the smaller as alpha."""
    alpha_p = c_dac_p / c_top_p
    alpha_n = c_dac_n / c_top_n
    return {"alpha_p": alpha_p, "alpha_n": alpha_n, "alpha": min(alpha_p, alpha_n)}


# ------------------------------------------------------------------------------
# Tracking and settling
# ------------------------------------------------------------------------------
def lag_time_constant(time, v_in, v_top, grid, half_width, slope_floor=SLOPE_FLOOR):
    """Time constant of a first-order lag, tau(v) = (v_in - v_top) / (dv_top/dt).

    Each grid point takes the samples whose input lies within half_width of
    it and whose slope is at least slope_floor of the largest, and fits tau
    by least squares, so that points near a peak, where both terms vanish,
    carry little weight.
    """
    slope = np.gradient(v_top, time)
    lag = v_in - v_top
    steep = np.abs(slope) >= slope_floor * np.max(np.abs(slope))
    tau = []
    for level in grid:
        chosen = steep & (np.abs(v_in - level) <= half_width)
        if not np.any(chosen):
            raise WaveformError(f"no steep samples near {level:.3f} V")
        tau.append(float(np.sum(lag[chosen] * slope[chosen]) / np.sum(slope[chosen] ** 2)))
    return np.array(tau)


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise WaveformError("no values to search")
    return float(values[np.argmax(np.abs(values))])


def settling_time_constant(time, value, t_edge, t_final, floor=SETTLE_FLOOR):
    """Time constant of the exponential tail of a step that starts at t_edge.

    The tail is taken after the error's last change of sign, from its largest
    value there down to floor times the step, and fitted as a line in log.
    """
    final = value_at(time, value, t_final)
    start = value_at(time, value, t_edge)
    step = final - start
    if abs(step) < 1e-3:
        raise WaveformError(f"the step at {t_edge:.4g} s moved by {step:.3g} V only")
    window = (time > t_edge) & (time <= t_final)
    t = time[window]
    error = value[window] - final
    above = np.abs(error) >= floor * abs(step)
    if not np.any(above):
        raise WaveformError("the step settles before its first point")
    last = np.nonzero(above)[0][-1]
    t, error = t[:last + 1], error[:last + 1]
    changes = np.nonzero(np.sign(error[1:]) != np.sign(error[:-1]))[0]
    begin = changes[-1] + 1 if changes.size else 0
    begin += int(np.argmax(np.abs(error[begin:])))
    if t.size - begin < 3:
        raise WaveformError("the settling tail holds too few points for a fit")
    slope = np.polyfit(t[begin:], np.log(np.abs(error[begin:])), 1)[0]
    if slope >= 0:
        raise WaveformError("the settling tail does not decay")
    return -1.0 / slope


def settling_left(time, value, t_from, t_final):
    """Largest error against the final value from t_from on, with its sign."""
    final = value_at(time, value, t_final)
    window = (time >= t_from) & (time <= t_final)
    return largest_magnitude(np.append(value[window], value_at(time, value, t_from)) - final)


# ------------------------------------------------------------------------------
# Run output
# ------------------------------------------------------------------------------
def series(figures, name, count):
    """Figures name_0 .. name_{count-1} as a list."""
    missing = [f"{name}_{index}" for index in range(count) if f"{name}_{index}" not in figures]
    if missing:
        raise SpiceError(f"the run printed no {', '.join(missing)}")
    return [figures[f"{name}_{index}"] for index in range(count)]


def table(folder, name, columns, t_stop):
    return read_wrdata(os.path.join(folder, f"{name}.dat"), columns, t_stop)


# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------
def capacitances(folder):
    """Top-plate capacitances by charge, the comparator in reset and evaluating."""
    timing = run_deck(CAPACITANCE, folder, "frontend_capacitance",
                      ["t_bottom", "t_slot", "t_clk", "t_stop"])
    meters = ["v(qtopp)", "v(qtopn)", "v(qsmpp)", "v(qsmpn)", "v(qdac)"]
    plates = ["v(topp)", "v(topn)", "v(smpp)", "v(smpn)", "v(dac)"]
    bottoms = ["v(xdacp.db6)", "v(xdacn.db6)", "v(xdac.db6)"]
    wave = table(folder, "frontend_capacitance", meters + plates + bottoms, timing["t_stop"])
    time = wave["time"]
    slot = timing["t_slot"]

    # one step a slot: bottoms, p reset, n reset, clk, p evaluating, n evaluating
    starts = [timing["t_bottom"] + index * slot for index in range(6)]
    bottom, reset_p, reset_n, _, eval_p, eval_n = starts

    def capacitance(meter, node, start, coupled=False):
        charge = wave[meter] * 1e-12
        return step_capacitance(time, charge, wave[node], start, start + slot - EDGE_GUARD, coupled)

    found = {
        "c_dac_p": capacitance("v(qtopp)", "v(xdacp.db6)", bottom, coupled=True),
        "c_dac_n": capacitance("v(qtopn)", "v(xdacn.db6)", bottom, coupled=True),
        "c_top_p": capacitance("v(qtopp)", "v(topp)", reset_p),
        "c_top_n": capacitance("v(qtopn)", "v(topn)", reset_n),
        "c_top_eval_p": capacitance("v(qtopp)", "v(topp)", eval_p),
        "c_top_eval_n": capacitance("v(qtopn)", "v(topn)", eval_n),
        "c_coupling": capacitance("v(qtopn)", "v(topp)", reset_p, coupled=True),
        "c_sampler_p": capacitance("v(qsmpp)", "v(smpp)", reset_p),
        "c_sampler_n": capacitance("v(qsmpn)", "v(smpn)", reset_n),
    }
    cdac_alone = capacitance("v(qdac)", "v(dac)", reset_p)
    found["c_cdac_parasitic"] = cdac_alone - capacitance("v(qdac)", "v(xdac.db6)", bottom, coupled=True)

    # the comparator is what the front end holds beyond its other blocks
    for side in ("p", "n"):
        others = found[f"c_dac_{side}"] + found["c_cdac_parasitic"] + found[f"c_sampler_{side}"]
        found[f"c_comparator_reset_{side}"] = found[f"c_top_{side}"] - others
        found[f"c_comparator_eval_{side}"] = found[f"c_top_eval_{side}"] - others
    for item in ("c_sampler", "c_comparator_reset", "c_comparator_eval"):
        found[item] = 0.5 * (found[f"{item}_p"] + found[f"{item}_n"])

    found.update(attenuation(found["c_dac_p"], found["c_dac_n"], found["c_top_p"], found["c_top_n"]))
    return found


def unit_capacitances(folder):
    """Capacitance of every bit group and the dummy of both halves, from one run."""
    timing = run_deck(UNITS, folder, "cdac_units", ["t_first", "t_slot", "t_stop"])
    order = GROUPS + (DUMMY,)
    columns = ["v(qtopp)", "v(qtopn)"]
    columns += [f"v(xdac{side}.db{group})" for side in ("p", "n") for group in order]
    wave = table(folder, "cdac_units", columns, timing["t_stop"])

    found = {}
    for side in ("p", "n"):
        bottoms = np.column_stack([wave[f"v(xdac{side}.db{group})"] for group in order])
        solved = group_capacitances(wave[f"v(qtop{side})"] * 1e-12, bottoms)
        found[f"units_{side}"] = [float(value) for value in solved[:-1]]
        found[f"dummy_{side}"] = float(solved[-1])
    return found


# ------------------------------------------------------------------------------
# Sampler
# ------------------------------------------------------------------------------
def held_transfer(folder):
    """Held differential against the differential input, read as in the slice."""
    figures = run_deck(HELD, folder, "sampler_held", ["inputs"])
    count = int(figures["inputs"])
    if count < 2 or count != figures["inputs"]:
        raise SpiceError(f"the held run names {figures['inputs']} inputs")
    return {
        "vin": series(figures, "vin", count),
        "held": series(figures, "held", count),
        "held_p": series(figures, "held_p", count),
        "held_n": series(figures, "held_n", count),
        "samp_d_delay": float(max(series(figures, "samp_d_delay", count))),
    }


def feedthrough(folder):
    """Held top plates' change per volt of each input once the gates are off."""
    timing = run_deck(FEEDTHROUGH, folder, "sampler_feedthrough", ["t_step_p", "t_step_n", "t_stop"])
    wave = table(folder, "sampler_feedthrough",
                 ["v(topp)", "v(topn)", "v(vinp_ideal)", "v(vinn_ideal)"], timing["t_stop"])
    time = wave["time"]
    settle = timing["t_step_n"] - timing["t_step_p"] - EDGE_GUARD

    def gain(output, source, start):
        moved = value_at(time, wave[source], start + settle) - value_at(time, wave[source], start)
        if abs(moved) < 1e-3:
            raise WaveformError(f"{source} did not step at {start:.4g} s")
        change = value_at(time, wave[output], start + settle) - value_at(time, wave[output], start)
        return change / moved

    found = {
        "feedthrough_p": gain("v(topp)", "v(vinp_ideal)", timing["t_step_p"]),
        "cross_n": gain("v(topn)", "v(vinp_ideal)", timing["t_step_p"]),
        "feedthrough_n": gain("v(topn)", "v(vinn_ideal)", timing["t_step_n"]),
        "cross_p": gain("v(topp)", "v(vinn_ideal)", timing["t_step_n"]),
    }
    found["residue_per_vinp"] = found["feedthrough_p"] - found["cross_n"]
    found["residue_per_vinn"] = found["cross_p"] - found["feedthrough_n"]
    return found


def sampler_sine(folder, frequency):
    """Each side's tracking time constant against its input, from a sine run."""
    if not frequency > 0:
        raise ValueError(f"frequency {frequency} is not positive")
    figures = run_deck(SINE, folder, "sampler_sine", ["frequency", "t_stop"],
                       params={"frequency": float(frequency)})
    if abs(figures["frequency"] - frequency) > 1e-6 * frequency:
        raise SpiceError(f"the sine ran at {figures['frequency']:.6g} Hz, not {frequency:.6g} Hz")
    wave = table(folder, "sampler_sine",
                 ["v(topp)", "v(topn)", "v(vinp_ideal)", "v(vinn_ideal)"], figures["t_stop"])

    vin_cm = corner_parameter("vin_cm")
    tracking = wave["time"] >= SINE_SETTLE
    time = wave["time"][tracking]
    inputs = {side: wave[f"v(vin{side}_ideal)"][tracking] for side in ("p", "n")}
    plates = {side: wave[f"v(top{side})"][tracking] for side in ("p", "n")}

    steps = int(round(SINE_SPAN / SINE_GRID))
    grid = vin_cm + SINE_GRID * np.arange(-steps, steps + 1)
    found = {"frequency": frequency, "v": [float(level) for level in grid]}
    for side in ("p", "n"):
        tau = lag_time_constant(time, inputs[side], plates[side], grid, SINE_GRID / 2)
        found[f"tau_{side}"] = [float(value) for value in tau]
    error = (inputs["p"] - inputs["n"]) - (plates["p"] - plates["n"])
    found["tracking_error_lsb"] = abs(largest_magnitude(error)) / TRACKING_LSB
    return found


# ------------------------------------------------------------------------------
# CDAC settling
# ------------------------------------------------------------------------------
def dac_settling(folder):
    """MSB step of each half: settling time constant and what is left after 2.0 ns."""
    timing = run_deck(MSB, folder, "cdac_msb",
                      ["t_bottom", "t_msb_p", "t_msb_n", "t_stop", "v_supply"])
    wave = table(folder, "cdac_msb",
                 ["v(topp)", "v(topn)", "v(msbp)", "v(msbn)", "v(vrefp)", "v(vrefn)"], timing["t_stop"])
    time = wave["time"]
    half = 0.5 * timing["v_supply"]
    span = value_at(time, wave["v(vrefp)"] - wave["v(vrefn)"], timing["t_bottom"] - EDGE_GUARD)

    found = {}
    alphas = []
    ends = {"p": timing["t_msb_n"] - EDGE_GUARD, "n": timing["t_stop"] - EDGE_GUARD}
    for side in ("p", "n"):
        plate = wave[f"v(top{side})"]
        held = value_at(time, plate, timing["t_bottom"] - EDGE_GUARD)
        dropped = value_at(time, plate, timing["t_msb_p"] - EDGE_GUARD)
        alphas.append((held - dropped) / span)

        edge = first_crossing(time, wave[f"v(msb{side})"], half, -1,
                              after=timing[f"t_msb_{side}"] - EDGE_GUARD, what=f"{side}-side MSB edge")
        step = value_at(time, plate, ends[side]) - value_at(time, plate, edge)
        left = settling_left(time, plate, edge + SETTLE_FROM, ends[side])
        found[f"tau_{side}"] = settling_time_constant(time, plate, edge, ends[side])
        found[f"settle_fraction_{side}"] = abs(left / step)
        found[f"settle_left_{side}_v"] = abs(left)

    found["lsb_v"] = 2.0 * 0.5 * sum(alphas) * span / 2 ** BITS
    for side in ("p", "n"):
        found[f"settle_error_{side}_lsb"] = found[f"settle_left_{side}_v"] / found["lsb_v"]
    return found


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------
def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def printable(prefix, found):
    for name, value in found.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            for index, item in enumerate(value):
                yield f"{prefix}{name}_{index}", float(item)
        else:
            yield f"{prefix}{name}", float(value)


def sine_label(frequency):
    return f"sine_{frequency / 1e6:g}mhz".replace(".", "p")


def main():
    base = os.environ.get("SIGNOFF_DIR")
    if not base:
        print("frontend: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = os.path.join(base, "frontend")
    jobs = [("", capacitances, (folder,)),
            ("", held_transfer, (folder,)),
            ("", unit_capacitances, (folder,)),
            ("", feedthrough, (folder,)),
            ("", dac_settling, (folder,))]
    for frequency in SINE_FREQUENCIES:
        label = sine_label(frequency)
        jobs.append((f"{label}_", sampler_sine, (os.path.join(folder, label), frequency)))

    try:
        for prefix, function, arguments in jobs:
            spent = children_seconds()
            found = function(*arguments)
            for name, value in printable(prefix, found):
                print(f"{name} = {value:.6g}")
            print(f"cpu_{prefix or function.__name__ + '_'}s = {children_seconds() - spent:.3g}")
    except (SpiceError, WaveformError, ValueError) as error:
        print(f"frontend: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
