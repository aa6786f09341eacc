# ==============================================================================
# sar.py -- conversion model of the slice
# ==============================================================================

import copy
import math
from dataclasses import dataclass, field

import numpy as np

BITS = 8
GROUPS = 7
BOLTZMANN = 1.380649e-23
WEIGHTS = np.array([2.0 ** group for group in range(GROUPS)])


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------
@dataclass
class Slice:
    """Parameters of one slice at one corner, every one from a block run.

    Capacitances are in F, voltages in V, times in s. units_p and units_n hold
    the capacitance of groups 0..6 of each half (1..64 units), and dummy_p,
    dummy_n its dummy unit. held_vin and held_diff tabulate the sampler's held
    differential against the input.
    """

    vrefp: float
    vrefn: float
    vin_cm: float
    temperature: float
    c_top_p: float
    c_top_n: float
    units_p: np.ndarray
    units_n: np.ndarray
    dummy_p: float
    dummy_n: float
    held_vin: np.ndarray
    held_diff: np.ndarray
    offset_low: float = 0.0
    offset_high: float = 0.0
    memory_low: float = 0.0
    memory_high: float = 0.0
    cm_low: float = 0.36
    cm_high: float = 0.64
    noise_comparator: float = 0.0
    resolvable: float = 0.0
    feedthrough_p: float = 0.0
    feedthrough_n: float = 0.0
    settle_left: float = 0.0
    tau_voltage: np.ndarray = field(default_factory=lambda: np.zeros(0))
    tau_p: np.ndarray = field(default_factory=lambda: np.zeros(0))
    tau_n: np.ndarray = field(default_factory=lambda: np.zeros(0))

    @property
    def c_dac_p(self):
        return float(np.sum(self.units_p) + self.dummy_p)

    @property
    def c_dac_n(self):
        return float(np.sum(self.units_n) + self.dummy_n)

    @property
    def alpha_p(self):
        return self.c_dac_p / self.c_top_p

    @property
    def alpha_n(self):
        return self.c_dac_n / self.c_top_n

    @property
    def alpha(self):
        return 0.5 * (self.alpha_p + self.alpha_n)

    @property
    def full_scale_charge(self):
        """Differential full scale of the DAC, 2 alpha (vrefp - vrefn)."""
        return 2.0 * self.alpha * (self.vrefp - self.vrefn)

    @property
    def held_gain(self):
        """Held over applied differential, the slope of the held transfer through zero."""
        return float(np.polyfit(self.held_vin, self.held_diff, 3)[2])

    @property
    def full_scale(self):
        """Input-referred full scale, the DAC's over the sampler's held gain."""
        return self.full_scale_charge / self.held_gain

    @property
    def lsb(self):
        return self.full_scale / 2 ** BITS

    @property
    def ktc_sigma(self):
        """Differential kT/C noise of the two sampled top plates."""
        kelvin = self.temperature + 273.15
        return math.sqrt(BOLTZMANN * kelvin * (1.0 / self.c_top_p + 1.0 / self.c_top_n))


# ------------------------------------------------------------------------------
# Front end
# ------------------------------------------------------------------------------
def held(params, vin):
    """Held top-plate differential for a tracked differential input."""
    coefficients = np.polyfit(params.held_vin, params.held_diff, 3)
    return np.polyval(coefficients, vin)


def tracked(params, vinp, vinn, slope_p, slope_n):
    """Input that each top plate holds at the sampling instant.

    Each side lags its input by its own time constant at its own voltage,
    v_top = v_in - tau(v_in) dv_in/dt, first order.
    """
    if params.tau_voltage.size == 0:
        return vinp, vinn
    tau_p = np.interp(vinp, params.tau_voltage, params.tau_p)
    tau_n = np.interp(vinn, params.tau_voltage, params.tau_n)
    return vinp - tau_p * slope_p, vinn - tau_n * slope_n


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def between(params, common_mode, low, high):
    """A comparator figure at a common mode, linear between the two measured ones."""
    share = (common_mode - params.cm_low) / (params.cm_high - params.cm_low)
    return low + share * (high - low)


def offset(params, common_mode):
    """Comparator offset at a common mode."""
    return between(params, common_mode, params.offset_low, params.offset_high)


