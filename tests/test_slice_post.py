# ==============================================================================
# test_slice_post.py -- slice figures on waveforms with known answers
# ==============================================================================

import pytest

import numpy as np

from benches.slice_post import (NAMES, SETTLE_STEP, T_STOP, code_width, measure, sample_gain,
                                 settle_time, settling_left)
from model.transfer import ideal_code
from model.waveform import WaveformError, read_wrdata
from tests.synthetic import DACGO_DELAY, VDD, conversion, write_table


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_conversion_time_and_code():
    figures = measure(conversion(code=0b10110101, t_conv=52e-9), vin=0.0, vdd=VDD)
    assert figures["t_conv_ns"] == pytest.approx(52.0, abs=0.02)
    assert figures["code"] == 0b10110101


def test_alpha_from_the_bottom_plate_step():
    figures = measure(conversion(alpha=0.9), vin=0.0, vdd=VDD)
    assert figures["alpha"] == pytest.approx(0.9, abs=1e-3)
    assert figures["fs_charge_vpp"] == pytest.approx(1.08, abs=2e-3)


def test_code_error_against_the_measured_full_scale():
    alpha = 0.88
    fs = 2 * alpha * 0.6
    vin = 0.183
    right = ideal_code(vin, fs)
    assert measure(conversion(code=right, alpha=alpha), vin=vin, vdd=VDD)["code_error_lsb"] == 0
    off = measure(conversion(code=right + 3, alpha=alpha), vin=vin, vdd=VDD)
    assert off["code_error_lsb"] == 3
    # a full scale taken twice too large would read half the input
    assert ideal_code(vin, 2 * fs) != right


def test_evaluation_times_and_margin():
    figures = measure(conversion(eval_time=1.3e-9), vin=0.0, vdd=VDD)
    assert figures["eval_max_ns"] == pytest.approx(1.3, abs=0.02)
    assert figures["eval_d7_ns"] == pytest.approx(1.3, abs=0.02)
    # outputs settle 0.2 ns after clk rise, rdy comes 0.5 ns after clk falls
    assert figures["outp_margin_ns"] == pytest.approx(1.3 + 0.5 - 0.2, abs=0.02)


def test_settling_left_on_an_exponential():
    time = np.linspace(0, 5e-9, 50001)
    tau, start = 0.3e-9, 0.064
    value = 0.5 - start * np.exp(-time / tau)
    left = settling_left(time, value, 2e-9, 150e-12, 1e-6)
    assert left == pytest.approx(-start * np.exp(-2e-9 / tau), rel=0.01)
    # the same tail falling gives the opposite sign
    assert settling_left(time, 1 - value, 2e-9, 150e-12, 1e-6) == pytest.approx(-left, rel=0.01)
    # twice the time constant leaves much more
    slower = 0.5 - start * np.exp(-time / (2 * tau))
    assert abs(settling_left(time, slower, 2e-9, 150e-12, 1e-6)) > 10 * abs(left)


def test_settling_left_through_solver_wiggle():
    # a tail 0.06 units from its end at 2 ns, sampled every 50 ps with a
    # wiggle of 0.015 units as the solver leaves it on a settling plate
    time = np.arange(0, 5e-9, 50e-12)
    tau = 0.3e-9
    value = 1 - 0.06 * np.exp(-(time - 2e-9) / tau) + 0.015 * (-1) ** np.arange(time.size)
    left = settling_left(time, value, 2e-9, SETTLE_STEP, 1e-3)
    assert left == pytest.approx(-0.06, abs=0.03)


def test_settle_time_on_an_exponential():
    time = np.linspace(0, 5e-9, 50001)
    tau, step, start = 0.3e-9, 0.064, 1e-9
    value = np.where(time < start, 0.0, step * (1 - np.exp(-(time - start) / tau)))
    need = settle_time(time, value, start, 4.5e-9, 1e-3)
    assert need == pytest.approx(tau * np.log(step / 1e-3), rel=0.01)
    # a falling step of the same size needs the same time
    assert settle_time(time, -value, start, 4.5e-9, 1e-3) == pytest.approx(need, rel=1e-6)
    # four times the tolerance saves ln(4) time constants
    assert settle_time(time, value, start, 4.5e-9, 4e-3) == pytest.approx(need - tau * np.log(4), rel=0.01)


