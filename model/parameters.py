"""Model parameters from the model bench's block simulations, and the include that carries them."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import MeasureError, line_fit, tagged_rows  # noqa: E402
from model.decks import CELLS, FULL_LEVELS, HOLD_S, LEVELS  # noqa: E402

WRITE_WINDOW_NS = 20.0
SETTLE_GAP_NS = 5.0
VREF_V = 1.6


def storage(store_text, hold_text):
    """Cell 0's C(V) between the levels, each cell's scale, read injection, pedestal and leakage."""
    store = tagged_rows(store_text, "store", 5)
    expected = len(LEVELS) + len(FULL_LEVELS) * CELLS
    if len(store) != expected:
        raise MeasureError(f"storage: {len(store)} rows, expected {expected}")
    curve, full = store[:len(LEVELS)], store[len(LEVELS):]
    if [row[0] for row in curve] != [0] * len(LEVELS) or [row[1] for row in curve] != LEVELS:
        raise MeasureError("storage: the level rows of cell 0 are out of order")

    # C(V) of cell 0 from the charge between neighbouring levels
    cap_f = []
    for lower, upper in zip(curve, curve[1:]):
        span_v = upper[2] - lower[2]
        if span_v <= 0:
            raise MeasureError("storage: held levels do not rise")
        cap_f.append((upper[4] - lower[4]) * 1e-15 / span_v)
    if min(cap_f) <= 0:
        raise MeasureError("storage: a read moved charge the wrong way")

    low = {int(row[0]): row for row in full if row[1] == FULL_LEVELS[0]}
    high = {int(row[0]): row for row in full if row[1] == FULL_LEVELS[1]}
    if sorted(low) != list(range(CELLS)) or sorted(high) != list(range(CELLS)):
        raise MeasureError("storage: a cell is missing from the full reads")

    def average_cap(cell):
        return (high[cell][4] - low[cell][4]) * 1e-15 / (high[cell][2] - low[cell][2])

    scale = [average_cap(cell) / average_cap(0) for cell in range(CELLS)]
    first_v = (LEVELS[0] + LEVELS[1]) / 2
    injection_c = [low[cell][4] * 1e-15 - scale[cell] * _cap(cap_f, first_v, VREF_V) * (low[cell][2] - VREF_V)
                   for cell in range(CELLS)]
    pedestal_v = [[low[cell][3] * 1e-6, high[cell][3] * 1e-6] for cell in range(CELLS)]

    hold = tagged_rows(hold_text, "hold", 5)
    if sorted(int(row[0]) for row in hold) != list(range(CELLS)):
        raise MeasureError("storage: the hold rows do not cover every cell once")
    leakage_a = [None] * CELLS
    for cell, high_v, high_droop_uv, low_v, low_droop_uv in hold:
        cell = int(cell)
        leakage_a[cell] = [scale[cell] * _cap(cap_f, first_v, level) * droop * 1e-6 / HOLD_S
                           for level, droop in ((low_v, low_droop_uv), (high_v, high_droop_uv))]
    return {"cap_f": cap_f, "first_v": first_v, "scale": scale, "injection_c": injection_c,
            "pedestal_v": pedestal_v, "leakage_a": leakage_a}


def _cap(cap_f, first_v, level_v, step_v=0.1):
    position = min(max((level_v - first_v) / step_v, 0.0), len(cap_f) - 1.0)
    point = min(int(position), len(cap_f) - 2)
    return cap_f[point] + (position - point) * (cap_f[point + 1] - cap_f[point])


def driver(text):
    """Offsets at 1.6, 2.1 and 2.6 V, and the signed share of each 1 V step left after the window."""
    offsets = {row[0]: row[1] * 1e-6 for row in tagged_rows(text, "driver_offset", 2)}
    if sorted(offsets) != [1.6, 2.1, 2.6]:
        raise MeasureError("driver: offsets are not at 1.6, 2.1 and 2.6 V")
    residue = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["driver_residue"]:
            if len(words) != 4 or words[1] not in ("rise", "fall"):
                raise MeasureError(f"garbled line: {line!r}")
            try:
                step_uv, left_uv = float(words[2]), float(words[3])
            except ValueError:
                raise MeasureError(f"garbled line: {line!r}") from None
            if step_uv < 0.5e6:
                raise MeasureError(f"driver: the {words[1]} step moved only {step_uv:g} uV")
            # share of the step still to go: positive short of the target, negative past it
            residue[words[1]] = (left_uv if words[1] == "fall" else -left_uv) / step_uv
    if sorted(residue) != ["fall", "rise"]:
        raise MeasureError("driver: a rise and a fall residue are needed")
    return {"offset_v": offsets, "residue_rise": residue["rise"], "residue_fall": residue["fall"]}


def amplifier(text):
    """Cf, open-loop gain, offsets, settling time constant and the follower's quadratic transfer."""
    reads = tagged_rows(text, "amp_read", 5)
    if len(reads) != 5 or reads[0][0] != 0:
        raise MeasureError("amplifier: five reads are needed, the first empty")
    loaded = reads[1:]
    moved_v = [(rbus_uv - aout_uv) * 1e-6 for _, _, _, aout_uv, rbus_uv in loaded]
    charge_c = [row[0] * 1e-15 for row in loaded]
    feedback_f = sum(q * v for q, v in zip(charge_c, moved_v)) / sum(v * v for v in moved_v)
    if feedback_f <= 0:
        raise MeasureError("amplifier: aout rose with the charge")
    gains = []
    for _, _, _, aout_uv, rbus_uv in loaded:
        if rbus_uv == 0 or -aout_uv / rbus_uv <= 0:
            raise MeasureError("amplifier: rbus did not follow aout with the opposite sign")
        gains.append(-aout_uv / rbus_uv)

    rest = tagged_rows(text, "amp_rest", 2)
    if len(rest) != 1:
        raise MeasureError("amplifier: one rest line is needed")
    aout_rest_v, rbus_rest_v = rest[0]

    # The read rings a little at the cold corners, so the time constant is taken from the share of
    # the full-scale step left 5 ns after the charge has arrived, not from two points of the tail.
    settle = tagged_rows(text, "amp_settle", 3)
    if len(settle) != 1:
        raise MeasureError("amplifier: one settle line is needed")
    left_uv, step_uv = abs(settle[0][0]), abs(loaded[-1][3])
    if left_uv == 0 or left_uv >= step_uv:
        raise MeasureError("amplifier: aout had not moved toward its final value 5 ns after the charge")
    tau_ns = SETTLE_GAP_NS / math.log(step_uv / left_uv)

    reference_v = VREF_V
    swing = [row[1] - reference_v for row in reads]
    follower = _quadratic(swing, [row[2] for row in reads])
    return {"feedback_cap_f": feedback_f, "gain": min(gains), "aout_reset_offset_v": aout_rest_v - VREF_V,
            "input_offset_v": rbus_rest_v - VREF_V, "tau_ns": tau_ns,
            "follower_reference_v": reference_v, "follower": follower}


