"""Draw cell_row: 16 storage cells at a 20 um pitch, a dummy cell at each end and the precharge nMOS.

Devices are the kit's PCells, made once each through klayout.db; gdstk places and wires them.
Writes build/gds/cell_row.gds. Units are um; y grows from the lower ptap rail (y = 0) to the
switch-line edge (y = TOP), where every switch line ends on Metal3.

A column, bottom to top: ptap rail R0 (vss), the compensating junction XMj, the sn hub, the storage
gate XMs, ptap rail R1 (vss), the read band (nMOS, pMOS in its n-well, vdda rail on Metal2), a vss guard, the
Metal2 bus bundle rbus / shield (vss) / wbus, a second vss guard, the write band (vdda rail, pMOS in
its n-well, nMOS), and the switch lines on Metal3 up to the top edge. sn crosses the bundle once, on
Metal1, through a gap in the vss Metal1 that lies under the shield. Every switch has a vss fence on
Metal1 over its gate, between its sn strip and its bus strip, and sn and the bus are contacted at
opposite ends of the gate.
"""

import os
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KLAYOUT, KLAYOUT + "/pycell4klayout-api/source/python"]
import klayout.db as pya  # noqa: E402

sys.modules["pya"] = pya
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

OUT = Path(__file__).resolve().parent.parent / "build" / "gds" / "cell_row.gds"
ACTIV, POLY, CONT, M1, M2, VIA1, VIA2, M3, NWELL, TGO = (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0), (44, 0)
PITCH, CELLS, LEFT = 20.0, 16, 3.0           # cell pitch, cells, left margin
PRE_W, RIGHT = 14.0, 3.0                     # precharge column and right margin
WIDTH = LEFT + (CELLS + 2) * PITCH + PRE_W + RIGHT
TOP = 36.15
R0, R1 = 0.5, 24.0                           # bottom of the two ptap rails (0.78 um of Activ)
RBUS, SHIELD, WBUS = 29.25, 30.25, 31.25     # centre lines of the 0.5 um Metal2 buses
VDD_R, VDD_W = 27.9, 32.75                   # centre lines of the 0.4 um vdda rails
# centre lines of the 0.3 um vss guards between vdda and each bus, 0.4 um from wbus to limit the driver's load
GUARD, GUARD_W = 28.6, 32.05
OY_R, OY_W = 26.1, 33.45                     # bottom of the read and write switch Activ
SN_X = 13.5                                  # the storage node's riser, Metal2 over XMs, Metal1 above
SN_R, SN_W = 25.65, 35.2                     # centre lines of the sn bars under the read and over the write switches


def pcells():
    """Each distinct device once, from the kit's PCells, read back into gdstk."""
    layout = pya.Layout()
    specs = {"storage": ("nmosHV", {"w": "10u", "l": "10u"}), "junction": ("nmosHV", {"w": "10u", "l": "0.6u"}),
             "n2": ("nmosHV", {"w": "2u", "l": "0.6u"}), "p4": ("pmosHV", {"w": "4u", "l": "0.5u"}),
             "ptap": ("ptap1", {"w": f"{WIDTH - 0.6:g}u", "l": "0.78u"}), "ntap": ("ntap1", {"w": "1u", "l": "1u"})}
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    options.clear_cells()
    for key, (name, params) in specs.items():
        device = layout.create_cell(key)
        device.copy_tree(layout.create_cell(name, "SG13_dev", params))
        options.add_cell(device.cell_index())
    with tempfile.TemporaryDirectory() as folder:
        layout.write(f"{folder}/devices.gds", options)
        cells = gdstk.read_gds(f"{folder}/devices.gds").cells
    return {cell.name: cell for cell in cells}, cells


DEV, LIBRARY_CELLS = pcells()
top = gdstk.Cell("cell_row")


def rect(layer, x1, y1, x2, y2):
    top.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(key, x, y, rotate=False):
    top.add(gdstk.Reference(DEV[key], (x, y), rotation=1.5707963267948966 if rotate else 0))


