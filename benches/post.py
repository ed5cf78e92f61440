#!/usr/bin/env python3
"""Figures of the channel benches from the samples that each deck echoes into run.log."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, inl_percent, line_fit, sigma, tagged_rows, two_point_error  # noqa: E402


def expect(rows, count, what):
    if len(rows) != count:
        raise MeasureError(f"{what}: {len(rows)} rows, expected {count}")


def pipeline(text):
    rows = tagged_rows(text, "sample", 3)
    expect(rows, 16, "pipeline")
    levels, reads = [row[1] for row in rows], [row[2] for row in rows]
    return {"worst_error_mv": 1000 * two_point_error(levels, reads),
            "inl_pct": inl_percent(levels, reads)}


def power(text):
    """Worst read-back error of cells 1 to 3, which the square leaves at 1.6 V, 2.6 V and 1.6 V."""
    rows = tagged_rows(text, "sample", 3)
    expect(rows, 3, "power")
    if [row[0] for row in rows] != [1, 2, 3]:
        raise MeasureError("power: the reads are not cells 1 to 3 in order")
    levels, reads = [row[1] for row in rows], [row[2] for row in rows]
    return {"read_error_mv": 1000 * two_point_error(levels, reads)}


def pedestal(text):
    """Spread of one level in every cell, referred to the written level by the channel's mean gain.

    Each row holds the cell, its level, the read's step from its own baseline in mV and
    the read minus cell 0's read in uV.
    """
    rows = tagged_rows(text, "sample", 4)
    expect(rows, 16, "pedestal")
    level = rows[0][1]
    if any(row[1] != level for row in rows):
        raise MeasureError("pedestal: cells hold different levels")
    gain = sum(row[2] for row in rows) / len(rows) / 1000 / (level - 1.6)
    if gain <= 0:
        raise MeasureError("pedestal: the read does not move")
    return {"sigma_mv": sigma([row[3] for row in rows]) / 1000 / gain, "gain": gain}


def paired_shift(rows, what):
    """Worst shift between two reads of each level, referred to the written level.

    Each row holds the level, the first read in V and the second read minus the first in uV.
    """
    levels = [row[0] for row in rows]
    slope, _ = line_fit(levels, [row[1] for row in rows])
    if slope == 0:
        raise MeasureError(f"{what}: the read does not move")
    return max(abs(row[2]) for row in rows) / 1000 / abs(slope)


def droop(text):
    rows = tagged_rows(text, "sample", 3)
    expect(rows, 3, "droop")
    return {"droop_mv": paired_shift(rows, "droop")}


def kickback(text):
    """The logic supply's shift, and the analog supply's where the deck ran its third pass."""
    rows = tagged_rows(text, "sample", 3)
    expect(rows, 3, "kickback")
    figures = {"shift_mv": paired_shift(rows, "kickback")}
    passes = tagged_rows(text, "passes", 1)
    expect(passes, 1, "kickback passes")
    if passes[0][0] == 3:
        supply = tagged_rows(text, "supply", 3)
        expect(supply, 3, "kickback analog supply")
        if [row[:2] for row in supply] != [row[:2] for row in rows]:
            raise MeasureError("kickback: the analog supply pass has other levels or quiet reads")
        figures["vdda_shift_mv"] = paired_shift(supply, "kickback analog supply")
    elif passes[0][0] != 2:
        raise MeasureError(f"kickback: {passes[0][0]:g} passes")
    return figures


BENCHES = {"pipeline": pipeline, "power": power, "pedestal": pedestal, "droop": droop, "kickback": kickback}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: post.py {'|'.join(BENCHES)}")
    log = Path(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        figures = BENCHES[argv[1]](log.read_text())
    except (OSError, MeasureError) as error:
        sys.exit(f"post {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
