# ==============================================================================
# test_frontend.py -- front-end parameters on made-up runs
# ==============================================================================

import os

import numpy as np
import pytest

from model import frontend
from model.spice import SpiceError, parse_figures
from model.waveform import WaveformError
from tests.synthetic import write_table

VDD = 1.8
VIN_CM = 0.9
PICO = 1e-12


def approx(expected, rel=1e-6):
    """pytest.approx without its 1e-12 absolute floor, which would pass any capacitance."""
    return pytest.approx(expected, rel=rel, abs=0)


def exponential_step(time, start, before, after, tau):
    """before until start, then an exponential approach to after."""
    settled = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return before + (after - before) * settled


def ramp_step(time, start, before, after, edge=100e-12):
    return before + (after - before) * np.clip((time - start) / edge, 0, 1)


def falling_control(time, when):
    return VDD * (1 - np.clip((time - when) / 100e-12, 0, 1))


# ------------------------------------------------------------------------------
# Charge to capacitance
# ------------------------------------------------------------------------------
def held_node_charge(time, capacitance, step, start, tau=0.3e-9, leakage=2e-9):
    """Charge into a capacitor whose node steps through a resistance, with leakage."""
    return capacitance * exponential_step(time, start, 0.0, step, tau) + leakage * time


def test_capacitance_of_a_known_capacitor():
    time = np.arange(0, 10e-9, 5e-12)
    voltage = ramp_step(time, 2e-9, 0.36, 0.64)
    charge = held_node_charge(time, 1.5e-12, 0.28, 2e-9)
    found = frontend.step_capacitance(time, charge, voltage, 2e-9, 9.9e-9)
    assert found == approx(1.5e-12, rel=1e-4)


def test_a_falling_step_gives_the_same_capacitance():
    time = np.arange(0, 10e-9, 5e-12)
    voltage = ramp_step(time, 2e-9, 0.64, 0.36)
    charge = held_node_charge(time, 1.5e-12, -0.28, 2e-9)
    assert frontend.step_capacitance(time, charge, voltage, 2e-9, 9.9e-9) == approx(1.5e-12, rel=1e-4)


def test_coupled_capacitance_from_a_bottom_plate_step():
    time = np.arange(0, 10e-9, 5e-12)
    bottom = exponential_step(time, 1e-9, 1.2, 0.6, 0.4e-9)
    charge = -0.9e-12 * (bottom - 1.2)
    assert frontend.step_capacitance(time, charge, bottom, 1e-9, 9.9e-9, coupled=True) == \
        approx(0.9e-12, rel=1e-5)
    # read as the stepped node, the same charge has the other sign
    assert frontend.step_capacitance(time, charge, bottom, 1e-9, 9.9e-9) == approx(-0.9e-12, rel=1e-5)


def test_leakage_is_not_read_as_capacitance():
    time = np.arange(0, 10e-9, 5e-12)
    voltage = ramp_step(time, 2e-9, 0.36, 0.64)
    clean = frontend.step_capacitance(time, held_node_charge(time, 50e-15, 0.28, 2e-9, leakage=0), voltage,
                                      2e-9, 9.9e-9)
    leaky = frontend.step_capacitance(time, held_node_charge(time, 50e-15, 0.28, 2e-9, leakage=1e-6), voltage,
                                      2e-9, 9.9e-9)
    assert leaky == approx(clean, rel=1e-4)


def test_a_node_that_does_not_step_fails():
    time = np.arange(0, 10e-9, 5e-12)
    with pytest.raises(WaveformError):
        frontend.step_capacitance(time, time * 0, np.full_like(time, 0.5), 2e-9, 9.9e-9)


def test_a_window_outside_the_run_fails():
    time = np.arange(0, 10e-9, 5e-12)
    voltage = ramp_step(time, 2e-9, 0.36, 0.64)
    with pytest.raises(WaveformError):
        frontend.step_capacitance(time, held_node_charge(time, 1e-12, 0.28, 2e-9), voltage, 2e-9, 12e-9)


# ------------------------------------------------------------------------------
# Bit groups
# ------------------------------------------------------------------------------
UNITS = 14.4e-15 * np.array([1.003, 2.01, 3.98, 8.02, 16.1, 31.8, 64.2, 0.995])