def _quadratic(x, y):
    """Least-squares a + b x + c x^2."""
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a quadratic needs three or more points")
    sums = [sum(value ** power for value in x) for power in range(5)]
    right = [sum(b * a ** power for a, b in zip(x, y)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]

    def determinant(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1]) - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))

    whole = determinant(matrix)
    if abs(whole) < 1e-30:
        raise MeasureError("the points do not fix a quadratic")
    solution = []
    for column in range(3):
        swapped = [[right[row] if index == column else matrix[row][index] for index in range(3)] for row in range(3)]
        solution.append(determinant(swapped) / whole)
    return solution


def read_gain(text, tag):
    """Slope of the reads against the written levels, from lines 'tag cell level read'."""
    found = tagged_rows(text, tag, 3)
    if len(found) < 2:
        raise MeasureError(f"{tag}: two or more reads are needed")
    slope, _ = line_fit([row[1] for row in found], [row[2] for row in found])
    return slope


def gain_error_pct(model, transistors):
    if transistors == 0 or not math.isfinite(model) or not math.isfinite(transistors):
        raise MeasureError("the transistors' read gain is zero or not a number")
    return 100 * abs(model / transistors - 1)


def include(values, corner, runs):
    """The text of weirpipe_params.svh."""
    store, drive, amp = values["storage"], values["driver"], values["amplifier"]
    lines = [f"// Generated by model/bench.py, model bench at {corner}, {runs}. Do not edit.",
             f"localparam real CV_FIRST_V = {store['first_v']:.6g};",
             "localparam real CV_STEP_V = 0.1;",
             f"localparam integer CV_POINTS = {len(store['cap_f'])};",
             f"localparam real TABLE_LOW_V = {FULL_LEVELS[0]};",
             f"localparam real TABLE_HIGH_V = {FULL_LEVELS[1]};",
             "localparam real DRIVER_LOW_V = 1.6;",
             "localparam real DRIVER_MID_V = 2.1;",
             "localparam real DRIVER_HIGH_V = 2.6;",
             f"localparam real DRIVER_OFFSET_LOW_V = {drive['offset_v'][1.6]:.6e};",
             f"localparam real DRIVER_OFFSET_MID_V = {drive['offset_v'][2.1]:.6e};",
             f"localparam real DRIVER_OFFSET_HIGH_V = {drive['offset_v'][2.6]:.6e};",
             f"localparam real DRIVER_RESIDUE_RISE = {drive['residue_rise']:.6e};",
             f"localparam real DRIVER_RESIDUE_FALL = {drive['residue_fall']:.6e};",
             f"localparam real WRITE_WINDOW_NS = {WRITE_WINDOW_NS};",
             f"localparam real FEEDBACK_CAP_F = {amp['feedback_cap_f']:.6e};",
             f"localparam real AMP_GAIN = {amp['gain']:.6e};",
             f"localparam real AMP_INPUT_OFFSET_V = {amp['input_offset_v']:.6e};",
             f"localparam real AOUT_RESET_OFFSET_V = {amp['aout_reset_offset_v']:.6e};",
             f"localparam real READ_TAU_NS = {amp['tau_ns']:.6g};",
             f"localparam real FOLLOWER_REFERENCE_V = {amp['follower_reference_v']};",
             f"localparam real FOLLOWER_OUT_V = {amp['follower'][0]:.6e};",
             f"localparam real FOLLOWER_GAIN = {amp['follower'][1]:.6e};",
             f"localparam real FOLLOWER_CURVATURE_PER_V = {amp['follower'][2]:.6e};",
             ""]
    lines += _table("cell_cap_table_f", "point",
                    [[scale * cap for cap in store["cap_f"]] for scale in store["scale"]])
    lines += _table("cell_pedestal_table_v", "side", store["pedestal_v"])
    lines += _table("cell_leakage_table_a", "side", store["leakage_a"])
    lines += ["function automatic real cell_read_injection_c(input integer cell_index);",
              "  case (cell_index)",
              *(f"    {cell}: return {value:.6e};" for cell, value in enumerate(store["injection_c"])),
              "    default: return 0.0;",
              "  endcase",
              "endfunction", ""]
    return "\n".join(lines)


def _table(name, index, values):
    width = len(values[0])
    lines = [f"function automatic real {name}(input integer cell_index, input integer {index});",
             f"  case (cell_index * {width} + {index})"]
    for cell, row in enumerate(values):
        lines += [f"    {cell * width + column}: return {value:.6e};" for column, value in enumerate(row)]
    return lines + ["    default: return 0.0;", "  endcase", "endfunction", ""]
