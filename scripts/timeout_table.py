#!/usr/bin/env python3
# ==============================================================================
# timeout_table.py -- conversion time and resolution per timeout code
# ==============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from scripts.sweep_results import faults, find, load_config, number, read_runs, simple_table  # noqa: E402

CODES = range(8)
INPUTS = (0.0, -0.0013)
LSB_MV = 4.1
# A code qualifies when its smallest resolved input stays under a quarter LSB
# and its timeout clears the longest ordinary decision by 10 %.
RESOLVE_SHARE = 0.25
CLEARANCE = 1.10
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot_low")
TWELVE = 12


# ------------------------------------------------------------------------------
# Figures per code and corner
# ------------------------------------------------------------------------------
def one(runs, name):
    values = [run.value(name) for run in runs if run.value(name) is not None]
    return values[0] if len(values) == 1 else None


def collect(runs):
    figures = {}
    for corner in CORNERS:
        clkgen = find(runs, "clkgen", corner)
        for code in CODES:
            entry = {"timeout": one(clkgen, f"timeout_ns_code{code}")}
            resolve = find(runs, "comp_resolve", corner, code=code)
            entry["resolve"] = one(resolve, "resolve_mv")
            entry["at_top"] = one(resolve, "resolved_at_top")
            entry["at_floor"] = one(resolve, "resolved_at_floor")
            entry["preset_misses"] = one(resolve, "preset_misses")
            for vin in INPUTS:
                conversion = find(runs, "slice", corner, code=code, vin=vin)
                entry[f"t_conv {vin}"] = one(conversion, "t_conv_ns")
                entry[f"error {vin}"] = one(conversion, "code_error_lsb")
                entry[f"first {vin}"] = one(conversion, "eval_d7_ns")
            figures[corner, code] = entry
    return figures


def longest_ordinary(runs, corner):
    """Longest clk high time at code 4 over the twelve inputs, leaving out
    the first decision at the inputs that are made to approach the timeout.
    None unless all twelve ran."""
    conversions = find(runs, "slice", corner, code=4)
    values = []
    for run in conversions:
        for bit in range(8):
            if bit == 7 and any(abs(run.conditions.get("vin", 1) - vin) < 1e-9 for vin in INPUTS):
                continue
            values.append(run.value(f"eval_d{bit}_ns"))
    if len(conversions) != TWELVE or None in values:
        return None
    return max(values)


def resolve_text(entry):
    if entry["resolve"] is None:
        return "**--**"
    if entry["at_floor"] == 1:
        return f"< {number(entry['resolve'])}"
    if entry["at_top"] == 0:
        return f"**> {number(entry['resolve'])}**"
    text = number(entry["resolve"])
    return f"**{text}**" if entry["resolve"] > LSB_MV else text


def conversion_text(entry, vin):
    value, error = entry[f"t_conv {vin}"], entry[f"error {vin}"]
    if value is None or error is None:
        return "**--**"
    text = number(value)
    return f"**{text} ({number(error)} LSB)**" if error > 1 else text


def qualifies(figures, code, longest):
    for corner in CORNERS:
        entry = figures[corner, code]
        if entry["resolve"] is None or entry["at_top"] != 1 or entry["resolve"] > RESOLVE_SHARE * LSB_MV:
            return False
        if entry["timeout"] is None or longest[corner] is None or entry["timeout"] < CLEARANCE * longest[corner]:
            return False
    return True


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="Timeout code table.")
    parser.add_argument("config")
    parser.add_argument("folder")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    config = load_config(args.config)
    runs = read_runs(args.folder, config["corners"])
    figures = collect(runs)

    longest = {corner: longest_ordinary(runs, corner) for corner in CORNERS}

    tables = [
        ("Timeout, clk high in a cycle that never decides (ns)",
         lambda entry: number(entry["timeout"]) if entry["timeout"] is not None else "**--**"),
        ("Smallest input resolved within the timeout at 0.64 V common mode (mV)", resolve_text),
        ("Conversion time at vin = 0 (ns)", lambda entry: conversion_text(entry, 0.0)),
        ("Conversion time at vin = -0.0013 (ns)", lambda entry: conversion_text(entry, -0.0013)),
        ("First decision at vin = 0, clk high (ns)",
         lambda entry: number(entry["first 0.0"]) if entry["first 0.0"] is not None else "**--**"),
    ]
    lines = []
    for title, cell in tables:
        rows = [[str(code), *(cell(figures[corner, code]) for corner in CORNERS)] for code in CODES]
        lines += [title, "", simple_table(["Code", *CORNERS], rows), ""]

    lines += ["Longest ordinary decision at code 4 over the twelve inputs (ns): "
              + ", ".join(f"{corner} {number(longest[corner])}" for corner in CORNERS), ""]
    chosen = [code for code in CODES if qualifies(figures, code, longest)]
    lines.append(f"Shortest code that resolves {RESOLVE_SHARE:g} LSB ({RESOLVE_SHARE * LSB_MV:g} mV) and clears the "
                 f"longest ordinary decision by {100 * (CLEARANCE - 1):.0f} % at every corner: "
                 + (str(chosen[0]) if chosen else "none"))
    # A first cycle that leaves the wrong state voids a resolved answer. Where
    # even the largest input is unresolved, it only shows the code is short.
    misses = [f"{corner} code {code}" for (corner, code), entry in figures.items()
              if entry["preset_misses"] and entry["at_top"] != 0]
    short = [f"{corner} code {code}" for (corner, code), entry in figures.items()
             if entry["preset_misses"] and entry["at_top"] == 0]
    if misses:
        lines.append("comp_resolve runs whose first cycle left the wrong state: " + ", ".join(misses))
    if short:
        lines.append("First cycle unresolved too (200 mV): " + ", ".join(short))
    broken = faults(os.path.join(args.folder, "sim.log"))
    lines += ["", "Runs that failed:"] + ([f"- {line}" for line in broken] or ["- none"])
    text = "\n".join(lines) + "\n"
    with open(args.output, "w") as stream:
        stream.write(text)
    print(text)

    missing = [key for key, entry in figures.items()
               if None in (entry["timeout"], entry["resolve"], entry["t_conv 0.0"], entry["t_conv -0.0013"])]
    missing += [corner for corner in CORNERS if longest[corner] is None]
    if broken or missing or misses:
        print(f"timeout_table: {len(broken)} failed runs, {len(missing)} code and corner pairs incomplete",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