def group_run(units, t_first=1e-9, t_slot=3e-9, tau=1.2e-9):
    """Bottom plates falling in turn, each slower than its slot, and the held top's charge."""
    time = np.arange(0, t_first + 8 * t_slot, 5e-12)
    bottoms = np.column_stack([exponential_step(time, t_first + index * t_slot, 1.2, 0.6, tau)
                               for index in range(len(units))])
    charge = -(bottoms - 1.2) @ units
    return time, charge, bottoms


def test_groups_from_steps_that_overlap():
    _, charge, bottoms = group_run(UNITS)
    assert frontend.group_capacitances(charge, bottoms) == approx(UNITS, rel=1e-6)


def test_a_group_that_never_moves_fails():
    _, charge, bottoms = group_run(UNITS)
    bottoms[:, 3] = 1.2
    with pytest.raises(WaveformError):
        frontend.group_capacitances(charge, bottoms)


def test_a_charge_that_does_not_follow_the_plates_fails():
    _, charge, bottoms = group_run(UNITS)
    noisy = charge + np.random.default_rng(1).normal(0, 0.05 * np.std(charge), charge.size)
    with pytest.raises(WaveformError):
        frontend.group_capacitances(noisy, bottoms)


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------
def test_alpha_takes_the_smaller_half_in_either_order():
    low = frontend.attenuation(1.5e-12, 1.5e-12, 1.70e-12, 1.65e-12)
    high = frontend.attenuation(1.5e-12, 1.5e-12, 1.65e-12, 1.70e-12)
    assert low["alpha"] == approx(1.5 / 1.70)
    assert high["alpha"] == approx(1.5 / 1.70)
    assert low["alpha_n"] == approx(1.5 / 1.65)
    assert high["alpha_p"] == approx(1.5 / 1.65)


def test_largest_magnitude_keeps_its_sign_in_either_order():
    assert frontend.largest_magnitude([-3.0, 2.0]) == -3.0
    assert frontend.largest_magnitude([2.0, -3.0]) == -3.0
    assert frontend.largest_magnitude([3.0, -2.0]) == 3.0
    assert frontend.largest_magnitude([-2.0, 3.0]) == 3.0
    with pytest.raises(WaveformError):
        frontend.largest_magnitude([])


# ------------------------------------------------------------------------------
# Tracking
# ------------------------------------------------------------------------------
def lagging_sine(frequency, tau_of, phase, t_stop, step=10e-12, amplitude=0.25):
    """A sine source and a first-order lag whose time constant follows the input."""
    time = np.arange(0, t_stop, step)
    omega = 2 * np.pi * frequency
    source = lambda t: VIN_CM + amplitude * np.sin(omega * t + phase)  # noqa: E731
    top = np.empty_like(time)
    top[0] = source(0.0)
    slope = lambda t, v: (source(t) - v) / tau_of(source(t))  # noqa: E731
    for index in range(1, time.size):
        t, v = time[index - 1], top[index - 1]
        k1 = slope(t, v)
        k2 = slope(t + step / 2, v + step / 2 * k1)
        k3 = slope(t + step / 2, v + step / 2 * k2)
        k4 = slope(t + step, v + step * k3)
        top[index] = v + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return time, source(time), top


def varying_tau(level):
    return 0.6e-9 * (1 + 0.8 * (level - VIN_CM))


def test_constant_time_constant_is_found():
    time, source, top = lagging_sine(4.9e6, lambda level: 0.5e-9, np.pi / 2, 206e-9)
    grid = VIN_CM + 0.02 * np.arange(-12, 13)
    tau = frontend.lag_time_constant(time, source, top, grid, 0.01)
    assert tau == approx(np.full(grid.size, 0.5e-9), rel=0.01)


def test_time_constant_that_follows_the_input_is_found():
    time, source, top = lagging_sine(4.9e6, varying_tau, np.pi / 2, 206e-9)
    grid = VIN_CM + 0.02 * np.arange(-12, 13)
    tau = frontend.lag_time_constant(time, source, top, grid, 0.01)
    assert tau == approx(varying_tau(grid), rel=0.01)
    # the top plate in place of the input reads ahead of the input, not behind it
    assert np.all(frontend.lag_time_constant(time, top, source, grid, 0.01) < 0)


