# ==============================================================================
# test_loop.py -- comparator and loop timing parameters on known records
# ==============================================================================

import math
import os

import numpy as np
import pytest

from model import loop
from model.spice import SpiceError
from model.waveform import WaveformError
from tests.synthetic import VDD, logic, write_table
from tests.test_bench_copies import NOISE_COPY, compare

LEVEL = VDD / 2


# ------------------------------------------------------------------------------
# Threshold records
# ------------------------------------------------------------------------------
def split_run(vid, threshold, gain=2.0, tau=60e-12, start=0.6e-9, end=2.6e-9, swing=1.6):
    """Raw-node split of one evaluation: linear growth that saturates at the rails."""
    time = np.arange(0.0, end, 2e-12)
    grow = gain * (vid - threshold) * np.exp(np.clip(time - start, 0, None) / tau)
    return vid, time, swing * np.tanh(grow / swing)


def steered(threshold, vids=(0.0, 1e-3, 3.17e-3, 3.47e-3, 3.26e-3)):
    return [split_run(vid, threshold) for vid in vids]


def test_threshold_of_a_known_record():
    assert loop.threshold(steered(3.2671e-3)) == pytest.approx(3.2671e-3, abs=2e-6)


def test_threshold_does_not_depend_on_run_order():
    runs = steered(-2.331e-3, vids=(0.0, -1e-3, -2.2e-3, -2.5e-3, -2.35e-3))
    forward = loop.threshold(runs)
    backward = loop.threshold(runs[::-1])
    assert forward == pytest.approx(-2.331e-3, abs=2e-6)
    assert backward == pytest.approx(forward, abs=1e-9)


def test_threshold_takes_the_two_closest_runs():
    runs = steered(0.5e-3, vids=(12e-3, -9e-3, 0.45e-3, 0.8e-3))
    assert loop.threshold(runs) == pytest.approx(0.5e-3, abs=2e-6)


def test_threshold_needs_two_runs_apart():
    with pytest.raises(ValueError):
        loop.threshold(steered(1e-3, vids=(0.0,)))
    with pytest.raises(ValueError):
        loop.threshold(steered(1e-3, vids=(0.0, 10e-6)))


def test_threshold_far_from_every_run_is_refused():
    with pytest.raises(ValueError, match="more than"):
        loop.threshold(steered(8e-3, vids=(0.0, 1e-3)))


def test_split_that_falls_with_the_input_is_refused():
    runs = [(vid, time, -split) for vid, time, split in steered(3.2e-3)]
    with pytest.raises(ValueError, match="grow"):
        loop.threshold(runs)


def test_decision_against_the_threshold_is_refused():
    runs = steered(3.2671e-3)
    vid, time, split = runs[0]
    runs[0] = (vid, time, -split)
    with pytest.raises(ValueError, match="decided against"):
        loop.threshold(runs)


def test_linear_limit_interpolates_the_crossing():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    split = np.array([0.0, -0.1, -0.5, -1.0])
    assert loop.linear_limit(time, split, 0.3) == pytest.approx(1.5)
    assert loop.linear_limit(time, split, 2.0) == 3.0
    with pytest.raises(ValueError):
        loop.linear_limit(time, split + 0.4, 0.3)


# ------------------------------------------------------------------------------
# Decision time
# ------------------------------------------------------------------------------
def test_regeneration_through_two_known_points():
    tau, t_lsb = 55e-12, 1.88e-9
    t_small = t_lsb + tau * math.log(4.1e-3 / 50e-6)
    assert loop.regeneration(t_lsb, t_small, 4.1e-3, 50e-6) == pytest.approx(tau, rel=1e-9)


def test_regeneration_refuses_a_small_input_that_decides_first():
    with pytest.raises(ValueError):
        loop.regeneration(1.9e-9, 1.8e-9, 4.1e-3, 50e-6)
    with pytest.raises(ValueError):
        loop.regeneration(1.8e-9, 1.9e-9, 50e-6, 4.1e-3)


