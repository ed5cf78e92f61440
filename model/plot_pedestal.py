#!/usr/bin/env python3
"""Renders build/model/pedestal_map.csv to doc/model_pedestal_map.png for the datasheet."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(corner="tt"):
    table = ROOT / "build/model/pedestal_map.csv"
    params = ROOT / "build/model" / corner / "weirpipe_params.svh"
    rows = [row for row in csv.DictReader(open(table)) if row["corner"] == corner]
    if len(rows) != 16:
        sys.exit(f"plot_pedestal.py: {table} has {len(rows)} cells at {corner}, expected 16")
    run = params.read_text().splitlines()[0].lstrip("/ ").strip()
    holds = [key for key in rows[0] if key.startswith("droop_mv_")]
    cells = [int(row["cell"]) for row in rows]

    figure, (top, bottom) = plot.subplots(2, 1, figsize=(7, 6), sharex=True)
    top.bar(cells, [float(row["pedestal_mv"]) for row in rows], color="tab:blue")
    top.set_ylabel("pedestal at 2.6 V (mV)")
    for hold in holds:
        bottom.plot(cells, [float(row[hold]) for row in rows], marker="o", label=hold.removeprefix("droop_mv_"))
    bottom.set_ylabel("droop (mV, written level)")
    bottom.set_xlabel("cell")
    bottom.set_xticks(cells)
    bottom.legend(title="hold", fontsize=7, ncol=4)
    figure.suptitle(f"weirpipe model, {corner}: pedestal and droop per cell", fontsize=11)
    figure.text(0.01, 0.005, f"model run: {run}", fontsize=6)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(ROOT / "doc/model_pedestal_map.png", dpi=110)
    print(f"wrote doc/model_pedestal_map.png from {table} at {corner}")


if __name__ == "__main__":
    main(*sys.argv[1:2])
