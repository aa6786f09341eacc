# ==============================================================================
# test_model.py -- model equations and measurement code
# ==============================================================================

import math
import os
import subprocess

import numpy as np
import pytest

from model import linearity, sar, spectrum, spice
from model.transfer import ideal_code

POINTS = 4096


def ideal_slice(c_dac=1.5e-12, c_top=1.6e-12, gain=1.05):
    units, dummy = sar.ideal_units(c_dac)
    vin = np.array([-0.5, -0.25, 0.0, 0.25, 0.5])
    return sar.Slice(vrefp=1.2, vrefn=0.6, vin_cm=0.9, temperature=27.0, c_top_p=c_top,
                     c_top_n=c_top, units_p=units, units_n=units.copy(), dummy_p=dummy,
                     dummy_n=dummy, held_vin=vin, held_diff=gain * vin)


def quantize(signal, bits):
    levels = 2 ** bits
    return np.clip(np.floor(levels / 2 + levels / 2 * signal), 0, levels - 1)


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------
def test_ideal_parameters_give_the_ideal_transfer():
    params = ideal_slice()
    vin = np.random.default_rng(3).uniform(-0.55, 0.55, 5000)
    codes = sar.convert(params, 0.9 + vin / 2, 0.9 - vin / 2)
    expected = [ideal_code(value, params.full_scale) for value in vin]
    assert np.array_equal(codes, expected)


def test_full_scale_is_the_dac_over_the_held_gain():
    params = ideal_slice(c_dac=1.5e-12, c_top=1.6e-12, gain=1.05)
    assert params.alpha == pytest.approx(1.5 / 1.6)
    assert params.full_scale == pytest.approx(2 * 1.5 / 1.6 * 0.6 / 1.05)


def test_sign_of_the_input_sets_the_upper_half():
    params = ideal_slice()
    codes = sar.convert(params, [0.95, 0.85], [0.85, 0.95])
    assert codes[0] > 127 >= codes[1]


def test_offset_moves_the_mid_scale_transition():
    params = ideal_slice()
    params.offset_low = params.offset_high = 2e-3
    codes = sar.convert(params, [0.9 + 0.0005, 0.9 + 0.0015], [0.9 - 0.0005, 0.9 - 0.0015])
    assert list(codes) == [127, 128]


@pytest.mark.parametrize("previous, expected", [(0, 128), (1, 127)])
def test_memory_moves_the_threshold_after_a_one(previous, expected):
    params = ideal_slice()
    params.memory_low = params.memory_high = 1e-3
    vin = 0.5e-3
    code = sar.convert(params, [0.9 + vin / 2], [0.9 - vin / 2], previous=previous)[0]
    assert code == expected


def test_each_decision_follows_the_one_before():
    params = ideal_slice()
    params.memory_low = params.memory_high = 0.3 * params.lsb
    lsb = params.lsb
    # code 133 (1000 0101) is entered at d0 after a 0 and left at d1 after a 1
    vin = np.array([4.8, 5.1, 5.9, 6.2]) * lsb
    codes = sar.convert(params, 0.9 + vin / 2, 0.9 - vin / 2)
    assert list(codes) == [133, 133, 133, 133]
    vin = np.array([4.6, 6.4]) * lsb
    assert list(sar.convert(params, 0.9 + vin / 2, 0.9 - vin / 2)) == [132, 134]


def test_samples_in_order_take_the_last_bit_before():
    params = ideal_slice()
    params.memory_low = params.memory_high = 0.4 * params.lsb
    # code 129 ends in a 1, which lifts the next mid-scale threshold above -0.2 LSB
    vin = np.array([1.5, -0.2]) * params.lsb
    assert list(sar.convert(params, 0.9 + vin / 2, 0.9 - vin / 2)) == [129, 128]
    assert list(sar.convert_in_order(params, 0.9 + vin / 2, 0.9 - vin / 2)) == [129, 127]


def test_input_under_the_resolvable_one_stores_zero():
    params = ideal_slice()
    params.resolvable = 1e-3
    assert sar.convert(params, [0.9 + 0.0002], [0.9 - 0.0002])[0] == 127


def test_ktc_noise_of_two_plates():
    params = ideal_slice(c_top=1e-12)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 1e-12)
    assert params.ktc_sigma == pytest.approx(expected)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
def sine(bits, cycles, amplitude=1.0):
    phase = 2 * np.pi * cycles * np.arange(POINTS) / POINTS
    return quantize(amplitude * np.sin(phase) * (1 - 2 ** -bits), bits)


def test_ideal_8_bit_quantizer_gives_49_9_db():
    _, cycles = spectrum.coherent_frequency(4.9e6, 10e6, POINTS)
    assert spectrum.sndr_db(sine(8, cycles), cycles) == pytest.approx(49.9, abs=0.3)


def test_one_bit_less_loses_6_db():
    _, cycles = spectrum.coherent_frequency(4.9e6, 10e6, POINTS)
    assert spectrum.sndr_db(sine(7, cycles), cycles) == pytest.approx(43.9, abs=0.3)