def via1(x, y):
    square(VIA1, x, y, 0.19)


def gate(x, y, poly_to):
    """A gate contact at (x, y) on a 0.6 um poly pad that reaches poly_to, stacked up to a Metal2 pad."""
    rect(POLY, min(x - 0.15, poly_to), y - 0.25, max(x + 0.15, poly_to), y + 0.25)
    square(CONT, x, y, 0.16)
    square(M1, x, y, 0.36)
    via1(x, y)
    square(M2, x, y, 0.4)


def line(x, y):
    """A switch line from the gate stack at (x, y) up to the top edge on Metal3."""
    square(VIA2, x, y, 0.19)
    rect(M3, x - 0.15, y - 0.2, x + 0.15, TOP)


def stub(x, y1, y2, via_at=None):
    rect(M1, x - 0.15, min(y1, y2), x + 0.15, max(y1, y2))
    if via_at is not None:
        via1(x, via_at)


def fence(x1, x2, y, leg_x, leg_to):
    """A 0.16 um vss line over a switch gate from x1 to x2, and its leg at leg_x to the guard at leg_to."""
    rect(M1, min(x1, leg_x - 0.08), y - 0.08, max(x2, leg_x + 0.08), y + 0.08)
    rect(M1, leg_x - 0.08, min(y - 0.08, leg_to), leg_x + 0.08, max(y + 0.08, leg_to))
    square(M1, leg_x, leg_to, 0.3)
    via1(leg_x, leg_to)


def label(layer, x1, y1, x2, y2, text):
    rect((layer[0], 2), x1, y1, x2, y2)
    top.add(gdstk.Label(text, ((x1 + x2) / 2, (y1 + y2) / 2), layer=layer[0], texttype=25))


