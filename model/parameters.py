# ==============================================================================
# parameters.py -- model parameters from block runs
# ==============================================================================

import os

import numpy as np

from model import frontend, loop, sar
from model.spice import corner_parameter

SINE_FREQUENCIES = (4.9e6, 39e6)


# ------------------------------------------------------------------------------
# Common modes of the decisions
# ------------------------------------------------------------------------------
def decision_common_modes(alpha, vrefp, vrefn, vin_cm):
    """Comparator common mode at the d7 and d0 decisions.

    The sampling step drops both plates by alpha (vrefp - vrefn), and the
    seven raises before d0 lift one plate or the other by 127/128 of that in
    all, so the common mode climbs by half of it.
    """
    step = alpha * (vrefp - vrefn)
    low = vin_cm - step
    return low, low + step * 127.0 / 256.0


# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------
UNIT_GAIN = {"vin": [-1.0, -0.5, 0.0, 0.5, 1.0], "held": [-1.0, -0.5, 0.0, 0.5, 1.0]}


def front_end(folder, units=None, held=None):
    """Slice parameters of the DAC, the sampler and the comparator's offsets."""
    return front_end_runs(folder, units, held)[0]


def front_end_runs(folder, units=None, held=None):
    """front_end's parameters, and the held-transfer run they came from.

    held replaces the held-transfer run with a table of its own.
    """
    vrefp = corner_parameter("vrefp")
    vrefn = corner_parameter("vrefn")
    vin_cm = corner_parameter("vin_cm")
    caps = frontend.capacitances(os.path.join(folder, "capacitances"))
    if held is None:
        held = frontend.held_transfer(os.path.join(folder, "held"))
    if units is None:
        units_p, dummy_p = sar.ideal_units(caps["c_dac_p"])
        units_n, dummy_n = sar.ideal_units(caps["c_dac_n"])
    else:
        units_p, units_n = np.asarray(units["units_p"]), np.asarray(units["units_n"])
        dummy_p, dummy_n = units["dummy_p"], units["dummy_n"]

    alpha = 0.5 * (caps["alpha_p"] + caps["alpha_n"])
    cm_low, cm_high = decision_common_modes(alpha, vrefp, vrefn, vin_cm)
    offsets = loop.offsets(os.path.join(folder, "offsets"), (cm_low, cm_high))
    params = sar.Slice(
        vrefp=vrefp, vrefn=vrefn, vin_cm=vin_cm, temperature=corner_parameter("temp"),
        c_top_p=caps["c_top_p"], c_top_n=caps["c_top_n"],
        units_p=units_p, units_n=units_n, dummy_p=dummy_p, dummy_n=dummy_n,
        held_vin=np.asarray(held["vin"]), held_diff=np.asarray(held["held"]),
        offset_low=offsets["offset_low"], offset_high=offsets["offset_high"],
        memory_low=offsets["memory_low"], memory_high=offsets["memory_high"],
        cm_low=cm_low, cm_high=cm_high)
    return params, held


def direct_current(folder):
    """Parameters for a DC input: the DAC, the sampler's held transfer and the offsets."""
    return front_end(folder)


def instance(folder):
    """One mismatch instance: its own CDAC units and comparator offsets.

    The sampler's held transfer is taken as a gain of one, because a gain
    scales every code width alike and leaves DNL and INL unchanged.
    """
    units = frontend.unit_capacitances(os.path.join(folder, "units"))
    return front_end(folder, units, held=UNIT_GAIN)


# ------------------------------------------------------------------------------
# Whole model
# ------------------------------------------------------------------------------
def resolvable_input(t_lsb, tau_regen, t_timeout, v_lsb=loop.V_LSB):
    """Smallest input decided within the timeout, from t(v) = t_lsb + tau ln(v_lsb / v)."""
    return v_lsb * np.exp(-(t_timeout - t_lsb) / tau_regen)