def test_a_grid_beyond_the_swing_fails():
    time, source, top = lagging_sine(4.9e6, varying_tau, np.pi / 2, 206e-9)
    with pytest.raises(WaveformError):
        frontend.lag_time_constant(time, source, top, VIN_CM + np.array([0.0, 0.3]), 0.01)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settling_time_constant_after_an_overshoot():
    time = np.arange(0, 20e-9, 5e-12)
    tau, edge = 0.4e-9, 5e-9
    late = np.clip(time - edge - 0.15e-9, 0, None)
    # a fast first part overshoots, then the slow tail comes back from above
    value = 0.63 - 0.30 * np.exp(-late / 0.1e-9) + 0.02 * np.exp(-late / tau)
    assert frontend.settling_time_constant(time, value, edge, 19e-9) == approx(tau, rel=0.02)
    slower = 0.63 - 0.30 * np.exp(-late / 0.1e-9) + 0.02 * np.exp(-late / (2 * tau))
    assert frontend.settling_time_constant(time, slower, edge, 19e-9) == approx(2 * tau, rel=0.02)


def test_settling_left_after_two_nanoseconds():
    time = np.arange(0, 20e-9, 5e-12)
    tau, edge = 0.4e-9, 5e-9
    value = exponential_step(time, edge, 0.35, 0.63, tau)
    left = frontend.settling_left(time, value, edge + 2e-9, 19e-9)
    assert left == approx(-0.28 * np.exp(-2e-9 / tau), rel=1e-3)
    falling = exponential_step(time, edge, 0.63, 0.35, tau)
    assert frontend.settling_left(time, falling, edge + 2e-9, 19e-9) == approx(-left, rel=1e-3)


def test_a_step_that_never_moves_has_no_time_constant():
    time = np.arange(0, 20e-9, 5e-12)
    with pytest.raises(WaveformError):
        frontend.settling_time_constant(time, np.full_like(time, 0.5), 5e-9, 19e-9)


# ------------------------------------------------------------------------------
# Whole runs, with ngspice replaced by made-up tables
# ------------------------------------------------------------------------------
def fake_run(monkeypatch, table_name, wave, figures, t_cut=None, garble=False):
    """Stand in for run_deck: write the table and return the printed figures.

    The parameters that each run was given are kept in the list returned.
    """
    given = []

    def run(body, folder, name, expect, includes=(), params=None):
        given.append(params)
        os.makedirs(folder, exist_ok=True)
        kept = dict(wave)
        if t_cut is not None:
            inside = kept["time"] <= t_cut
            kept = {key: value[inside] for key, value in kept.items()}
        path = os.path.join(folder, f"{table_name}.dat")
        write_table(path, kept, [key for key in kept if key != "time"])
        if garble:
            with open(path) as handle:
                lines = handle.readlines()
            lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
            with open(path, "w") as handle:
                handle.writelines(lines)
        missing = [item for item in expect if item not in figures]
        if missing:
            raise SpiceError(f"ngspice printed no {', '.join(missing)}")
        return dict(figures)
    monkeypatch.setattr(frontend, "run_deck", run)
    monkeypatch.setenv("SIGNOFF_VIN_CM", str(VIN_CM))
    return given


# front end by item, each half different
HALVES = {
    "p": {"dac": 1.540e-12, "cdac": 30e-15, "sampler": 45e-15, "reset": 52e-15, "eval": 245e-15},
    "n": {"dac": 1.532e-12, "cdac": 30e-15, "sampler": 46e-15, "reset": 54e-15, "eval": 240e-15},
}
COUPLING = 2e-15