def test_tone_above_nyquist_folds():
    tone, cycles = spectrum.coherent_frequency(39e6, 10e6, POINTS)
    assert cycles % 2 == 1
    assert tone == pytest.approx(39e6, rel=1e-3)
    assert spectrum.signal_bin(cycles, POINTS) < POINTS // 2
    assert spectrum.sndr_db(sine(8, cycles), cycles) == pytest.approx(49.9, abs=0.3)


def test_record_that_is_not_coherent_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(sine(8, 2006), 2006)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(1000), 7)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def ramp_with_step(code, extra, hits=64):
    """Codes of a ramp through a quantizer whose code is extra LSB wider."""
    edges = np.arange(1, 256, dtype=float)
    edges[code:] += extra
    ramp = np.linspace(-1, edges[-1] + 1, 258 * hits)
    return np.searchsorted(edges, ramp, side="right")


def test_clean_ramp_passes():
    dnl, inl = linearity.dnl_inl(linearity.ramp_histogram(ramp_with_step(100, 0.0)))
    assert np.max(np.abs(dnl)) < 0.05
    assert linearity.instance_pass(dnl, inl) == 1


def test_planted_dnl_step_is_found_at_its_code():
    dnl, inl = linearity.dnl_inl(linearity.ramp_histogram(ramp_with_step(100, 0.6)))
    assert np.argmax(dnl) + 1 == 100
    assert dnl.max() == pytest.approx(0.6, abs=0.05)
    assert linearity.instance_pass(dnl, inl) == 0


def test_narrow_code_gives_negative_dnl():
    dnl, _ = linearity.dnl_inl(linearity.ramp_histogram(ramp_with_step(60, -0.3)))
    assert np.argmin(dnl) + 1 == 60
    assert dnl.min() == pytest.approx(-0.3, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3)])
def test_worst_dnl_in_both_orders(first, second):
    dnl = np.zeros(254)
    dnl[10], dnl[200] = first, second
    assert linearity.instance_pass(dnl, np.zeros(254)) == 0
    assert linearity.instance_pass(dnl / 2, np.zeros(254)) == 1


def test_ramp_that_misses_an_end_fails():
    with pytest.raises(ValueError):
        linearity.dnl_inl(linearity.ramp_histogram(np.arange(0, 255)))
    with pytest.raises(ValueError):
        linearity.ramp_histogram([])


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------
def test_figures_are_read():
    text = "Circuit: x\nalpha = 0.93\nnote = something\nc_top = 1.6e-12\nngspice-45 done\n"
    assert spice.parse_figures(text, ["alpha", "c_top"]) == {"alpha": 0.93, "c_top": 1.6e-12}


@pytest.mark.parametrize("text", [
    "alpha = 0.93\n",
    "alpha = 0.93\nc_top = nan\n",
    "alpha = 0.93\nc_top = 1.6e-1x\n",
    "alpha = 0.93\nError: no such vector c_top\nc_top = 1e-12\n",
    "",
])
def test_garbled_or_missing_figures_fail(text):
    with pytest.raises(spice.SpiceError):
        spice.parse_figures(text, ["alpha", "c_top"])


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def fake_ngspice(monkeypatch, output, code=0):
    def run(command, cwd, stdout, stderr, check):
        stdout.write(output)
        return subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_finished_run_is_read(signoff_files, monkeypatch):
    fake_ngspice(monkeypatch, "alpha = 0.93\nngspice-45 done\n")
    figures = spice.run_deck("benches/slice.sp", signoff_files / "run", "slice", ["alpha"],
                             params={"vin": 0.1})
    assert figures["alpha"] == 0.93
    deck = (signoff_files / "run" / "slice.sp").read_text()
    assert ".param vin = 0.1" in deck and "$ROOT" not in deck


def test_truncated_run_fails(signoff_files, monkeypatch):
    fake_ngspice(monkeypatch, "alpha = 0.93\n")
    with pytest.raises(spice.SpiceError):
        spice.run_deck("benches/slice.sp", signoff_files / "run", "slice", ["alpha"])


def test_failed_run_fails(signoff_files, monkeypatch):
    fake_ngspice(monkeypatch, "alpha = 0.93\nngspice-45 done\n", code=1)
    with pytest.raises(spice.SpiceError):
        spice.run_deck("benches/slice.sp", signoff_files / "run", "slice", ["alpha"])


def test_missing_parameter_line_fails(signoff_files, monkeypatch):
    fake_ngspice(monkeypatch, "alpha = 0.93\nngspice-45 done\n")
    with pytest.raises(spice.SpiceError):
        spice.run_deck("benches/slice.sp", signoff_files / "run", "slice", ["alpha"],
                       params={"nosuch": 1})


def test_run_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SpiceError):
        spice.run_deck("benches/slice.sp", tmp_path, "slice", ["alpha"])
