#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py -- worst figures at the crossed corners
# ==============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from scripts.sweep_results import faults, find, load_config, number, read_runs, row_bounds, simple_table  # noqa: E402

CLOSE = 0.10
COUNTS = ("rdy_edges_min", "rdy_edges_max", "extra_clk_max")
STRETCH = ("Conversion time, stretch row (ns)",)
METASTABLE_INPUTS = (0.0, -0.0013)
CODES = range(8)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Each entry: label, bench, figure, worst ("max", "min" or "abs") and bound.
# A bound of "row" is read from the configuration. ROWS are judged by a
# specification or project row, BUDGETS by the architecture's budgets, and a
# bound of (None, None) only reports.
ROWS = [
    ("Conversion time (ns)",                   "slice", "t_conv_ns",          "max", "row"),
    ("Conversion time, stretch row (ns)",      "slice", "t_conv_ns",          "max", (None, 50)),
    ("Code error (LSB)",                       "slice", "code_error_lsb",     "max", "row"),
    ("Input-referred full scale (Vpp)",        "slice", "fs_in_vpp",          "min", "row"),
    ("Attenuation alpha, by charge",           "slice", "alpha",              "min", (0.84, None)),
    ("DAC settling left at a clk rise (LSB)",  "slice", "dac_settle_max_lsb", "abs", "row"),
    ("Power at 10 MS/s, row at tt only (uW)",  "slice", "power_uw",           "max", (None, 400)),
    ("Sampler settling, mid-scale (LSB)",      "sampler", "settle_error_lsb", "max", "row"),
    ("Comparator noise, 0.3 and 0.65 V (mV)",  "comp_noise", "noise_mv",      "max", "row"),
    ("rdy edges at a late valid, least",       "clkgen_race", "rdy_edges_min", "min", "row"),
    ("rdy edges at a late valid, most",        "clkgen_race", "rdy_edges_max", "max", "row"),
]
BUDGETS = [
    ("samp_d after the gates are off (ns)",    "sampler", "samp_d_margin_ns", "min", (0.2, None)),
    ("CDAC MSB step left after 2 ns (LSB)",    "cdac_settle", "dac_settle_max_lsb", "max", (None, 0.25)),
    ("Decision at 1 LSB, 0.64 V (ns)",         "comp_decision", "t_decide_ns", "max", (None, 2.0)),
    ("Comparator reset (ns)",                  "comp_decision", "t_reset_ns", "max", (None, 0.7)),
    ("Start wait, samp_d to clk (ns)",         "clkgen", "start_wait_ns",     "max", (None, None)),
    ("DAC wait, dacgo to clk (ns)",            "clkgen", "dac_wait_ns",       "max", (None, None)),
    ("valid to rdy (ns)",                      "clkgen", "rdy_delay_ns",      "max", (None, None)),
    ("Bit cycle, stand-in logic (ns)",         "clkgen", "bit_cycle_ns",      "max", (None, None)),
    ("Bit cycle with the budgeted logic (ns)", "clkgen", "bit_cycle_budget_ns", "max", (None, 8.75)),
    ("Extra clk rises at a late valid",        "clkgen_race", "extra_clk_max", "max", (None, 0)),
]


def worst(values, how):
    if not values:
        return None
    if how == "min":
        return min(values)
    if how == "abs":
        return max(values, key=abs)
    return max(values)


def judge(value, bounds, exact=False):
    """'fail', 'close' (within 10 % of a non-zero bound) or 'pass'.

    An edge count is exact, so it is never close.
    """
    low, high = bounds
    if value is None:
        return "fail"
    if (low is not None and value < low) or (high is not None and value > high):
        return "fail"
    if exact:
        return "pass"
    if low and value < low * (1 + CLOSE):
        return "close"
    if high and value > high * (1 - CLOSE):
        return "close"
    return "pass"


def bounds_text(bounds):
    low, high = bounds
    if low is not None and high is not None:
        return f"{number(low)} .. {number(high)}"
    if low is not None:
        return f">= {number(low)}"
    if high is not None:
        return f"<= {number(high)}"
    return ""


def mark(text, verdict):
    return {"fail": f"**{text}**", "close": f"*{text}*"}.get(verdict, text)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------