def capacitance_run(halves, coupling=COUPLING):
    """The capacitance bench's table for a front end built from known items."""
    slot, first = 8e-9, 1e-9
    time = np.arange(0, first + 6 * slot, 10e-12)
    t_clk = first + 3 * slot
    bottom = exponential_step(time, first, 1.2, 0.6, 0.4e-9)
    topp = ramp_step(time, first + slot, 0.36, 0.64) + ramp_step(time, first + 4 * slot, 0, -0.28)
    topn = ramp_step(time, first + 2 * slot, 0.64, 0.36) + ramp_step(time, first + 5 * slot, 0, 0.28)

    def plate_charge(side, top, other):
        items = halves[side]
        grown = items["eval"] - items["reset"]
        rest = items["cdac"] + items["sampler"] + items["reset"]
        evaluating = np.where(time >= t_clk, grown * (top - np.interp(t_clk, time, top)), 0.0)
        kick = np.where(time >= t_clk, -40e-15, 0.0)
        return items["dac"] * (top - bottom) + rest * top + coupling * (top - other) + evaluating + kick

    alone_top = ramp_step(time, first + slot, 0.36, 0.64)
    alone_bottom = ramp_step(time, first + 2 * slot, 0.64, 0.36)
    wave = {
        "time": time,
        "v(qtopp)": plate_charge("p", topp, topn) / PICO,
        "v(qtopn)": plate_charge("n", topn, topp) / PICO,
        "v(qsmpp)": halves["p"]["sampler"] * alone_top / PICO,
        "v(qsmpn)": halves["n"]["sampler"] * alone_bottom / PICO,
        "v(qdac)": (halves["p"]["dac"] * (alone_top - bottom) + halves["p"]["cdac"] * alone_top) / PICO,
        "v(topp)": topp,
        "v(topn)": topn,
        "v(smpp)": alone_top,
        "v(smpn)": alone_bottom,
        "v(dac)": alone_top,
        "v(xdacp.db6)": bottom,
        "v(xdacn.db6)": bottom,
        "v(xdac.db6)": bottom,
    }
    figures = {"t_bottom": first, "t_slot": slot, "t_clk": t_clk, "t_stop": first + 6 * slot}
    return wave, figures


def test_capacitances_of_a_known_front_end(monkeypatch, tmp_path):
    wave, figures = capacitance_run(HALVES)
    fake_run(monkeypatch, "frontend_capacitance", wave, figures)
    found = frontend.capacitances(str(tmp_path))
    for side in ("p", "n"):
        items = HALVES[side]
        top = items["dac"] + items["cdac"] + items["sampler"] + items["reset"] + COUPLING
        assert found[f"c_dac_{side}"] == approx(items["dac"], rel=1e-5)
        assert found[f"c_top_{side}"] == approx(top, rel=1e-5)
        assert found[f"c_sampler_{side}"] == approx(items["sampler"], rel=1e-4)
        assert found[f"c_comparator_reset_{side}"] == approx(items["reset"] + COUPLING, rel=1e-3)
        assert found[f"c_comparator_eval_{side}"] == approx(items["eval"] + COUPLING, rel=1e-3)
        assert found[f"alpha_{side}"] == approx(items["dac"] / top, rel=1e-5)
    assert found["c_cdac_parasitic"] == approx(30e-15, rel=1e-3)
    assert found["c_coupling"] == approx(COUPLING, rel=1e-3)
    assert found["alpha"] == approx(min(found["alpha_p"], found["alpha_n"]))


def test_capacitances_pick_the_lower_alpha_from_either_half(monkeypatch, tmp_path):
    swapped = {"p": HALVES["n"], "n": HALVES["p"]}
    wave, figures = capacitance_run(HALVES)
    fake_run(monkeypatch, "frontend_capacitance", wave, figures)
    straight = frontend.capacitances(str(tmp_path / "straight"))
    wave, figures = capacitance_run(swapped)
    fake_run(monkeypatch, "frontend_capacitance", wave, figures)
    crossed = frontend.capacitances(str(tmp_path / "crossed"))
    assert straight["alpha_n"] < straight["alpha_p"]
    assert crossed["alpha_p"] < crossed["alpha_n"]
    assert straight["alpha"] == approx(crossed["alpha"], rel=1e-6)
    assert straight["alpha"] == approx(straight["alpha_n"])


def test_a_truncated_capacitance_run_fails(monkeypatch, tmp_path):
    wave, figures = capacitance_run(HALVES)
    fake_run(monkeypatch, "frontend_capacitance", wave, figures, t_cut=30e-9)
    with pytest.raises(WaveformError):
        frontend.capacitances(str(tmp_path))


def test_a_garbled_capacitance_run_fails(monkeypatch, tmp_path):
    wave, figures = capacitance_run(HALVES)
    fake_run(monkeypatch, "frontend_capacitance", wave, figures, garble=True)
    with pytest.raises(WaveformError):
        frontend.capacitances(str(tmp_path))