def column(x0, dummy=False):
    """One storage cell; a dummy has the same drawing with every terminal on vss."""
    # compensating junction: gate on vss through R0, each diffusion drawn 7 x 10 um on sn
    place("junction", x0 + 9.36, 2.2)
    rect(ACTIV, x0 + 2.7, 2.2, x0 + 9.7, 12.2)
    rect(ACTIV, x0 + 10.3, 2.2, x0 + 17.3, 12.2)
    rect(POLY, x0 + 9.7, 1.43, x0 + 10.3, 2.1)
    square(CONT, x0 + 10, 1.58, 0.16)
    rect(M1, x0 + 9.87, 1.0, x0 + 10.13, 1.71)
    # storage gate: source and drain up to R1, gate contacted in the gap above the junction
    place("storage", x0 + 4.66, 13.4)
    for left, right in ((5.0, 8.5), (11.5, 15.0)):
        rect(POLY, x0 + left, 12.45, x0 + right, 13.3)
        for x in (left + 0.4, (left + right) / 2, right - 0.4):
            square(CONT, x0 + x, 12.6, 0.16)
    rect(M1, x0 + 5.2, 12.1, x0 + 14.8, 12.73)      # the sn hub
    for x in (4.73, 15.11):
        rect(M1, x0 + x, 23.3, x0 + x + 0.16, R1 + 0.3)
    via1(x0 + SN_X, 12.4)
    rect(M2, x0 + SN_X - 0.15, 12.25, x0 + SN_X + 0.15, SN_R + 0.15)
    via1(x0 + SN_X, SN_R)
    # read band: nMOS and pMOS with sn on the lower strips, rbus on the upper
    place("n2", x0 + 4.5, OY_R, rotate=True)
    place("p4", x0 + 10.0, OY_R, rotate=True)
    place("ntap", x0 + 10.8, OY_R)
    rect(NWELL, x0 + 5.3, OY_R - 0.62, x0 + 12.42, OY_R + 1.8)
    gate(x0 + 1.45, OY_R + 0.64, x0 + 2.4)
    gate(x0 + 5.18, OY_R + 0.59, x0 + 5.9)
    rect(M1, x0 + 4.2, SN_R - 0.1, x0 + SN_X + 0.15, SN_R + 0.1)
    stub(x0 + 4.35, SN_R, OY_R + 0.23)
    stub(x0 + 9.85, SN_R, OY_R + 0.23)
    stub(x0 + 2.65, OY_R + 1.05, RBUS + 0.2, None if dummy else RBUS)
    stub(x0 + 6.15, OY_R + 0.95, RBUS + 0.2, None if dummy else RBUS)
    stub(x0 + 11.3, OY_R + 0.9, VDD_R + 0.2, VDD_R)
    # Fences between the sn and bus strips, tied to the guards past the gate contacts. Each fence sits
    # 0.05 um toward the bus strip from the middle of its gap, and the sn bars and riser are 0.2 um
    # wide, so the fences add no wire capacitance to sn (17.8 fF in all).
    fence(x0 + 1.91, x0 + 4.7, OY_R + 0.69, x0 + 1.91, GUARD)
    fence(x0 + 5.7, x0 + 10.43, OY_R + 0.64, x0 + 10.43, GUARD)
    # the ties to vss of the guards and of the shield: a Metal1 strap from R1 past the Metal1 under the shield
    stub(x0 + 16.0, R1 + 0.3, SHIELD)
    via1(x0 + 16.0, GUARD)
    via1(x0 + 16.0, SHIELD)
    stub(x0 + 16.0, SHIELD, GUARD_W + 0.15, GUARD_W)
    # sn riser on Metal1 across the bundle to the bar over the write switches
    square(M1, x0 + SN_X, SN_R, 0.3)
    rect(M1, x0 + SN_X - 0.1, SN_R, x0 + SN_X + 0.1, SN_W + 0.1)
    # write band: pMOS (with its n-well tie on the left) and nMOS, wbus on the lower strips, sn on the upper
    place("ntap", x0 + 1.0, OY_W)
    place("p4", x0 + 6.9, OY_W, rotate=True)
    place("n2", x0 + 10.9, OY_W, rotate=True)
    rect(NWELL, x0 + 0.38, OY_W - 0.62, x0 + 7.52, OY_W + 1.8)
    gate(x0 + 7.58, OY_W + 0.59, x0 + 7.0)
    gate(x0 + 11.46, OY_W + 0.64, x0 + 11.0)
    stub(x0 + 1.5, OY_W + 0.1, VDD_W - 0.2, VDD_W)
    stub(x0 + 3.05, OY_W + 0.07, WBUS - 0.2, None if dummy else WBUS)
    stub(x0 + 9.05, OY_W + 0.07, WBUS - 0.2, None if dummy else WBUS)
    stub(x0 + 6.75, OY_W + 0.95, SN_W)
    stub(x0 + 10.75, OY_W + 1.05, SN_W)
    rect(M1, x0 + 6.6, SN_W - 0.1, x0 + SN_X + 0.1, SN_W + 0.1)
    # fences between the wbus and sn strips
    fence(x0 + 2.43, x0 + 7.2, OY_W + 0.54, x0 + 2.43, GUARD_W)
    fence(x0 + 8.28, x0 + 11.08, OY_W + 0.59, x0 + 8.28, GUARD_W)
    lines = {"rsw": (1.45, OY_R + 0.64), "rswb": (5.18, OY_R + 0.59), "wswb": (7.58, OY_W + 0.59), "wsw": (11.46, OY_W + 0.64)}
    for x, y in lines.values():
        line(x0 + x, y)
    if dummy:
        # every terminal on vss: sn to the storage gate's source, gates and drains to sn
        rect(M1, x0 + 4.73, 12.1, x0 + 5.3, 12.73)
        rect(M1, x0 + 4.73, 12.1, x0 + 4.89, 13.5)
        rect(M1, x0 + 1.27, SN_R - 0.15, x0 + 1.63, OY_R + 0.8)
        rect(M1, x0 + 1.27, SN_R - 0.15, x0 + 4.3, SN_R + 0.15)
        rect(M1, x0 + 5.0, SN_R, x0 + 5.36, OY_R + 0.7)
        stub(x0 + 3.35, OY_R, OY_R + 1.3)
        stub(x0 + 8.65, OY_R, OY_R + 1.2)
        rect(M1, x0 + 7.4, OY_W + 0.5, x0 + 7.76, SN_W)
        rect(M1, x0 + 11.28, OY_W + 0.5, x0 + 11.64, SN_W)
        stub(x0 + 5.65, OY_W, OY_W + 1.2)
        stub(x0 + 9.35, OY_W, OY_W + 1.3)
    return {name: (x0 + x, TOP) for name, (x, _) in lines.items()}


