#!/usr/bin/env python3
"""Figures of the channel benches from the samples that each deck echoes into run.log or writes beside it."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import (MeasureError, falling_start, inl_percent, line_fit, sigma, table,  # noqa: E402
                     tagged_rows, two_point_error, value_at)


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


def read_memory(text):
    """Shift of a baseline read after a full-scale read, in mV of written level per volt of that read.

    Rows hold the read's number, its cell, the cell's written level, the output in V and the output
    in uV from the second read: a baseline read, a baseline read after it, a full-scale read and a
    baseline read after that.
    """
    rows = tagged_rows(text, "sample", 5)
    expect(rows, 4, "read_memory")
    if [row[0] for row in rows] != [1, 2, 3, 4] or rows[1][1] != rows[3][1] or rows[1][4] != 0:
        raise MeasureError("read_memory: reads out of order, or the baseline reads from two cells")
    _, after_baseline, full, after_full = rows
    if after_baseline[2] != after_full[2] or full[2] <= after_baseline[2]:
        raise MeasureError("read_memory: the full-scale level is not above the baseline level")
    if abs((full[3] - after_baseline[3]) * 1e6 - full[4]) > 20:
        raise MeasureError("read_memory: the two columns of the full-scale read disagree")
    step = full[2] - after_baseline[2]
    gain = -full[4] / 1e6 / step
    if gain <= 0:
        raise MeasureError("read_memory: a full-scale read does not move the output down")
    shift = after_full[4] / 1e6 / gain
    return {"memory_mv_per_v": 1000 * abs(shift) / step, "shift_uv": after_full[4], "gain": gain}


def reset_weight(plus, minus):
    """aout's final change per volt that reset leaves on rbus against vref, with its sign turned.

    Each run is a table of the noise deck's transient with an error of its own sign. The error
    is read where reset starts to open and aout where the read switch starts to open.
    """
    samples = []
    for run in (plus, minus):
        missing = {"time", "v(rst)", "v(rsw)", "v(aout)", "error"} - set(run)
        if missing:
            raise MeasureError(f"reset weight: no column {', '.join(sorted(missing))}")
        opens = falling_start(run["time"], run["v(rst)"])
        ends = falling_start(run["time"], run["v(rsw)"])
        if ends <= opens:
            raise MeasureError("reset weight: the read switch opens before reset")
        samples.append((value_at(run["time"], run["error"], opens),
                        value_at(run["time"], run["v(aout)"], ends)))
    (error_plus, aout_plus), (error_minus, aout_minus) = samples
    if error_plus == error_minus:
        raise MeasureError("reset weight: both runs leave the same error on rbus")
    weight = (aout_minus - aout_plus) / (error_plus - error_minus)
    if weight <= 0:
        raise MeasureError(f"reset weight: {weight:g}, so the transfer did not move the error onto Cf")
    return weight


def stored_noise(cf, bus, difference, weight):
    """Rms of c - w a from the rms of c, of a and of c - a."""
    slack = 1e-5 * (cf + bus)
    if not abs(cf - bus) - slack <= difference <= cf + bus + slack:
        raise MeasureError(f"reset noise: c - a of {difference:g} V cannot come from c {cf:g} and a {bus:g} V")
    variance = (1 - weight) * cf ** 2 + weight * (weight - 1) * bus ** 2 + weight * difference ** 2
    return math.sqrt(max(variance, 0.0))


def noise(text, plus, minus):
    """Read noise with the reset sample weighed by the transient, and the bench resistors' share.

    Each 'noise' line holds the fixture setting, the write part, c, a, c - a and the transfer
    part in V rms. c, a and c - a are at aout and are referred to the written level by cell_aout.
    """
    gains = tagged_rows(text, "cell_aout", 1)
    expect(gains, 1, "cell_aout")
    cell_aout = gains[0][0]
    if cell_aout <= 0:
        raise MeasureError(f"noise: cell_aout {cell_aout:g}")
    rows = tagged_rows(text, "noise", 6)
    expect(rows, 2, "noise")
    if [row[0] for row in rows] != [0, 1]:
        raise MeasureError("noise: the rows are not fixture settings 0 and 1")
    weight = reset_weight(plus, minus)
    resets, totals = [], []
    for _, write, cf, bus, difference, transfer in rows:
        resets.append(stored_noise(cf, bus, difference, weight) / cell_aout)
        totals.append(math.sqrt(write ** 2 + resets[-1] ** 2 + transfer ** 2))
    if totals[1] < totals[0]:
        raise MeasureError("noise: the bench's resistors lowered the noise")
    return {"reset_weight": weight, "reset_uv": 1e6 * resets[0],
            "fixture_uv": 1e6 * math.sqrt(totals[1] ** 2 - totals[0] ** 2),
            "read_noise_uv": 1e6 * totals[0]}


def noise_run(folder):
    tables = [table((folder / f"reset_weight_{sign}.txt").read_text()) for sign in ("1", "-1")]
    return noise((folder / "run.log").read_text(), *tables)



SWITCH_LINES = ["wsw", "wswb", "rsw", "rswb"]
SUPPLY_ORDERS = {1: "vdda first", 2: "vddl first"}


def power_up(text):
    """Worst drive of a cell switch line towards closed, over both supply orders.

    A 'pass' row holds the pass, its time points with vdda above 1 V, and vdda and vddl at
    the end. A row of each line family holds the pass, the line's index and the line's worst
    drive in V while vdda is above 1 V: the line itself for wsw and rsw, and vdda minus the
    line for wswb and rswb.
    """
    passes = tagged_rows(text, "pass", 4)
    if sorted(row[0] for row in passes) != sorted(SUPPLY_ORDERS):
        raise MeasureError(f"power_up: passes {[row[0] for row in passes]}, expected 1 and 2")
    for number, points, vdda_end, vddl_end in passes:
        if points < 1:
            raise MeasureError(f"power_up: pass {number:g} never has vdda above 1 V")
        if vdda_end <= 1 or vddl_end <= 1:
            raise MeasureError(f"power_up: pass {number:g} ends with vdda at {vdda_end:g} V "
                               f"and vddl at {vddl_end:g} V")

    expected = {(number, index) for number in SUPPLY_ORDERS for index in range(16)}
    worst = None
    for family in SWITCH_LINES:
        rows = tagged_rows(text, family, 3)
        found = [(row[0], row[1]) for row in rows]
        if len(found) != len(expected) or set(found) != expected:
            raise MeasureError(f"power_up: {family} rows do not cover 16 lines in both passes once each")
        for number, index, drive in rows:
            if worst is None or drive > worst[0]:
                worst = (drive, f"{family}{index:g}", int(number))
    drive, line, number = worst
    return {"switch_v": drive, "worst_line": f"{line} in pass {number} ({SUPPLY_ORDERS[number]})"}


BENCHES = {"pipeline": pipeline, "power": power, "pedestal": pedestal, "droop": droop, "kickback": kickback,
           "read_memory": read_memory, "power_up": power_up}
RUNS = {"noise": noise_run}


def main(argv):
    if len(argv) != 2 or argv[1] not in {**BENCHES, **RUNS}:
        sys.exit(f"usage: post.py {'|'.join({**BENCHES, **RUNS})}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[1] in RUNS:
            figures = RUNS[argv[1]](folder)
        else:
            figures = BENCHES[argv[1]]((folder / "run.log").read_text())
    except (OSError, MeasureError) as error:
        sys.exit(f"post {argv[1]}: {error}")
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