def test_unit_capacitances_of_known_halves(monkeypatch, tmp_path):
    time, charge_p, bottoms = group_run(UNITS)
    units_n = UNITS[::-1].copy()
    units_n[[0, 7]] = UNITS[[0, 7]]
    charge_n = -(bottoms - 1.2) @ units_n
    wave = {"time": time, "v(qtopp)": charge_p / PICO, "v(qtopn)": charge_n / PICO}
    for index, group in enumerate(frontend.GROUPS + (frontend.DUMMY,)):
        wave[f"v(xdacp.db{group})"] = bottoms[:, index]
        wave[f"v(xdacn.db{group})"] = bottoms[:, index]
    figures = {"t_first": 1e-9, "t_slot": 3e-9, "t_stop": time[-1]}
    fake_run(monkeypatch, "cdac_units", wave, figures)
    found = frontend.unit_capacitances(str(tmp_path))
    assert found["units_p"] == approx(list(UNITS[:-1]), rel=1e-6)
    assert found["dummy_p"] == approx(UNITS[-1], rel=1e-6)
    assert found["units_n"] == approx(list(units_n[:-1]), rel=1e-6)


def test_held_transfer_from_printed_figures(monkeypatch, tmp_path):
    text = "\n".join(["inputs = 3",
                      "vin_0 = -0.495", "held_0 = -0.5213", "held_p_0 = 0.64", "held_n_0 = 1.16",
                      "vin_1 = 0", "held_1 = 0", "held_p_1 = 0.905", "held_n_1 = 0.905",
                      "vin_2 = 0.495", "held_2 = 0.5213", "held_p_2 = 1.16", "held_n_2 = 0.64",
                      "samp_d_delay_0 = 3.1e-10", "samp_d_delay_1 = 3.4e-10", "samp_d_delay_2 = 3.2e-10"])
    fake_run(monkeypatch, "sampler_held", {"time": np.array([0.0, 1.0])}, parse_figures(text, []))
    found = frontend.held_transfer(str(tmp_path))
    assert found["vin"] == [-0.495, 0.0, 0.495]
    assert found["held"] == [-0.5213, 0.0, 0.5213]
    assert found["samp_d_delay"] == pytest.approx(3.4e-10, abs=0)


def test_a_truncated_held_run_fails(monkeypatch, tmp_path):
    text = "\n".join(["inputs = 3", "vin_0 = -0.495", "held_0 = -0.5213", "held_p_0 = 0.64",
                      "held_n_0 = 1.16", "vin_1 = 0", "held_1 = 0"])
    fake_run(monkeypatch, "sampler_held", {"time": np.array([0.0, 1.0])}, parse_figures(text, []))
    with pytest.raises(SpiceError):
        frontend.held_transfer(str(tmp_path))


def test_a_garbled_held_figure_fails():
    with pytest.raises(SpiceError):
        parse_figures("inputs = 5\nheld_2 = 0.2x6\n", ["inputs", "held_2"])


def test_feedthrough_of_known_gains(monkeypatch, tmp_path):
    time = np.arange(0, 42.01e-9, 10e-12)
    vinp = ramp_step(time, 26e-9, VIN_CM, VIN_CM + 0.25)
    vinn = ramp_step(time, 34e-9, VIN_CM, VIN_CM - 0.25)
    topp = 0.35 + 0.008 * (vinp - VIN_CM) + 0.009 * (vinn - VIN_CM)
    topn = 0.35 + 0.007 * (vinp - VIN_CM) + 0.010 * (vinn - VIN_CM)
    wave = {"time": time, "v(topp)": topp, "v(topn)": topn, "v(vinp_ideal)": vinp, "v(vinn_ideal)": vinn}
    fake_run(monkeypatch, "sampler_feedthrough", wave, {"t_step_p": 26e-9, "t_step_n": 34e-9, "t_stop": 42e-9})
    found = frontend.feedthrough(str(tmp_path))
    assert found["feedthrough_p"] == approx(0.008, rel=1e-6)
    assert found["feedthrough_n"] == approx(0.010, rel=1e-6)
    assert found["cross_p"] == approx(0.009, rel=1e-6)
    assert found["cross_n"] == approx(0.007, rel=1e-6)
    assert found["residue_per_vinp"] == approx(0.001, rel=1e-4)
    assert found["residue_per_vinn"] == approx(-0.001, rel=1e-4)