@pytest.mark.parametrize("values", [[1.2e-9, 1.5e-9], [1.5e-9, 1.2e-9]])
def test_worst_is_the_longest_in_either_order(values):
    assert loop.worst(values) == 1.5e-9


def test_worst_of_nothing_is_refused():
    with pytest.raises(ValueError):
        loop.worst([])


def regeneration_figures(t_lsb=(1.86e-9, 1.88e-9), t_small=(2.10e-9, 2.13e-9),
                         splits=(1, -1, 1, -1)):
    figures = {"t_lsb_pos": t_lsb[0], "t_lsb_neg": t_lsb[1],
               "t_small_pos": t_small[0], "t_small_neg": t_small[1],
               "t_int_low": 1.0e-9, "t_int_high": 1.1e-9,
               "noise_low": 0.1e-3, "noise_high": 0.11e-3}
    for case, sign in zip(("lsb_pos", "lsb_neg", "small_pos", "small_neg"), splits):
        figures[f"split_{case}"] = 1.6 * sign
    return figures


OFFSET = {"cm_low": 0.36, "cm_high": 0.64, "offset_low": -0.6e-3, "offset_high": -0.7e-3,
          "after_zero_low": -0.65e-3, "after_zero_high": -0.75e-3}


@pytest.mark.parametrize("t_lsb", [(1.86e-9, 1.88e-9), (1.88e-9, 1.86e-9)])
def test_decision_takes_the_slower_side_and_the_mean_slope(tmp_path, monkeypatch, t_lsb):
    figures = regeneration_figures(t_lsb=t_lsb)
    monkeypatch.setattr(loop.spice, "run_deck", lambda *args, **kwargs: figures)
    result = loop.decision(str(tmp_path), OFFSET)
    assert result["t_lsb"] == 1.88e-9
    assert result["tau_regen"] == pytest.approx((2.115e-9 - 1.87e-9) / math.log(82), rel=1e-9)
    settings = (tmp_path / "comp_regeneration.param").read_text()
    assert ".param th_high = -0.00075" in settings


def test_decision_the_wrong_way_is_refused(tmp_path, monkeypatch):
    figures = regeneration_figures(splits=(1, -1, -1, -1))
    monkeypatch.setattr(loop.spice, "run_deck", lambda *args, **kwargs: figures)
    with pytest.raises(SpiceError, match="wrong way"):
        loop.decision(str(tmp_path), OFFSET)


# ------------------------------------------------------------------------------
# Threshold deck output
# ------------------------------------------------------------------------------
def threshold_deck(folder, thresholds, common_modes=(0.36, 0.64), memories=(0.0, 0.0)):
    """Tables and figures as the threshold deck writes them, after a 0 and after a 1."""
    figures, run = {}, 0
    for common_mode, value, memory in zip(common_modes, thresholds, memories):
        for after in (0, 1):
            shifted = value + memory * (2 * after - 1)
            for vid in (shifted - 0.4e-3, shifted + 0.6e-3, shifted + 0.01e-3, shifted - 0.29e-3):
                run += 1
                _, time, split = split_run(vid, shifted)
                write_table(os.path.join(folder, f"comp_threshold_{run}.txt"),
                            {"time": time, "vd": split}, ["vd"])
                figures.update({f"run{run}_cm": common_mode, f"run{run}_after": float(after),
                                f"run{run}_preset_split": 1.6 * (2 * after - 1),
                                f"run{run}_vid": vid, f"run{run}_end": float(time[-1])})
    figures["runs"] = float(run)
    return figures


def fake_threshold_deck(thresholds, spoil=None, memories=(0.0, 0.0)):
    def run_deck(body, folder, name, expect, includes=()):
        figures = threshold_deck(folder, thresholds, memories=memories)
        if spoil:
            spoil(folder, figures)
        return figures
    return run_deck


