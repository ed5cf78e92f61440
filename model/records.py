#!/usr/bin/env python3
"""Long records on the model: linearity over 1.6 to 2.6 V, and each cell's pedestal and droop.

Each record runs at every corner whose parameters a model bench run left in build/model/CORNER/.
"""

import csv
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError, inl_percent, line_fit, tagged_rows  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
LEVELS = 201
PARAMS = ROOT / "build/model"
OUTPUT = ROOT / "build/model"


def corners():
    found = [corner for corner in CORNERS if (PARAMS / corner / "weirpipe_params.svh").is_file()]
    if not found:
        raise MeasureError(f"no parameters under {PARAMS}: run the model bench first "
                           "(signoff sim signoff/weirpipe.toml model --corner tt)")
    return found


def source(corner):
    """The first line of the parameter file, which names the run that made it."""
    return (PARAMS / corner / "weirpipe_params.svh").read_text().splitlines()[0].lstrip("/ ").strip()


def simulate(corner, bench, extra=()):
    with tempfile.TemporaryDirectory() as folder:
        binary = Path(folder) / "record.vvp"
        built = subprocess.run(["iverilog", "-g2012", f'-DWEIRPIPE_PARAMS="{PARAMS / corner / "weirpipe_params.svh"}"',
                                *extra, "-o", str(binary), str(ROOT / "model/weirpipe.sv"), str(ROOT / f"model/{bench}.sv")],
                               capture_output=True, text=True)
        if built.returncode != 0:
            raise MeasureError(f"iverilog failed on {bench}: {built.stderr.strip()[:400]}")
        run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    if run.returncode != 0 or "ERROR" in run.stdout + run.stderr:
        raise MeasureError(f"{bench} failed at {corner}: {(run.stdout + run.stderr).strip()[-400:]}")
    return run.stdout


def linearity(corner):
    found = tagged_rows(simulate(corner, "linearity_tb", [f"-Plinearity_tb.LEVELS={LEVELS}"]), "linearity", 4)
    if len(found) != LEVELS:
        raise MeasureError(f"linearity at {corner}: {len(found)} reads, expected {LEVELS}")
    levels, reads = [row[2] for row in found], [row[3] for row in found]
    slope, intercept = line_fit(levels, reads)
    errors_mv = [1000 * (read - (slope * level + intercept)) / slope for level, read in zip(levels, reads)]
    return found, slope, inl_percent(levels, reads), errors_mv


def pedestal_map(corner):
    return pedestal_table(tagged_rows(simulate(corner, "pedestal_tb"), "pedestal_map", 5), corner)


def pedestal_table(found, corner):
    """Each cell's pedestal (held level minus vin after the write) and its droop after each hold,
    referred to the written level by the cell's own read gain from 1.6 to 2.6 V.

    Rows: cell, hold in ns, level, held level minus level in V, out in V.
    """
    if len(found) != 16 * 8:
        raise MeasureError(f"pedestal map at {corner}: {len(found)} reads, expected {16 * 8}")
    table = {}
    for cell in range(16):
        mine = [row for row in found if int(row[0]) == cell]
        high = {row[1]: row for row in mine if row[2] == 2.6}
        low = [row for row in mine if row[2] == 1.6]
        if len(high) != 7 or len(low) != 1 or 100.0 not in high:
            raise MeasureError(f"pedestal map at {corner}: cell {cell} is incomplete")
        gain = (high[100.0][4] - low[0][4]) / 1.0
        if gain == 0:
            raise MeasureError(f"pedestal map at {corner}: cell {cell} reads flat")
        table[cell] = {"pedestal_mv": 1000 * high[100.0][3],
                       "droop_mv": {hold: 1000 * (high[100.0][4] - row[4]) / gain for hold, row in sorted(high.items())}}
    return table


def write_linearity():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    print(f"{'corner':<8} {'gain':>9} {'INL %':>8} {'worst mV':>9}  parameters")
    with open(OUTPUT / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "step", "cell", "level_v", "out_v", "error_mv"])
        for corner in corners():
            found, slope, inl, errors_mv = linearity(corner)
            for row, error in zip(found, errors_mv):
                writer.writerow([corner, int(row[0]), int(row[1]), f"{row[2]:.6f}", f"{row[3]:.9f}", f"{error:.5f}"])
            print(f"{corner:<8} {slope:>9.5f} {inl:>8.4f} {max(map(abs, errors_mv)):>9.4f}  {source(corner)}")
    print(f"model, {LEVELS} levels; wrote {OUTPUT / 'linearity.csv'}")


def write_pedestal_map():
    OUTPUT.mkdir(parents=True, exist_ok=True)
    holds = [100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 10000.0]
    with open(OUTPUT / "pedestal_map.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "cell", "pedestal_mv"] + [f"droop_mv_{hold / 1000:g}us" for hold in holds])
        for corner in corners():
            table = pedestal_map(corner)
            print(f"{corner}: {source(corner)}")
            print(f"{'cell':>4} {'pedestal mV':>12} {'droop mV at 1 us':>17} {'at 10 us':>10}")
            for cell, entry in table.items():
                writer.writerow([corner, cell, f"{entry['pedestal_mv']:.5f}"]
                                + [f"{entry['droop_mv'][hold]:.6f}" for hold in holds])
                print(f"{cell:>4} {entry['pedestal_mv']:>12.4f} {entry['droop_mv'][1000.0]:>17.6f} "
                      f"{entry['droop_mv'][10000.0]:>10.6f}")
    print(f"model, level 2.6 V; wrote {OUTPUT / 'pedestal_map.csv'}")


if __name__ == "__main__":
    records = {"linearity": write_linearity, "pedestal-map": write_pedestal_map}
    if len(sys.argv) != 2 or sys.argv[1] not in records:
        sys.exit(f"usage: records.py {'|'.join(records)}")
    try:
        records[sys.argv[1]]()
    except (MeasureError, OSError) as error:
        sys.exit(f"records.py {sys.argv[1]}: {error}")
