# ==============================================================================
# test_drift_table.py -- seed-by-seed drift of the model and the bisection
# ==============================================================================

import pytest

from scripts.drift_table import pairs, summary
from scripts.sweep_results import read_runs

CORNERS = {"ff_hot": {}, "tt": {}}


def write(root, bench, label, text):
    folder = root / bench / "spec" / bench / label
    folder.mkdir(parents=True)
    (folder / ("command.log" if bench == "linearity" else "run.log")).write_text(text)


def model(root, sample, low, high, cm_low=0.352, cm_high=0.624):
    write(root, "linearity", f"ff_hot_sample_{sample}",
          f"offset_low_mv = {low}\noffset_high_mv = {high}\ndrift_mv = {high - low}\n"
          f"cm_low_v = {cm_low}\ncm_high_v = {cm_high}\ninstance_pass = 1\n")


def bisection(root, sample, low, high, cm_low=0.352, cm_high=0.624):
    write(root, "comp_offset", f"ff_hot_vcm0_{cm_high}_vcm7_{cm_low}_vicm_0.65_sample_{sample}",
          f"offset_low_mv = {low}\noffset_high_mv = {high}\ndrift_mv = {high - low}\n")


# ------------------------------------------------------------------------------
# Pairs and summary
# ------------------------------------------------------------------------------
def test_pairs_by_sample_and_differences(tmp_path):
    model(tmp_path, 1, -1.0, 1.0)
    model(tmp_path, 2, 0.5, 0.0)
    model(tmp_path, 3, 0.0, 0.0)
    bisection(tmp_path, 2, 0.5, 0.3)
    bisection(tmp_path, 1, -1.0, 0.8)
    rows = pairs(read_runs(tmp_path, CORNERS))
    assert [row["sample"] for row in rows] == [1, 2]
    figures = summary(rows)
    assert figures["samples"] == 2
    assert figures["drift_difference_max_mv"] == pytest.approx(0.3)
    assert figures["offset_difference_max_mv"] == pytest.approx(0.3)
    assert figures["drift_difference_mean_mv"] == pytest.approx(-0.05)
    assert figures["drift_sigma_model_mv"] == pytest.approx(2.5 / 2 ** 0.5)
    assert figures["drift_sigma_bisection_mv"] == pytest.approx(2.0 / 2 ** 0.5)
    assert figures["pairs_apart"] == 1


def test_sign_of_a_difference_is_the_model_less_the_bisection(tmp_path):
    model(tmp_path, 1, 0.0, 2.0)
    bisection(tmp_path, 1, 0.0, 1.0)
    assert summary(pairs(read_runs(tmp_path, CORNERS)))["drift_difference_mean_mv"] == pytest.approx(1.0)


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------
def test_other_common_modes_are_refused(tmp_path):
    model(tmp_path, 1, 0.0, 1.0)
    bisection(tmp_path, 1, 0.0, 1.0, cm_low=0.3, cm_high=0.65)
    with pytest.raises(ValueError):
        pairs(read_runs(tmp_path, CORNERS))


def test_a_missing_figure_is_refused(tmp_path):
    model(tmp_path, 1, 0.0, 1.0)
    write(tmp_path, "comp_offset", "ff_hot_vcm0_0.624_vcm7_0.352_vicm_0.65_sample_1",
          "offset_low_mv = 0.1\noffset_high_mv = \n")
    with pytest.raises(ValueError):
        pairs(read_runs(tmp_path, CORNERS))


def test_no_common_sample_is_refused(tmp_path):
    model(tmp_path, 1, 0.0, 1.0)
    bisection(tmp_path, 2, 0.0, 1.0)
    with pytest.raises(ValueError):
        pairs(read_runs(tmp_path, CORNERS))