def test_offsets_from_deck_output(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spice, "run_deck", fake_threshold_deck((1.5e-3, -0.8e-3)))
    result = loop.offsets(str(tmp_path))
    assert result["offset_low"] == pytest.approx(1.5e-3, abs=2e-6)
    assert result["offset_high"] == pytest.approx(-0.8e-3, abs=2e-6)
    assert result["memory_low"] == pytest.approx(0.0, abs=2e-6)
    assert result["after_zero_high"] == pytest.approx(-0.8e-3, abs=2e-6)
    assert (tmp_path / "comp_threshold.param").read_text().split("\n")[:2] == [
        ".param cm_a = 0.36", ".param cm_b = 0.64"]


@pytest.mark.parametrize("memories", [(1.2e-3, 0.8e-3), (-0.3e-3, 0.5e-3)])
def test_memory_is_half_the_move_after_a_one(tmp_path, monkeypatch, memories):
    monkeypatch.setattr(loop.spice, "run_deck",
                        fake_threshold_deck((1.5e-3, -0.8e-3), memories=memories))
    result = loop.offsets(str(tmp_path))
    assert result["memory_low"] == pytest.approx(memories[0], abs=2e-6)
    assert result["memory_high"] == pytest.approx(memories[1], abs=2e-6)
    assert result["offset_low"] == pytest.approx(1.5e-3, abs=2e-6)
    assert result["offset_high"] == pytest.approx(-0.8e-3, abs=2e-6)
    assert result["after_zero_low"] == pytest.approx(1.5e-3 - memories[0], abs=2e-6)


