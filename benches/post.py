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


def reset_sample(run, what):
    """rbus - vref, tail - vref and aout - rbus as reset starts to open, and aout as the read switch does.

    The run is a table of one of the noise deck's weight transients. The tail and c (columns
    tail and cf) are None where the table has no such column.
    """
    missing = {"time", "v(rst)", "v(rsw)", "v(aout)", "error"} - set(run)
    if missing:
        raise MeasureError(f"{what}: no column {', '.join(sorted(missing))}")
    opens = falling_start(run["time"], run["v(rst)"])
    ends = falling_start(run["time"], run["v(rsw)"])
    if ends <= opens:
        raise MeasureError(f"{what}: the read switch opens before reset")
    at_open = [value_at(run["time"], run[name], opens) if name in run else None
               for name in ("error", "tail", "cf")]
    return (*at_open, value_at(run["time"], run["v(aout)"], ends))


def reset_weight(plus, minus):
    """aout's final change per volt that reset leaves on rbus against vref, with its sign turned.

    Each run is a table of the noise deck's transient with an error of its own sign. The error
    is read where reset starts to open and aout where the read switch starts to open.
    """
    (error_plus, _, _, aout_plus), (error_minus, _, _, aout_minus) = (
        reset_sample(run, "reset weight") for run in (plus, minus))
    if error_plus == error_minus:
        raise MeasureError("reset weight: both runs leave the same error on rbus")
    weight = (aout_minus - aout_plus) / (error_plus - error_minus)
    if weight <= 0:
        raise MeasureError(f"reset weight: {weight:g}, so the transfer did not move the error onto Cf")
    return weight


def reset_weights(error_plus, error_minus, tail_plus, tail_minus):
    """Weights w_r and w_t per volt of rbus and of the tail in c - w_r r - w_t t, what reset stores.

    The first pair of runs moves rbus (and the tail with it), the second the tail. In each
    pair, aout's change at the end less c's change where reset opens is -(w_r dr + w_t dt),
    with dr and dt the changes of rbus and the tail there, so the two pairs give two
    equations. Vref holds still as reset opens, so rbus and the tail are read against it.
    The pairs must move rbus and the tail in directions 0.1 rad or more apart.
    """
    rows = []
    for what, plus, minus in (("reset weights, error pair", error_plus, error_minus),
                              ("reset weights, tail pair", tail_plus, tail_minus)):
        samples = [reset_sample(run, what) for run in (plus, minus)]
        if any(value is None for sample in samples for value in sample):
            raise MeasureError(f"{what}: no tail or cf column")
        (r_plus, t_plus, c_plus, end_plus), (r_minus, t_minus, c_minus, end_minus) = samples
        rows.append((r_plus - r_minus, t_plus - t_minus, (end_plus - end_minus) - (c_plus - c_minus)))
    (dr1, dt1, stored1), (dr2, dt2, stored2) = rows
    determinant = dr1 * dt2 - dt1 * dr2
    lengths = math.hypot(dr1, dt1) * math.hypot(dr2, dt2)
    if lengths == 0 or abs(determinant) < math.sin(0.1) * lengths:
        raise MeasureError("reset weights: the two pairs move rbus and the tail alike, or not at all")
    weight_bus = -(stored1 * dt2 - stored2 * dt1) / determinant
    weight_tail = -(dr1 * stored2 - dr2 * stored1) / determinant
    if weight_bus <= 0:
        raise MeasureError(f"reset weights: {weight_bus:g} per volt of rbus, "
                           "so the transfer did not move it onto Cf")
    return weight_bus, weight_tail


RESET_NODES = ("rbus", "aout", "tail")