def test_settle_time_of_a_plate_already_there_is_zero():
    time = np.linspace(0, 5e-9, 5001)
    assert settle_time(time, np.full_like(time, 0.3), 1e-9, 4e-9, 1e-3) == 0.0
    assert measure(conversion(), vin=0.0, vdd=VDD)["dac_need_g6_ns"] == 0.0


def test_settle_time_needs_samples():
    time = np.linspace(0, 5e-9, 11)
    with pytest.raises(WaveformError, match="no samples"):
        settle_time(time, time, 2.01e-9, 2.02e-9, 1e-3)


def test_shortest_dac_wait():
    # the synthetic bit cycle is 6.707 ns, of which clk high and rdy take
    # 1.5 ns, and the slowest dacgo comes 1.3 ns after its rdy
    figures = measure(conversion(), vin=0.0, vdd=VDD)
    cycle = (12.55 + 52 - 0.6 - 1.0 - 16) / 7
    assert figures["dac_wait_min_ns"] == pytest.approx(cycle - 1.5 - max(DACGO_DELAY) * 1e9, abs=0.02)


def test_settling_left_on_a_flat_plate_is_zero():
    figures = measure(conversion(), vin=0.0, vdd=VDD)
    assert figures["dac_settle_max_lsb"] == pytest.approx(0.0, abs=0.01)


def test_wiggle_under_the_floor_is_not_extrapolated():
    time = np.linspace(0, 5e-9, 5001)
    wiggle = 0.5 + 1e-5 * np.sin(2 * np.pi * time / 0.31e-9)
    assert abs(settling_left(time, wiggle, 2e-9, 150e-12, 1e-4)) < 3e-5


def test_settling_left_on_a_ramp_is_the_last_change():
    time = np.linspace(0, 5e-9, 5001)
    ramp = 0.1 * time / 1e-9
    assert settling_left(time, ramp, 2e-9, 150e-12, 1e-6) == pytest.approx(0.015, rel=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_done_fails():
    wave = conversion()
    wave["v(done)"] = wave["v(done)"] * 0
    with pytest.raises(WaveformError):
        measure(wave, vin=0.0, vdd=VDD)


def test_bit_at_mid_rail_fails():
    wave = conversion()
    wave["v(d3)"] = wave["v(d3)"] * 0 + VDD / 2
    with pytest.raises(WaveformError):
        measure(wave, vin=0.0, vdd=VDD)


def test_truncated_table_fails(tmp_path):
    wave = conversion()
    path = tmp_path / "slice.dat"
    write_table(path, wave, NAMES)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, NAMES, T_STOP)


def test_garbled_table_fails(tmp_path):
    wave = conversion()
    path = tmp_path / "slice.dat"
    write_table(path, wave, NAMES)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, NAMES, T_STOP)