def truncate(folder, figures):
    path = os.path.join(folder, "comp_threshold_3.txt")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[: len(lines) // 2]) + "\n")


def garble(folder, figures):
    path = os.path.join(folder, "comp_threshold_6.txt")
    lines = open(path).read().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    open(path, "w").write("\n".join(lines) + "\n")


def drop_field(folder, figures):
    del figures["run5_vid"]


def stray_mode(folder, figures):
    figures["run2_cm"] = 0.5


def count_too_many(folder, figures):
    figures["runs"] = 17.0


def preset_the_wrong_way(folder, figures):
    figures["run6_preset_split"] = -1.6


def preset_of_no_decision(folder, figures):
    figures["run3_after"] = 0.5


def runs_of_one_preset_missing(folder, figures):
    for run in range(5, 9):
        figures[f"run{run}_after"] = 0.0
        figures[f"run{run}_preset_split"] = -1.6


def count_not_whole(folder, figures):
    figures["runs"] = 7.5


@pytest.mark.parametrize("spoil", [truncate, garble, drop_field, stray_mode, count_too_many,
                                   count_not_whole, preset_the_wrong_way, preset_of_no_decision,
                                   runs_of_one_preset_missing])
def test_spoilt_threshold_output_is_refused(tmp_path, monkeypatch, spoil):
    monkeypatch.setattr(loop.spice, "run_deck", fake_threshold_deck((1.5e-3, -0.8e-3), spoil))
    with pytest.raises(SpiceError):
        loop.offsets(str(tmp_path))


def test_offsets_need_two_ordered_modes(tmp_path):
    with pytest.raises(ValueError):
        loop.offsets(str(tmp_path), (0.64, 0.36))


# ------------------------------------------------------------------------------
# Conversion records
# ------------------------------------------------------------------------------
DECIDE = [1.86, 1.74, 1.75, None, 1.91, 1.87, 1.94, 1.97]
CLK_FALL = [0.30, 0.29, 0.31, None, 0.28, 0.33, 0.29, 0.30]
RDY = [1.08, 1.05, 1.11, None, 1.07, 1.06, 1.02, 1.09]
LOGIC = [1.02, 0.95, 0.97, 0.99, 1.00, 0.96, 0.94]
CONTROL = [0.48, 0.40, 0.41, 0.42, 0.40, 0.43, 0.39]
WAIT = [2.39, 2.35, 2.37, 2.36, 2.38, 2.40, 2.36]
TIMEOUT = 2.4
STORE = 0.27
START = 2.40
T_SAMPLED = 2.17


def reverse_cycles(lists):
    """Per-cycle delays in reverse cycle order, the timed-out cycle kept in place."""
    decided, logic_lists = lists[:3], lists[3:]
    out = []
    for values in decided:
        kept = [value for value in values if value is not None][::-1]
        out.append(kept[:3] + [None] + kept[3:])
    return out + [values[::-1] for values in logic_lists]


def conversion_record(decide, clk_fall, rdy, logic_delay, control, wait, glitch=False,
                      second_strobe=False):
    """Waveforms of one conversion whose loop delays are known by construction (ns)."""
    time = np.arange(0.0, 70e-9, 5e-12)
    ns = 1e-9
    rises, falls, ready, valid_edges = [], [], [], []
    clock = T_SAMPLED + START
    strobes, control_edges = [], {name: [T_SAMPLED + 0.2] for name in loop.CONTROLS}
    for index in range(loop.BITS):
        rises.append(clock)
        if decide[index] is None:
            falls.append(clock + TIMEOUT)
            ready.append(falls[-1] + 0.4)
        else:
            valid = clock + decide[index]
            falls.append(valid + clk_fall[index])
            ready.append(valid + rdy[index])
            valid_edges += [valid, falls[-1] + 0.5]
        if index < loop.BITS - 1:
            strobe = ready[-1] + logic_delay[index]
            strobes.append(strobe)
            if second_strobe and index == 2:
                strobes.append(strobe + 0.2)
            name = loop.CONTROLS[index % len(loop.CONTROLS)]
            control_edges[name].append(ready[-1] + control[index])
            if glitch and index == 4:
                other = loop.CONTROLS[-1]
                control_edges[other] += [ready[-1] + 0.2, ready[-1] + control[index] + 0.1]
            clock = strobe + wait[index]
    done = ready[-1] + STORE

    wave = {"time": time}
    wave["samp_d"] = logic(time, [T_SAMPLED * ns], True)
    wave["clk"] = logic(time, sorted(t * ns for t in rises + falls), False)
    wave["valid"] = logic(time, sorted(t * ns for t in valid_edges), False)
    rdy_falls = [rise + 0.2 for rise in rises]
    wave["rdy"] = logic(time, sorted(t * ns for t in rdy_falls + ready), True)
    wave["dacgo"] = logic(time, [t * ns for t in strobes], False)
    wave["done"] = logic(time, [done * ns], False)
    for name, toggles in control_edges.items():
        wave[name] = logic(time, sorted(t * ns for t in toggles), False)
    return wave


DELAYS = [DECIDE, CLK_FALL, RDY, LOGIC, CONTROL, WAIT]


@pytest.mark.parametrize("delays", [DELAYS, reverse_cycles(DELAYS)], ids=["forward", "reversed"])
def test_loop_timing_of_a_known_conversion(delays):
    decide, clk_fall, rdy, logic_delay, control, wait = delays
    result = loop.loop_timing(conversion_record(*delays), LEVEL)
    expect = {
        "t_start": START, "t_clk_fall": 0.33, "t_rdy": 1.11, "t_logic": 1.02,
        "t_logic_control": 0.48, "t_wait": 2.40, "t_store": STORE, "t_decide_max": 1.97,
    }
    for key, value in expect.items():
        assert result[key] == pytest.approx(value * 1e-9, abs=1e-12), key
    settle = min(strobe - edge + later for strobe, edge, later
                 in zip(logic_delay, control, wait))
    assert result["t_settle_min"] == pytest.approx(settle * 1e-9, abs=1e-12)
    bits = [value * 1e-9 for value in logic_delay]
    assert result["t_logic_bits"] == pytest.approx(bits, abs=1e-12)
    assert result["cycles_decided"] == 7
    assert result["control_glitches"] == 0


def test_latest_control_edge_wins_over_a_glitch():
    result = loop.loop_timing(conversion_record(*DELAYS, glitch=True), LEVEL)
    assert result["control_glitches"] == 2
    assert result["t_logic_control"] == pytest.approx(0.50e-9, abs=1e-12)


def test_second_dacgo_edge_is_refused():
    with pytest.raises(WaveformError, match="dacgo"):
        loop.loop_timing(conversion_record(*DELAYS, second_strobe=True), LEVEL)


def test_conversion_without_a_decision_is_refused():
    timed_out = [[None] * loop.BITS] * 3 + DELAYS[3:]
    with pytest.raises(WaveformError, match="no cycle"):
        loop.loop_timing(conversion_record(*timed_out), LEVEL)


def test_conversion_cut_before_done_is_refused():
    wave = conversion_record(*DELAYS)
    cut = {name: values[wave["time"] < 50e-9] for name, values in wave.items()}
    with pytest.raises(WaveformError):
        loop.loop_timing(cut, LEVEL)


def fake_loop_decks(wave, end, timeout=2.4e-9):
    def run_deck(body, folder, name, expect, includes=()):
        if name == "clk_conversion":
            write_table(os.path.join(folder, "clk_conversion.txt"), wave, loop.CONVERSION_NAMES)
            return {"t_last": end}
        return {"t_timeout": timeout}
    return run_deck


def test_cycle_from_deck_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wave = conversion_record(*DELAYS)
    monkeypatch.setattr(loop.spice, "run_deck", fake_loop_decks(wave, float(wave["time"][-1])))
    result = loop.cycle(str(tmp_path), code=4)
    assert result["t_timeout"] == 2.4e-9
    assert result["t_rdy"] == pytest.approx(1.11e-9, abs=1e-12)
    assert result["bit_cycle_parts"] == pytest.approx((1.97 + 1.11 + 1.02 + 2.40) * 1e-9, abs=1e-12)
    assert result["bit_cycle"] <= result["bit_cycle_parts"]
    assert ".param code = 4" in (tmp_path / "clk_conversion.param").read_text()


def test_cycle_with_a_truncated_table_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    wave = conversion_record(*DELAYS)
    cut = {name: values[wave["time"] < 40e-9] for name, values in wave.items()}
    monkeypatch.setattr(loop.spice, "run_deck", fake_loop_decks(cut, float(wave["time"][-1])))
    with pytest.raises(SpiceError):
        loop.cycle(str(tmp_path))


def test_cycle_refuses_a_code_out_of_range(tmp_path):
    with pytest.raises(ValueError):
        loop.cycle(str(tmp_path), code=8)


def test_budget_adds_the_cycle_up():
    timing = {"t_lsb": 1.9e-9, "t_rdy": 1.1e-9, "t_logic": 1.0e-9, "t_wait": 2.4e-9,
              "t_start": 2.4e-9, "t_store": 0.3e-9}
    result = loop.budget(timing)
    assert result["bit_cycle_model"] == pytest.approx(6.4e-9)
    assert result["t_conversion_model"] == pytest.approx((2.4 + 7 * 6.4 + 1.9 + 1.1 + 0.3) * 1e-9)


def test_budget_takes_each_bit_its_own_logic_delay():
    bits = [1.0e-9, 0.6e-9, 0.7e-9, 0.6e-9, 0.8e-9, 0.5e-9, 0.6e-9]
    timing = {"t_lsb": 1.9e-9, "t_rdy": 1.1e-9, "t_logic": 1.0e-9, "t_wait": 2.4e-9,
              "t_start": 2.4e-9, "t_store": 0.3e-9, "t_logic_bits": bits}
    result = loop.budget(timing)
    assert result["bit_cycle_model"] == pytest.approx(6.4e-9)
    expected = (2.4 + 7 * 5.4 + sum(bits) * 1e9 + 1.9 + 1.1 + 0.3) * 1e-9
    assert result["t_conversion_model"] == pytest.approx(expected)
    with pytest.raises(ValueError):
        loop.budget({**timing, "t_logic_bits": bits[:6]})


# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------
def test_noise_copy_of_the_regeneration_deck_matches_the_comparator():
    compare(loop.REGENERATION_BODY, NOISE_COPY)