def build(config, runs):
    """The rows table, the budgets table and the list of misses and near misses."""
    corners = list(config["corners"])
    notes = []

    def add(rows, group, label, values, bounds, exact=False):
        cells = [label, bounds_text(bounds)]
        for corner in corners:
            value = values(corner)
            verdict = judge(value, bounds, exact)
            cells.append(mark(number(value), verdict))
            if verdict != "pass":
                word = verdict
                if value is not None and verdict == "fail":
                    word = "stretch missed" if label in STRETCH else "over budget" if group == "budget" else "fail"
                notes.append((word, label, corner, value, bounds_text(bounds)))
        rows.append(cells)

    def figure_rows(entries, group):
        rows = []
        for label, bench, name, how, bound in entries:
            bounds = row_bounds(config, f"{bench}.{name}") if bound == "row" else bound
            if bounds is None:
                raise SystemExit(f"crossings_table: no row judges {bench}.{name}")

            def values(corner, bench=bench, name=name, how=how):
                found = [run.value(name) for run in find(runs, bench, corner) if run.value(name) is not None]
                return worst([abs(value) for value in found] if how == "abs" else found,
                             "max" if how == "abs" else how)

            add(rows, group, label, values, bounds, name in COUNTS)
        return rows

    rows = figure_rows(ROWS, "row")
    budgets = figure_rows(BUDGETS, "budget")

    # Runs expected at each crossing
    for corner in corners:
        for bench, count in (("comp_noise", 2), ("sampler", 1), ("cdac_settle", 1), ("comp_decision", 1),
                             ("clkgen", 1), ("clkgen_race", 1)):
            found = len(find(runs, bench, corner))
            if found != count:
                notes.append(("fail", f"{bench}: {found} of {count} runs", corner, None, ""))
        if not find(runs, "slice", corner):
            notes.append(("fail", "slice: no run", corner, None, ""))

    # Timeout at the bench code against the decisions that must not reach it
    def timeout_at(corner):
        return worst([run.value("timeout_ns") for run in find(runs, "clkgen", corner)
                      if run.value("timeout_ns") is not None], "min")

    def ordinary(corner):
        values = []
        for run in find(runs, "slice", corner):
            for bit in range(8):
                if bit == 7 and any(abs(run.conditions.get("vin", 1) - vin) < 1e-9 for vin in METASTABLE_INPUTS):
                    continue
                value = run.value(f"eval_d{bit}_ns")
                if value is not None:
                    values.append(value)
        return worst(values, "max")

    add(budgets, "budget", "Timeout at code 4 (ns)", timeout_at, (None, None))
    cells = ["Longest ordinary decision (ns)", "< timeout"]
    for corner in corners:
        value, limit = ordinary(corner), timeout_at(corner)
        verdict = judge(value, (None, limit)) if limit else "fail"
        cells.append(mark(number(value), verdict))
        if verdict != "pass":
            notes.append((verdict, "Longest ordinary decision (ns)", corner, value, f"<= {number(limit)} (timeout)"))
    budgets.append(cells)
    add(budgets, "budget", "First decision at vin = 0 (ns)",
        lambda corner: worst([run.value("eval_d7_ns") for run in find(runs, "slice", corner, vin=0.0)
                              if run.value("eval_d7_ns") is not None], "max"), (None, None))
    add(budgets, "budget", "SR latch output ahead of rdy (ns)",
        lambda corner: worst([run.value("outp_margin_ns") for run in find(runs, "slice", corner)
                              if run.value("outp_margin_ns") is not None], "min"), (0, None))

    # Edge counts of the clock generator, at the bench code and every code
    cells = ["clk and rdy edges, every code", "8"]
    for corner in corners:
        counts = []
        for run in find(runs, "clkgen", corner):
            counts += [run.value(name) for name in ("clk_count", "rdy_count")]
            counts += [run.value(f"{kind}_count_code{code}") for code in CODES for kind in ("clk", "rdy")]
        good = bool(counts) and all(count == 8 for count in counts)
        found = [count for count in counts if count is not None]
        text = "8" if good else f"{number(min(found))} .. {number(max(found))}" if found else "--"
        cells.append(text if good else f"**{text}**")
        if not good:
            notes.append(("fail", "clk and rdy edges, every code", corner, None, "8"))
    budgets.append(cells)

    header = ["Figure", "Limit", *corners]
    return simple_table(header, rows), simple_table(header, budgets), notes


def timeouts(config, runs):
    corners = list(config["corners"])
    rows = []
    for code in CODES:
        cells = [str(code)]
        for corner in corners:
            values = [run.value(f"timeout_ns_code{code}") for run in find(runs, "clkgen", corner)]
            cells.append(number(worst([value for value in values if value is not None], "max")))
        rows.append(cells)
    return simple_table(["Code", *corners], rows)


def code_errors(config, runs):
    """Code and its error at every input that ran, one column a crossing."""
    corners = list(config["corners"])
    inputs = sorted({run.conditions["vin"] for run in runs if run.bench == "slice" and "vin" in run.conditions})
    rows = []
    for vin in inputs:
        cells = [number(vin, 4)]
        for corner in corners:
            found = find(runs, "slice", corner, vin=vin)
            code, error = (found[0].value("code"), found[0].value("code_error_lsb")) if found else (None, None)
            cells.append("" if not found else f"{number(code)} ({number(error)})")
        rows.append(cells)
    return simple_table(["vin (V)", *corners], rows)


def slice_inputs(config, runs, corner):
    rows = []
    for run in sorted(find(runs, "slice", corner), key=lambda run: run.conditions.get("vin", 0)):
        rows.append([number(run.conditions.get("vin"), 4), number(run.value("code")), number(run.value("ideal_code")),
                     number(run.value("t_conv_ns")), number(run.value("eval_max_ns")),
                     number(run.value("dac_settle_max_lsb"), 2)])
    return simple_table(["vin (V)", "Code", "Ideal", "t_conv (ns)", "Longest eval (ns)", "DAC left (LSB)"], rows)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Worst figures of the crossings sweep.")
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    config = load_config(args.config)
    runs = read_runs(args.folder, config["corners"])
    table, budgets, notes = build(config, runs)
    broken = faults(os.path.join(args.folder, "sim.log"))

    lines = ["Worst figures at the crossed corners (bold: misses the limit, italics: within 10 %)", "", table, "",
             "Budgets and timing, same runs", "", budgets, "",
             "Timeout per code (ns), clkgen bench", "", timeouts(config, runs), "",
             "Code (error in LSB) per input", "", code_errors(config, runs), "",
             "Slice at every input, ss_hot_low", "", slice_inputs(config, runs, "ss_hot_low"), ""]
    lines += ["Failed or within 10 % of the limit:"]
    lines += [f"- {verdict}: {label} at {corner}: {number(value)} against {limit}"
              for verdict, label, corner, value, limit in notes] or ["- none"]
    lines += ["", "Runs that failed:"] + ([f"- {line}" for line in broken] or ["- none"])
    text = "\n".join(lines) + "\n"
    with open(args.output, "w") as stream:
        stream.write(text)
    print(text)

    missing = [note for note in notes if note[3] is None and note[0] == "fail"]
    if broken or missing:
        print(f"crossings_table: {len(broken)} failed runs, {len(missing)} figures missing", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