def full(folder, code=4):
    """Every parameter of the model at one corner, and the loop timing.

    The sampler's tracking time constants come from the 4.9 MHz sine run, and
    the 39 MHz run's are kept in the timing record for the stretch tone.
    """
    params, held = front_end_runs(folder)
    offsets = {"cm_low": params.cm_low, "cm_high": params.cm_high,
               "offset_low": params.offset_low, "offset_high": params.offset_high,
               "after_zero_low": params.offset_low - params.memory_low,
               "after_zero_high": params.offset_high - params.memory_high}
    decision = loop.decision(os.path.join(folder, "decision"), offset=offsets)
    cycle = loop.cycle(os.path.join(folder, "cycle"), code=code)
    feed = frontend.feedthrough(os.path.join(folder, "feedthrough"))
    settle = frontend.dac_settling(os.path.join(folder, "settling"))
    sines = {frequency: frontend.sampler_sine(os.path.join(folder, f"sine_{frequency / 1e6:g}"), frequency)
             for frequency in SINE_FREQUENCIES}

    params.noise_comparator = max(decision["noise_low"], decision["noise_high"])
    params.resolvable = float(resolvable_input(decision["t_lsb"], decision["tau_regen"],
                                               cycle["t_timeout"]))
    params.feedthrough_p = feed["residue_per_vinp"]
    params.feedthrough_n = -feed["residue_per_vinn"]
    tau_dac = max(settle["tau_p"], settle["tau_n"])
    params.settle_left = float(np.exp(-cycle["t_settle_min"] / tau_dac))
    params.tau_voltage = np.asarray(sines[SINE_FREQUENCIES[0]]["v"])
    params.tau_p = np.asarray(sines[SINE_FREQUENCIES[0]]["tau_p"])
    params.tau_n = np.asarray(sines[SINE_FREQUENCIES[0]]["tau_n"])

    timing = dict(cycle)
    timing.update(decision)
    timing["samp_d_delay"] = held["samp_d_delay"]
    timing["tau_dac"] = tau_dac
    timing["sines"] = {f"{frequency:g}": {key: np.asarray(value).tolist() for key, value in sine.items()}
                       for frequency, sine in sines.items()}
    return params, timing


def with_tracking(params, timing, frequency):
    """A copy of params with the tracking time constants of the sine run nearest frequency."""
    runs = {float(key): value for key, value in timing["sines"].items()}
    nearest = min(runs, key=lambda run: abs(run - frequency))
    copy = sar.from_record(sar.to_record(params))
    copy.tau_voltage = np.asarray(runs[nearest]["v"])
    copy.tau_p = np.asarray(runs[nearest]["tau_p"])
    copy.tau_n = np.asarray(runs[nearest]["tau_n"])
    return copy


# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------
def bit_cycle(timing, index=None):
    """A decided bit: 1 LSB decision, valid to rdy, rdy to dacgo and the DAC wait.

    index picks the rdy-to-dacgo delay after decision d(7 - index); without
    it the slowest is taken.
    """
    logic = timing["t_logic"] if index is None else timing["t_logic_bits"][index]
    return timing["t_lsb"] + timing["t_rdy"] + logic + timing["t_wait"]


def conversion_time(timing):
    """Sampling edge to done with seven 1 LSB decisions and one cut by the timeout.

    The rdy that follows a timeout is taken as late after the forced clk fall
    as after a decision's valid.
    """
    cycles = sum(bit_cycle(timing, index) for index in range(sar.BITS - 1))
    return (timing["samp_d_delay"] + timing["t_start"] + cycles
            + timing["t_timeout"] + timing["t_rdy"] + timing["t_store"])


def decision_instants(timing):
    """Time of each decision after the sampling edge, d7 first, for 1 LSB decisions."""
    instants = [timing["samp_d_delay"] + timing["t_start"] + timing["t_lsb"]]
    for index in range(sar.BITS - 1):
        instants.append(instants[-1] + bit_cycle(timing, index))
    return instants
