# ==============================================================================
# sweep_results.py -- figures of signoff sim runs, for the sweep tables
# ==============================================================================

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*(?:$|\s)")
LOGS = ("run.log", "post.log", "command.log")


@dataclass
class Run:
    bench: str
    corner: str
    conditions: dict
    folder: Path
    figures: dict = field(default_factory=dict)

    def value(self, name):
        """Last value printed under name, or None."""
        values = self.figures.get(name)
        return values[-1] if values else None


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
def load_config(path):
    """Corners and rows of a configuration, with its included files.

    Included paths are taken from the working folder, which must be the
    project's root, as for signoff.
    """
    config = tomllib.loads(Path(path).read_text())
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    rows = list(config.get("spec", []))
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        part = load_config(other)
        corners = part["corners"] | corners
        rows = part["rows"] + rows
    return {"corners": corners, "rows": rows}


def row_bounds(config, figure):
    """(min, max) of the first row that judges figure, or None."""
    for row in config["rows"]:
        if row["figure"] == figure and not row.get("stretch"):
            return row.get("min"), row.get("max")
    return None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def split_label(label, corners):
    """Corner and row conditions of a run folder such as ss_hot_low_vin_-0.0013."""
    matches = [name for name in corners if label == name or label.startswith(name + "_")]
    if not matches:
        raise ValueError(f"run folder {label} names no known corner")
    corner = max(matches, key=len)
    words = label[len(corner) + 1:].split("_") if label != corner else []
    if len(words) % 2:
        raise ValueError(f"run folder {label}: conditions do not pair up")
    conditions = {words[index]: float(words[index + 1]) for index in range(0, len(words), 2)}
    return corner, conditions


def read_figures(folder):
    """Every 'name = number' line of a run's logs, values in order."""
    figures = {}
    for name in LOGS:
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def read_runs(root, corners):
    """Every run under root's signoff sim folders (*/spec/BENCH/LABEL)."""
    runs = []
    for spec in sorted(Path(root).glob("*/spec")):
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
                corner, conditions = split_label(folder.name, corners)
                runs.append(Run(bench.name, corner, conditions, folder, read_figures(folder)))
    return runs


def find(runs, bench, corner, **conditions):
    """Runs of a bench at a corner whose conditions include those given."""
    return [run for run in runs if run.bench == bench and run.corner == corner
            and all(abs(run.conditions.get(name, float("nan")) - value) < 1e-9
                    for name, value in conditions.items())]


def faults(log_path):
    """Lines of a signoff sim log that report a failed run or an error.

    Row verdicts are left out: a row whose figure no bench prints (a locked
    row on a model not built yet) is no failed run, and a row that a failed
    run leaves open comes with that run's own line.
    """
    path = Path(log_path)
    if not path.exists():
        return [f"{log_path} is missing"]
    return [line for line in path.read_text(errors="replace").splitlines()
            if not line.startswith("row ")
            and ("; see " in line or line.startswith("SIGNOFF ERROR") or "runs failed" in line)]


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------
def number(value, digits=3):
    """A figure to a few significant digits, as a datasheet shows it."""
    if value is None:
        return "--"
    if value == 0 or abs(value) >= 10 ** digits:
        return f"{value:.0f}"
    text = f"{value:.{digits}g}"
    if "e" in text:
        return f"{value:.2e}"
    if "." in text:
        return text
    return text


def simple_table(header, rows):
    """An RST simple table; the first column is left aligned."""
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(cells) for cells in rows), rule])