def reset_covariance(rms):
    """Covariance of rbus, aout and the tail, in that order, from the rms of each and of their differences.

    rms maps "rbus", "aout", "tail", "aout-rbus", "rbus-tail" and "aout-tail" to V rms. Each
    difference must lie within the triangle of its two nodes, and the three together must fit
    one covariance: their correlations leave a determinant of -1e-4 or more.
    """
    for node in RESET_NODES:
        if rms[node] <= 0:
            raise MeasureError(f"reset noise: {node} without noise")
    matrix = [[rms[node] ** 2 if node == other else None for other in RESET_NODES] for node in RESET_NODES]
    for first, second in (("aout", "rbus"), ("rbus", "tail"), ("aout", "tail")):
        x, y, difference = rms[first], rms[second], rms[f"{first}-{second}"]
        slack = 1e-5 * (x + y)
        if not abs(x - y) - slack <= difference <= x + y + slack:
            raise MeasureError(f"reset noise: {first} - {second} of {difference:g} V cannot come from "
                               f"{x:g} and {y:g} V")
        i, j = RESET_NODES.index(first), RESET_NODES.index(second)
        matrix[i][j] = matrix[j][i] = (x ** 2 + y ** 2 - difference ** 2) / 2
    r01 = matrix[0][1] / (rms["rbus"] * rms["aout"])
    r02 = matrix[0][2] / (rms["rbus"] * rms["tail"])
    r12 = matrix[1][2] / (rms["aout"] * rms["tail"])
    if 1 - r01 ** 2 - r02 ** 2 - r12 ** 2 + 2 * r01 * r02 * r12 < -1e-4:
        raise MeasureError("reset noise: rbus, aout, the tail and their differences fit no covariance")
    return matrix


def stored_noise(covariance, weight_bus, weight_tail):
    """Rms of c - w_r r - w_t t = aout - (1 + w_r) rbus - w_t tail, from reset_covariance's matrix."""
    weights = (-(1 + weight_bus), 1.0, -weight_tail)
    variance = sum(weights[i] * covariance[i][j] * weights[j] for i in range(3) for j in range(3))
    return math.sqrt(max(variance, 0.0))


NOISE_PARTS = ("write", "rbus", "aout", "tail", "aout-rbus", "rbus-tail", "aout-tail", "transfer")


def noise_parts(text):
    """Each 'noise_NAME' line's rms without the bench's resistors and with them, in V.

    Each line holds the total with the resistors noisy and the resistors' own part of it.
    """
    silent, noisy = {}, {}
    for name in NOISE_PARTS:
        rows = tagged_rows(text, f"noise_{name}", 2)
        expect(rows, 1, f"noise_{name}")
        total, fixture = rows[0]
        if not 0 <= fixture <= total:
            raise MeasureError(f"noise_{name}: the resistors' part {fixture:g} V "
                               f"is not within the total {total:g} V")
        silent[name], noisy[name] = math.sqrt(total ** 2 - fixture ** 2), total
    return silent, noisy


def noise(text, plus, minus, tail_plus, tail_minus):
    """Read noise with the reset sample weighed by the transients, and the bench resistors' share.

    The reset share is c - w_r r - w_t t referred to the written level by cell_aout. reset_weight,
    the one weight per volt of rbus - vref that the error pair alone gives, is printed as before.
    """
    gains = tagged_rows(text, "cell_aout", 1)
    expect(gains, 1, "cell_aout")
    cell_aout = gains[0][0]
    if cell_aout <= 0:
        raise MeasureError(f"noise: cell_aout {cell_aout:g}")
    weight = reset_weight(plus, minus)
    weight_bus, weight_tail = reset_weights(plus, minus, tail_plus, tail_minus)
    resets, totals = [], []
    for parts in noise_parts(text):
        resets.append(stored_noise(reset_covariance(parts), weight_bus, weight_tail) / cell_aout)
        totals.append(math.sqrt(parts["write"] ** 2 + resets[-1] ** 2 + parts["transfer"] ** 2))
    if totals[1] < totals[0]:
        raise MeasureError("noise: the bench's resistors lowered the noise")
    return {"reset_weight": weight, "reset_bus_weight": weight_bus, "reset_tail_weight": weight_tail,
            "reset_uv": 1e6 * resets[0], "fixture_uv": 1e6 * math.sqrt(totals[1] ** 2 - totals[0] ** 2),
            "read_noise_uv": 1e6 * totals[0]}


def noise_run(folder):
    tables = [table((folder / f"reset_{kind}_{sign}.txt").read_text())
              for kind in ("weight", "tail") for sign in ("1", "-1")]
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
