# ==============================================================================
# test_bench_copies.py -- bench replicas against the comparator schematic
# ==============================================================================

import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SIZES = ("w", "l", "nf", "ad", "as", "pd", "ps")

# bench device, comparator device
NOISE_COPY = [("xnz_tail", "xtailw"), ("xnz_inp", "xinp"), ("xnz_inn", "xinn"), ("xvtn", "xcnp")]
DECISION_REPLICAS = [("xrb_p", "xbpa"), ("xrb_n", "xbpb"), ("xrt_p", "xtpp"), ("xrt_n", "xtpn")]


def devices(path):
    """Model and sizes of every MOSFET instance, by instance name."""
    found = {}
    with open(os.path.join(ROOT, path)) as handle:
        for line in handle:
            fields = line.split()
            if not fields or not fields[0].lower().startswith("x"):
                continue
            models = [field for field in fields if field.startswith("sky130_fd_pr__")]
            if not models or "fet" not in models[0]:
                continue
            sizes = dict(field.split("=", 1) for field in fields if "=" in field)
            found[fields[0].lower()] = (models[0], {key: float(sizes.get(key, 1 if key == "nf" else 0))
                                                     for key in SIZES})
    return found


def compare(bench, pairs):
    copies = devices(bench)
    schematic = devices("circuits/comparator.spice")
    for copy, original in pairs:
        assert copy in copies, f"{bench} has no {copy}"
        assert original in schematic, f"comparator.spice has no {original}"
        assert copies[copy] == schematic[original], f"{bench}: {copy} differs from {original}"


def test_noise_copy_matches_the_comparator():
    compare("benches/comp_noise.sp", NOISE_COPY)


def test_decision_replicas_match_the_comparator():
    compare("benches/comp_decision.sp", DECISION_REPLICAS)


def test_a_changed_size_is_caught(tmp_path):
    text = open(os.path.join(ROOT, "benches/comp_noise.sp")).read()
    changed = tmp_path / "comp_noise.sp"
    changed.write_text(text.replace("w=60 ", "w=61 ", 1))
    with pytest.raises(AssertionError):
        compare(str(changed), NOISE_COPY)


def test_a_missing_copy_is_caught(tmp_path):
    changed = tmp_path / "comp_noise.sp"
    changed.write_text("* no devices\n")
    with pytest.raises(AssertionError):
        compare(str(changed), NOISE_COPY)