def main():
    place("ptap", 0.3, R0)
    place("ptap", 0.3, R1)
    for y in (R0, R1):
        rect(M1, 0.3, y + 0.09, WIDTH - 0.3, y + 0.69)
    for y, width in ((RBUS, 0.5), (SHIELD, 0.5), (WBUS, 0.5), (VDD_R, 0.4), (VDD_W, 0.4), (GUARD, 0.3), (GUARD_W, 0.3)):
        rect(M2, 0, y - width / 2, WIDTH, y + width / 2)
    rect(TGO, 0, 0.1, WIDTH, TOP - 0.1)
    # Metal1 on vss under the shield closes the gap between the bands but where sn crosses
    risers = [LEFT + i * PITCH + SN_X for i in range(CELLS + 2)]
    ends = [0.3, *(x + side for x in risers for side in (-0.6, 0.6)), WIDTH - 0.3]
    for x1, x2 in zip(ends[::2], ends[1::2]):
        rect(M1, x1, SHIELD - 0.45, x2, SHIELD + 0.45)
    # ends: R0, R1 and the Metal1 under the shield joined, and the two vdda rails joined on Metal3
    for x in (1.0, WIDTH - 1.3):
        rect(M1, x, R0 + 0.3, x + 0.3, SHIELD)
    for y in (VDD_R, VDD_W):
        square(VIA2, 2.15, y, 0.19)
    rect(M3, 2.0, VDD_R - 0.2, 2.3, VDD_W + 0.2)
    column(LEFT, dummy=True)
    for k in range(CELLS):
        for name, (x, y) in column(LEFT + (k + 1) * PITCH).items():
            label(M3, x - 0.15, y - 0.4, x + 0.15, y, f"{name}{k}")
    column(LEFT + (CELLS + 1) * PITCH, dummy=True)
    # precharge at the amplifier end: vref on the lower strip, rbus on the upper, presw up to the edge
    x0 = LEFT + (CELLS + 2) * PITCH
    place("junction", x0 + 12.5, OY_R, rotate=True)
    gate(x0 + 1.75, OY_R + 0.64, x0 + 2.4)
    line(x0 + 1.75, OY_R + 0.64)
    label(M3, x0 + 1.6, TOP - 0.4, x0 + 1.9, TOP, "presw")
    rect(M1, x0 + 3.0, SN_R - 0.15, x0 + 12.0, SN_R + 0.15)
    for x in (4.0, 7.5, 11.0):
        stub(x0 + x, SN_R, OY_R + 0.23)
    stub(x0 + 7.5, OY_R + 1.05, RBUS + 0.2, RBUS)
    label(M1, x0 + 3.0, SN_R - 0.15, x0 + 12.0, SN_R + 0.15, "vref")
    label(M2, WIDTH - 1.0, RBUS - 0.25, WIDTH, RBUS + 0.25, "rbus")
    label(M2, 0, WBUS - 0.25, 1.0, WBUS + 0.25, "wbus")
    label(M2, 0, VDD_R - 0.2, 1.0, VDD_R + 0.2, "vdda")
    label(M1, 0.3, R0 + 0.09, 1.0, R0 + 0.69, "vss")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("weirpipe")
    library.add(top, *LIBRARY_CELLS)
    library.write_gds(OUT)
    print(f"{OUT}: {WIDTH:g} x {TOP:g} um")


main()
