# ==============================================================================
# test_sweeps.py -- sweep configurations and their result reader
# ==============================================================================

import tomllib
from pathlib import Path

import pytest

from scripts.crossings_table import judge
from scripts.sweep_results import faults, find, load_config, read_figures, read_runs, row_bounds, split_label

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"ss": {}, "ss_hot_low": {}, "tt": {}}


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------
def test_every_configuration_takes_the_blocks_from_one_file():
    for path in ("signoff/ocoslice.toml", "signoff/crossings.toml", "sweeps/crossings.toml", "sweeps/timeout.toml",
                 "sweeps/linearity.toml"):
        config = tomllib.loads((ROOT / path).read_text())
        included = config.get("include", [])
        assert "signoff/parts/blocks.toml" in ([included] if isinstance(included, str) else included), path
        for key in ("library", "cell", "bench"):
            assert key not in config or path.startswith("sweeps/timeout"), f"{path} has its own [{key}]"


def test_crossing_rows_carry_the_locked_bounds(monkeypatch):
    monkeypatch.chdir(ROOT)
    locked = load_config("signoff/ocoslice.limits.toml")
    sweep = load_config("sweeps/crossings.toml")
    for figure in ("slice.t_conv_ns", "slice.code_error_lsb", "sampler.settle_error_lsb", "comp_noise.noise_mv"):
        assert row_bounds(sweep, figure) == row_bounds(locked, figure)


def test_timeout_configuration_keeps_the_locked_corners(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners = load_config("sweeps/timeout.toml")["corners"]
    assert list(corners) == ["tt", "ss_cold", "ff_hot", "ss_hot_low"]


# ------------------------------------------------------------------------------
# Run folders and logs
# ------------------------------------------------------------------------------
def test_labels_take_the_longest_corner():
    assert split_label("ss_hot_low_vin_-0.0013", CORNERS) == ("ss_hot_low", {"vin": -0.0013})
    assert split_label("ss_hot_low", CORNERS) == ("ss_hot_low", {})
    assert split_label("tt_code_3.0", CORNERS) == ("tt", {"code": 3.0})


def test_labels_that_do_not_pair_up_are_refused():
    with pytest.raises(ValueError):
        split_label("tt_vin", CORNERS)
    with pytest.raises(ValueError):
        split_label("ff_hot", CORNERS)


def test_figures_from_echo_and_meas_lines(tmp_path):
    (tmp_path / "run.log").write_text("resolve_mv = 0.172\n"
                                      "tr2                 =  1.749898e-08 at=  1e-08\n"
                                      "step delta_ps -200 rdy edges 1\n"
                                      "eval_floor_ns = \n"
                                      "tr2 = 1.8e-08\n")
    (tmp_path / "post.log").write_text("t_conv_ns = 60.8654\ncode = 127\n")
    figures = read_figures(tmp_path)
    assert figures["resolve_mv"] == [0.172]
    assert figures["tr2"] == [1.749898e-08, 1.8e-08]
    assert figures["t_conv_ns"] == [60.8654]
    assert figures["code"] == [127.0]
    assert "eval_floor_ns" not in figures


def test_runs_are_found_by_corner_and_condition(tmp_path):
    for label, value in (("ss_hot_low_vin_0.0", 61.0), ("ss_hot_low_vin_-0.0013", 60.9), ("tt_vin_0.0", 37.0)):
        folder = tmp_path / "call" / "spec" / "slice" / label
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"t_conv_ns = {value}\n")
    runs = read_runs(tmp_path, CORNERS)
    assert [run.value("t_conv_ns") for run in find(runs, "slice", "ss_hot_low", vin=0.0)] == [61.0]
    assert len(find(runs, "slice", "ss_hot_low")) == 2


# ------------------------------------------------------------------------------
# Verdicts
# ------------------------------------------------------------------------------
def test_verdicts_near_and_past_a_bound():
    assert judge(60.0, (None, 70)) == "pass"
    assert judge(64.0, (None, 70)) == "close"
    assert judge(70.5, (None, 70)) == "fail"
    assert judge(1.05, (1.0, None)) == "close"
    assert judge(None, (None, 70)) == "fail"
    assert judge(1, (1, None), exact=True) == "pass"


def test_row_verdicts_are_no_failed_runs(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("slice tt vin=0.0: t_conv_ns=37.4, code=128\n"
                   "row model_agreement, not measured: 1 of 1 runs gave no value; see build/x/run.log\n"
                   "clkgen_race ss_hot_low: the measure tc2 found nothing; see build/y/run.log\n")
    assert faults(log) == ["clkgen_race ss_hot_low: the measure tc2 found nothing; see build/y/run.log"]
