#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py  the datasheet's curves from a sign-off run
# ==============================================================================
# Usage: python3 scripts/datasheet_plots.py RUN_SPEC_DIR OUT_DIR
# RUN_SPEC_DIR is a run's spec folder (build/signoff/lugcellmargin/spec). The
# access times come from its values.csv, the code-1 and code-2 thresholds
# from the comp bench's run logs beside it (no row holds them) and the
# model's access times from the model bench's logs.

import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


def fail(message):
    sys.exit(f"datasheet_plots: {message}")


def figures(path):
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(-?[0-9.eE+-]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_plots.py RUN_SPEC_DIR OUT_DIR")
    spec = Path(sys.argv[1])
    out = Path(sys.argv[2])
    table = spec / "values.csv"
    if not table.is_file():
        fail(f"no {table}")

    # ---- access time against corner --------------------------------------
    access = {}
    with table.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "access_time":
                match = re.match(r"(\w+) temp=(-?\d+)", row["where"])
                if not match:
                    fail(f"cannot read the access row's place: {row['where']}")
                access[(match.group(1), int(match.group(2)))] = float(row["value"])
    model = {}
    reference = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        if log.is_file():
            values = figures(log)
            model[corner] = values.get("model_access_ns")
            reference[corner] = values.get("transistor_access_ns")
    if len(access) != 2 * len(CORNERS):
        fail(f"expected {2 * len(CORNERS)} access figures, found {len(access)}")

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    places = range(len(CORNERS))
    for temp, marker in ((-40, "o"), (125, "s")):
        axes.plot(places, [access[(c, temp)] for c in CORNERS], marker, linestyle="-",
                  label=f"transistors, {temp} C")
    if all(model.get(c) is not None and reference.get(c) is not None for c in CORNERS):
        axes.plot(places, [reference[c] for c in CORNERS], "+", color="black", markersize=9,
                  linestyle="none", label="transistors, corner temperature")
        axes.plot(places, [model[c] for c in CORNERS], "x", linestyle="--",
                  label="model, corner temperature")
    axes.axhline(4.0, color="grey", linewidth=1)
    axes.text(0, 4.05, "limit", ha="left", va="bottom", fontsize=8)
    axes.set_xticks(list(places), CORNERS)
    axes.set_ylabel("access time (ns)")
    axes.set_ylim(0, 4.5)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out / "access_corners.png")
    plt.close(figure)

    # ---- DC threshold against code ----------------------------------------
    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for corner in CORNERS:
        samples = sorted((spec / "comp").glob(f"{corner}_sample_*/run.log"))
        if not samples:
            fail(f"no comp samples at {corner}")
        sums = {}
        for log in samples:
            values = figures(log)
            for code in (1, 2, 3):
                for polarity in (0, 1):
                    name = f"thr{code}_pol{polarity}_mv"
                    if name not in values:
                        fail(f"{log} has no {name}")
                    sums[(code, polarity)] = sums.get((code, polarity), 0.0) + values[name]
        means = {key: total / len(samples) for key, total in sums.items()}
        line, = axes.plot([0, 1, 2, 3], [0] + [means[(c, 0)] for c in (1, 2, 3)], "o-",
                          label=corner)
        axes.plot([0, 1, 2, 3], [0] + [means[(c, 1)] for c in (1, 2, 3)], "^--",
                  color=line.get_color())
    axes.axhspan(40, 80, color="grey", alpha=0.15)
    axes.text(2.05, 78, "code-3 window", fontsize=8, va="top")
    axes.set_xticks([0, 1, 2, 3])
    axes.set_xlabel("margin code (o MPOL 0, ^ MPOL 1)")
    axes.set_ylabel("DC threshold (mV)")
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(out / "screen_window.png")
    plt.close(figure)


if __name__ == "__main__":
    main()