def test_sampler_sine_of_a_known_lag(monkeypatch, tmp_path):
    frequency = 4.9e6
    t_stop = 1 / frequency + 2e-9
    time, source_p, top_p = lagging_sine(frequency, varying_tau, np.pi / 2, t_stop + 20e-12, step=20e-12)
    _, source_n, top_n = lagging_sine(frequency, varying_tau, -np.pi / 2, t_stop + 20e-12, step=20e-12)
    wave = {"time": time, "v(topp)": top_p, "v(topn)": top_n,
            "v(vinp_ideal)": source_p, "v(vinn_ideal)": source_n}
    given = fake_run(monkeypatch, "sampler_sine", wave, {"frequency": frequency, "t_stop": t_stop})
    found = frontend.sampler_sine(str(tmp_path), frequency)
    assert given == [{"frequency": frequency}]
    grid = np.array(found["v"])
    assert grid[0] == approx(VIN_CM - 0.24) and grid[-1] == approx(VIN_CM + 0.24)
    assert found["tau_p"] == approx(list(varying_tau(grid)), rel=0.01)
    assert found["tau_n"] == approx(list(varying_tau(grid)), rel=0.01)
    # the differential lag peaks near 2 pi f A tau at mid-scale, for each side
    expected = 2 * np.pi * frequency * 0.25 * 0.6e-9 * 2 / frontend.TRACKING_LSB
    assert found["tracking_error_lsb"] == approx(expected, rel=0.05)


def test_sampler_sine_at_another_frequency_fails(monkeypatch, tmp_path):
    time = np.arange(0, 210e-9, 1e-9)
    wave = {"time": time, "v(topp)": time, "v(topn)": time, "v(vinp_ideal)": time, "v(vinn_ideal)": time}
    fake_run(monkeypatch, "sampler_sine", wave, {"frequency": 39e6, "t_stop": 200e-9})
    with pytest.raises(SpiceError):
        frontend.sampler_sine(str(tmp_path), 4.9e6)


def test_dac_settling_of_known_steps(monkeypatch, tmp_path):
    time = np.arange(0, 48.01e-9, 5e-12)
    alpha, span, tau = 0.92, 0.6, 0.4e-9
    edge_p, edge_n = 24.05e-9, 36.05e-9
    step = alpha * span * 64 / 128
    topp = 0.905 - alpha * span * (time >= 16e-9) + exponential_step(time, edge_p, 0, step, tau)
    topn = 0.905 - alpha * span * (time >= 16e-9) + exponential_step(time, edge_n, 0, step, 1.5 * tau)
    wave = {"time": time, "v(topp)": topp, "v(topn)": topn,
            "v(msbp)": np.where(time < 16e-9, 0, falling_control(time, edge_p - 50e-12)),
            "v(msbn)": np.where(time < 16e-9, 0, falling_control(time, edge_n - 50e-12)),
            "v(vrefp)": np.full_like(time, 1.2), "v(vrefn)": np.full_like(time, 0.6)}
    figures = {"t_bottom": 16e-9, "t_msb_p": 24e-9, "t_msb_n": 36e-9, "t_stop": 48e-9, "v_supply": VDD}
    fake_run(monkeypatch, "cdac_msb", wave, figures)
    found = frontend.dac_settling(str(tmp_path))
    lsb = 2 * alpha * span / 256
    assert found["lsb_v"] == approx(lsb, rel=1e-3)
    assert found["tau_p"] == approx(tau, rel=0.02)
    assert found["tau_n"] == approx(1.5 * tau, rel=0.02)
    assert found["settle_error_p_lsb"] == approx(step * np.exp(-2e-9 / tau) / lsb, rel=0.02)
    assert found["settle_error_n_lsb"] == approx(step * np.exp(-2e-9 / (1.5 * tau)) / lsb, rel=0.02)
    assert found["settle_fraction_n"] == approx(np.exp(-2e-9 / (1.5 * tau)), rel=0.02)
