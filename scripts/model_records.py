#!/usr/bin/env python3
# ==============================================================================
# model_records.py -- ramp, long spectra and datasheet plots
# ==============================================================================
"""Records of the model that run outside CI, from the model bench's JSON.

Reads model.json of each corner's run of the model bench, linearity.json of
each sample of the linearity bench, and the codes of a run of the slice bench,
all from signoff sim output folders. Writes an RST table and PNG plots.
"""

import argparse
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from benches.model_run import SAMPLE_RATE, SEED, sine_codes  # noqa: E402
from model import linearity, parameters, sar, spectrum  # noqa: E402

LONG_POINTS = 16384
RAMP_HITS = 256
OVERRANGE = 1.02
CORNERS = ("tt", "ss_cold", "ff_hot")
TONES = (4.9e6, 39e6)
FIGURE_SIZE = (6.4, 3.6)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def read_models(folder):
    """params and timing of each corner's model run."""
    models = {}
    for path in sorted(Path(folder).glob("*/spec/model/*/model.json")):
        record = json.loads(path.read_text())
        models[path.parent.name] = (sar.from_record(record["params"]), record["timing"])
    missing = [corner for corner in CORNERS if corner not in models]
    if missing:
        raise SystemExit(f"model_records: no model run at {', '.join(missing)} under {folder}")
    return models


def read_instances(folder):
    """DNL and INL of every linearity sample."""
    runs = sorted(Path(folder).glob("*/spec/linearity/*/linearity.json"))
    if not runs:
        raise SystemExit(f"model_records: no linearity samples under {folder}")
    return [json.loads(path.read_text()) for path in runs]


def read_slice_codes(folder):
    """Input and transistor code of each slice run at tt."""
    points = []
    for log in sorted(Path(folder).glob("*/spec/slice/tt_vin_*/command.log")):
        vin = float(log.parent.name.split("vin_")[1])
        match = re.search(r"^code = (\d+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise SystemExit(f"model_records: {log} holds no code")
        points.append((vin, int(match[1])))
    if not points:
        raise SystemExit(f"model_records: no slice run at tt under {folder}")
    return sorted(points)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def ramp(params):
    """DNL and INL of a slow ramp through the model without noise."""
    span = OVERRANGE * params.full_scale
    vin = np.linspace(-span / 2, span / 2, RAMP_HITS * 2 ** sar.BITS)
    codes = sar.convert_in_order(params, params.vin_cm + vin / 2, params.vin_cm - vin / 2)
    return linearity.dnl_inl(linearity.ramp_histogram(codes))


def long_spectrum(params, timing, frequency):
    """Codes, cycles and SNDR of a long coherent record."""
    tone, cycles = spectrum.coherent_frequency(frequency, SAMPLE_RATE, LONG_POINTS)
    tracking = parameters.with_tracking(params, timing, frequency)
    codes = sine_codes(tracking, timing, tone, np.random.default_rng(SEED), LONG_POINTS)
    return codes, cycles, spectrum.sndr_db(codes, cycles)


def table(rows):
    header = ["Corner", "FS_in (Vpp)", "DNL max (LSB)", "INL max (LSB)",
              "SNDR 4.9 MHz (dB)", "SNDR 39 MHz (dB)"]
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule]) + "\n"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_transfer(params, points, path):
    vin = np.linspace(-0.55, 0.55, 4001)
    codes = sar.convert_in_order(params, params.vin_cm + vin / 2, params.vin_cm - vin / 2)
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(vin, codes, lw=1, label="model, tt")
    axes.plot([p[0] for p in points], [p[1] for p in points], "o", ms=4, label="slice on transistors, tt")
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_linearity(instances, path):
    dnl = np.array([item["dnl"] for item in instances])
    inl = np.array([item["inl"] for item in instances])
    codes = np.arange(1, dnl.shape[1] + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for values, axes, label, limit in ((dnl, upper, "DNL (LSB)", 0.5), (inl, lower, "INL (LSB)", 1.0)):
        axes.fill_between(codes, values.min(axis=0), values.max(axis=0), color="tab:blue", alpha=0.3,
                          lw=0, label=f"range over {len(instances)} instances")
        axes.axhline(limit, color="tab:red", lw=0.8)
        axes.axhline(-limit, color="tab:red", lw=0.8)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    upper.legend(loc="upper right")
    lower.set_xlabel("Code")
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def plot_spectrum(codes, corner, sndr, path):
    power = spectrum.spectrum_dbfs(codes)
    frequency = np.arange(power.size) * SAMPLE_RATE / codes.size / 1e6
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.plot(frequency[1:], power[1:], lw=0.6)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Power (dBFS)")
    axes.set_title(f"Model, {corner}, 4.9 MHz 1.0 Vpp input, {codes.size} points, SNDR {sndr:.1f} dB",
                   fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def read_timeout_table(path):
    """Timeout per code and corner from the table in the clock generator datasheet."""
    text = Path(path).read_text()
    section = text.split("Timeout per code", 1)
    if len(section) != 2:
        raise SystemExit(f"model_records: {path} has no timeout section")
    lines = section[1].splitlines()
    header = next(line.split() for line in lines if line.startswith("Code"))
    rows = [line.split() for line in lines if re.match(r"^[0-7]\s+\d", line)][:8]
    if len(rows) != 8:
        raise SystemExit(f"model_records: {path} has {len(rows)} timeout rows, expected 8")
    return header[1:], np.array([[float(value) for value in row[1:]] for row in rows])


def plot_timeout(corners, values, path):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for index, corner in enumerate(corners):
        axes.plot(range(8), values[:, index], "o-", ms=3, label=corner)
    axes.set_xlabel("Timeout code (dly2..dly0)")
    axes.set_ylabel("Timeout (ns)")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="output folder of the make target")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args()
    folder = Path(args.folder)

    models = read_models(folder)
    rows, worst = [], None
    for corner in CORNERS:
        params, timing = models[corner]
        dnl, inl = ramp(params)
        sndrs = {}
        for frequency in TONES:
            codes, _, sndr = long_spectrum(params, timing, frequency)
            sndrs[frequency] = sndr
            if frequency == TONES[0] and (worst is None or sndr < worst[2]):
                worst = (corner, codes, sndr)
        rows.append([corner, f"{params.full_scale:.4f}", f"{np.max(np.abs(dnl)):.3f}",
                     f"{np.max(np.abs(inl)):.3f}", f"{sndrs[TONES[0]]:.2f}", f"{sndrs[TONES[1]]:.2f}"])
    (folder / "records.rst").write_text(table(rows))
    print(table(rows))

    plots = Path(args.plots)
    plot_transfer(models["tt"][0], read_slice_codes(folder), plots / "plot_transfer.png")
    plot_linearity(read_instances(folder), plots / "plot_linearity.png")
    plot_spectrum(worst[1], worst[0], worst[2], plots / "plot_spectrum.png")
    corners, values = read_timeout_table("doc/clkgen.rst")
    plot_timeout(corners, values, plots / "plot_timeout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