def threshold(params, common_mode, previous):
    """Comparator threshold at a common mode after a decision previous (0 or 1).

    The memory is half the move of the threshold between a decision that
    follows a 0 and one that follows a 1.
    """
    memory = between(params, common_mode, params.memory_low, params.memory_high)
    return offset(params, common_mode) + memory * (2 * np.asarray(previous) - 1)


def convert(params, vinp, vinn, slope_p=0.0, slope_n=0.0, moved_p=None, moved_n=None,
            rng=None, previous=0):
    """Codes for arrays of sampled inputs.

    vinp and vinn are each side's input at the sampling instant and slope_p,
    slope_n their time derivatives there. moved_p and moved_n (one row a
    decision, d7 first) are each input's change since the sampling instant at
    that decision; the held plates follow it by the feedthrough. With rng, the
    kT/C and comparator noise are drawn from it. previous is the decision
    ahead of d7, the last bit of the conversion before, for each input.
    """
    vinp = np.atleast_1d(np.asarray(vinp, dtype=float))
    vinn = np.atleast_1d(np.asarray(vinn, dtype=float))
    count = vinp.size
    track_p, track_n = tracked(params, vinp, vinn, slope_p, slope_n)
    sampled = held(params, track_p - track_n)
    if rng is not None:
        sampled = sampled + rng.normal(0.0, params.ktc_sigma, count)

    # every bottom plate steps from vrefp to vrefn at the sampling edge
    reference = params.vrefp - params.vrefn
    common = 0.5 * (track_p + track_n)
    top_p = common + 0.5 * sampled - params.alpha_p * reference
    top_n = common - 0.5 * sampled - params.alpha_n * reference
    step_p = reference * params.units_p / params.c_top_p
    step_n = reference * params.units_n / params.c_top_n

    code = np.zeros(count, dtype=int)
    unsettled = np.zeros(count)
    last = np.broadcast_to(np.asarray(previous, dtype=int), (count,))
    for index, bit in enumerate(range(BITS - 1, -1, -1)):
        residue = top_p - top_n + unsettled
        if moved_p is not None:
            residue = residue + params.feedthrough_p * moved_p[index] - params.feedthrough_n * moved_n[index]
        residue = residue - threshold(params, 0.5 * (top_p + top_n), last)
        if rng is not None and params.noise_comparator > 0:
            residue = residue + rng.normal(0.0, params.noise_comparator, count)

        # an input under the resolvable one times out, and the NOR latch stores 0
        decided = (residue > 0) & (np.abs(residue) >= params.resolvable)
        code |= decided.astype(int) << bit
        last = decided.astype(int)
        if bit == 0:
            break

        # decision k raises group k-1 on the side that was lower
        group = bit - 1
        raise_n = decided
        top_n = top_n + np.where(raise_n, step_n[group], 0.0)
        top_p = top_p + np.where(raise_n, 0.0, step_p[group])
        # the plate that moved is still short of its step at the next clk rise
        unsettled = params.settle_left * np.where(raise_n, step_n[group], -step_p[group])
    return code


def convert_in_order(params, vinp, vinn, slope_p=0.0, slope_n=0.0, moved_p=None, moved_n=None,
                     rng=None):
    """Codes of samples converted one after another, each first decision
    following the last bit of the sample before.

    The samples are converted twice with the same noise, the second time with
    the last bits of the first pass, so a last bit that the memory itself
    changes is taken from the first pass.
    """
    again = copy.deepcopy(rng)
    codes = convert(params, vinp, vinn, slope_p, slope_n, moved_p, moved_n, rng)
    previous = np.roll(codes & 1, 1)
    previous[0] = 0
    return convert(params, vinp, vinn, slope_p, slope_n, moved_p, moved_n, again, previous)


def ideal_units(c_dac):
    """Groups 0..6 and the dummy of a half whose 128 equal units make c_dac."""
    unit = c_dac / 2 ** (BITS - 1)
    return unit * WEIGHTS, unit


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def to_record(params):
    """Parameters as plain numbers and lists, for a JSON record of a run."""
    record = {}
    for name, value in vars(params).items():
        record[name] = value.tolist() if isinstance(value, np.ndarray) else value
    return record


def from_record(record):
    """Parameters back from a record written by to_record."""
    values = {}
    for name, value in record.items():
        values[name] = np.asarray(value, dtype=float) if isinstance(value, list) else value
    return Slice(**values)