def test_short_row_and_missing_column_fail(tmp_path):
    wave = conversion()
    path = tmp_path / "slice.dat"
    write_table(path, wave, NAMES)
    lines = path.read_text().splitlines()
    lines[50] = " ".join(lines[50].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_wrdata(path, NAMES, T_STOP)
    write_table(path, wave, NAMES[:-1])
    with pytest.raises(WaveformError):
        read_wrdata(path, NAMES, T_STOP)


def test_table_round_trip(tmp_path):
    wave = conversion(code=0b01001110)
    path = tmp_path / "slice.dat"
    write_table(path, wave, NAMES)
    figures = measure(read_wrdata(path, NAMES, T_STOP), vin=0.0, vdd=VDD)
    assert figures["code"] == 0b01001110


def test_sampled_error_has_its_sign():
    alpha = 0.9
    lsb = 2 * alpha * 0.6 / 256
    high = measure(conversion(alpha=alpha, held=0.100 + 2 * lsb), vin=0.100, vdd=VDD)
    assert high["sampled_error_lsb"] == pytest.approx(2.0, abs=0.01)
    low = measure(conversion(alpha=alpha, held=0.100 - 2 * lsb), vin=0.100, vdd=VDD)
    assert low["sampled_error_lsb"] == pytest.approx(-2.0, abs=0.01)


def test_sampler_gain_scales_the_input_full_scale():
    alpha = 0.9
    fs_charge = 2 * alpha * 0.6
    vin = 0.40
    # a sampler 5% too large reads the input as if the full scale were smaller
    gain = 1.05
    code = ideal_code(vin, fs_charge / gain)
    figures = measure(conversion(code=code, alpha=alpha), vin=vin, vdd=VDD, gain=gain)
    assert figures["fs_in_vpp"] == pytest.approx(fs_charge / gain, rel=2e-3)
    assert figures["code_error_lsb"] == 0
    assert ideal_code(vin, fs_charge) != code


def test_sample_gain_from_the_held_plates():
    wave = conversion(held=0.42)
    wave["v(vinp)"] = wave["v(samp)"] * 0 + 1.1
    wave["v(vinn)"] = wave["v(samp)"] * 0 + 0.7
    assert sample_gain(wave, VDD) == pytest.approx(0.42 / 0.40, rel=1e-3)
    wave["v(vinp)"], wave["v(vinn)"] = wave["v(vinn)"], wave["v(vinp)"]
    assert sample_gain(wave, VDD) == pytest.approx(-0.42 / 0.40, rel=1e-3)


def test_sample_gain_ignores_kickback_on_the_input_pins():
    wave = conversion(held=0.42)
    kick = np.where(wave["time"] > 12.6e-9, 0.006, 0.0)
    wave["v(vinp)"] = wave["v(samp)"] * 0 + 1.1 - kick
    wave["v(vinn)"] = wave["v(samp)"] * 0 + 0.7 + kick
    assert sample_gain(wave, VDD) == pytest.approx(0.42 / 0.40, rel=1e-3)


def test_sample_gain_needs_an_input():
    wave = conversion(held=0.0)
    wave["v(vinp)"] = wave["v(samp)"] * 0 + 0.9
    wave["v(vinn)"] = wave["v(samp)"] * 0 + 0.9
    with pytest.raises(WaveformError):
        sample_gain(wave, VDD)


# ------------------------------------------------------------------------------
# dacgo
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("delays", [DACGO_DELAY, DACGO_DELAY[::-1]])
def test_slowest_dacgo_is_reported_in_either_order(delays, monkeypatch):
    monkeypatch.setattr("tests.synthetic.DACGO_DELAY", list(delays))
    figures = measure(conversion(), vin=0.0123, vdd=VDD)
    assert figures["rdy_dacgo_max_ns"] == pytest.approx(1.3, abs=0.02)


def test_second_dacgo_edge_in_a_cycle_fails():
    wave = conversion()
    time = wave["time"]
    glitch = (time > 17.7e-9) & (time < 17.9e-9)
    wave["v(xdut.dacgo)"] = np.where(glitch, VDD - wave["v(xdut.dacgo)"], wave["v(xdut.dacgo)"])
    with pytest.raises(WaveformError):
        measure(wave, vin=0.0123, vdd=VDD)


# ------------------------------------------------------------------------------
# Code width
# ------------------------------------------------------------------------------
def test_code_width_counts_the_points_of_the_code():
    codes = [132] * 7 + [133] * 17 + [134] * 7
    assert code_width(codes, 133, 0.1) == pytest.approx(1.7)


def test_code_width_of_a_narrow_code():
    codes = [132] * 12 + [133] * 6 + [134] * 13
    assert code_width(codes, 133, 0.1) == pytest.approx(0.6)


@pytest.mark.parametrize("codes", [[133] * 10 + [134] * 5, [132] * 5 + [133] * 10,
                                   [132, 133, -1, 134], [132, 133.5, 134], [132, 134]])
def test_code_width_refuses_a_grid_it_cannot_read(codes):
    with pytest.raises(ValueError):
        code_width(codes, 133, 0.1)
