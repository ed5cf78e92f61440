"""Decks of the model bench whose sources and measures depend on the cell count."""

CELLS = 16
LEVELS = [round(1.5 + 0.1 * step, 2) for step in range(13)]
FULL_LEVELS = (1.6, 2.6)
HOLD_S = 2e-6


def _row(prefix, wbus, rbus, presw, lines):
    return "\n".join([
        f"X{prefix} {wbus} {rbus} vref {presw}",
        *("+ " + " ".join(lines[kind][cell] for cell in range(CELLS)) for kind in ("wsw", "wswb", "rsw", "rswb")),
        "+ vdda 0 cell_row"])


def _pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.10g}n {value}" for time, value in points) + ")"


def storage_phases():
    """(start, level, cells read) of each phase: every level read on cell 0, two levels on all cells."""
    phases, start = [], 5e-9
    for level in LEVELS:
        phases.append((start, level, [0]))
        start += 50e-9
    for level in FULL_LEVELS:
        phases.append((start, level, list(range(CELLS))))
        start += 30e-9 + 20e-9 * CELLS
    return phases, start


def storage_deck():
    """Each cell's read charge and pedestal on the row alone.

    Every phase writes all cells from an ideal wbus and reads some of them, one at a time, into
    an ideal source that holds rbus at 1.6 V. The simulator integrates that source's current, because
    a trapezoid over the saved points misses several percent of a 1.6 ns decay. Switch lines swing through 200 Ohm, and each nMOS
    gate falls 1.2 ns before its pMOS gate rises, as the level shifter makes them.
    """
    phases, end = storage_phases()
    wbus, wsw, wswb = [(0, LEVELS[0])], [(0, 0)], [(0, "{vdd}")]
    rsw = {cell: [(0, 0)] for cell in range(CELLS)}
    rswb = {cell: [(0, "{vdd}")] for cell in range(CELLS)}
    measures = []
    for index, (start, level, reads) in enumerate(phases):
        wbus += [(start, wbus[-1][1]), (start + 1e-9, level)]
        wsw += [(start + 2e-9, 0), (start + 2.2e-9, "{vdd}"), (start + 17e-9, "{vdd}"), (start + 17.2e-9, 0)]
        wswb += [(start + 2e-9, "{vdd}"), (start + 2.2e-9, 0), (start + 18.2e-9, 0), (start + 18.4e-9, "{vdd}")]
        for order, cell in enumerate(reads):
            closes = start + 25e-9 + 20e-9 * order
            rsw[cell] += [(closes, 0), (closes + 0.2e-9, "{vdd}"), (closes + 15e-9, "{vdd}"), (closes + 15.2e-9, 0)]
            rswb[cell] += [(closes, "{vdd}"), (closes + 0.2e-9, 0), (closes + 16.2e-9, 0), (closes + 16.4e-9, "{vdd}")]
            name = f"p{index}c{cell}"
            measures += [
                f"meas tran held_{name} find v(xstore.xc{cell}_sn) at={(closes - 1e-9) * 1e9:.10g}n",
                f"meas tran before_{name} find v(charge) at={(closes - 1e-9) * 1e9:.10g}n",
                f"meas tran after_{name} find v(charge) at={(closes + 14e-9) * 1e9:.10g}n",
                f"let pedestal_uv = 1e6 * (held_{name} - {level})",
                f"let charge_fc = 1e3 * (after_{name} - before_{name})",
                f'echo "store {cell} {level} $&held_{name} $&pedestal_uv $&charge_fc"']
    lines = {"wsw": [f"wsw{cell}" for cell in range(CELLS)], "wswb": [f"wswb{cell}" for cell in range(CELLS)],
             "rsw": [f"rsw{cell}" for cell in range(CELLS)], "rswb": [f"rswb{cell}" for cell in range(CELLS)]}
    deck = [
        "Vdda vdda 0 {vdd}",
        "Vvref vref 0 1.6",
        "Vrbus rbus 0 1.6",
        "* charge into rbus, integrated by the simulator on 1 pF, so 1 V is 1 pC",
        "Fcharge 0 charge vrbus 1",
        "Ccharge charge 0 1p",
        "Rcharge charge 0 1e12",
        f"Vwbus wbus 0 {_pwl(wbus)}",
        f"Vwsw wsw_source 0 {_pwl(wsw)}",
        f"Vwswb wswb_source 0 {_pwl(wswb)}",
        *(f"Rwsw{cell} wsw_source wsw{cell} 200" for cell in range(CELLS)),
        *(f"Rwswb{cell} wswb_source wswb{cell} 200" for cell in range(CELLS)),
        *(f"Vrsw{cell} rsw{cell}_source 0 {_pwl(rsw[cell])}" for cell in range(CELLS)),
        *(f"Vrswb{cell} rswb{cell}_source 0 {_pwl(rswb[cell])}" for cell in range(CELLS)),
        *(f"Rrsw{cell} rsw{cell}_source rsw{cell} 200" for cell in range(CELLS)),
        *(f"Rrswb{cell} rswb{cell}_source rswb{cell} 200" for cell in range(CELLS)),
        _row("store", "wbus", "rbus", "0", lines),
        ".option method=gear reltol=1e-3 trtol=10 klu",
        ".control",
        "set num_threads=1",
        "save v(charge) " + " ".join(f"v(xstore.xc{cell}_sn)" for cell in range(CELLS)),
        f"tran 1n {end * 1e9:.10g}n",
        *measures,
        ".endc"]
    return "\n".join(deck) + "\n"


def hold_deck():
    """Each cell's droop over a 2 us hold at 2.6 V and at 1.6 V, rbus at vref through the precharge.

    wbus rests at mid-scale (2.1 V) during each hold, as vin does between writes in the benches,
    so the open write switch leaks as it will in use.

    The cells are read from the waveform linearized on a 10 ns grid, because meas rounds to seven
    digits, which is 1 uV on a 2.6 V node.
    """
    second = 50e-9 + HOLD_S
    wsw = [(0, 0), (5e-9, 0), (5.2e-9, "{vdd}"), (20e-9, "{vdd}"), (20.2e-9, 0),
           (second, 0), (second + 0.2e-9, "{vdd}"), (second + 15e-9, "{vdd}"), (second + 15.2e-9, 0)]
    wswb = [(0, "{vdd}"), (5e-9, "{vdd}"), (5.2e-9, 0), (21.2e-9, 0), (21.4e-9, "{vdd}"),
            (second, "{vdd}"), (second + 0.2e-9, 0), (second + 16.2e-9, 0), (second + 16.4e-9, "{vdd}")]
    wbus = [(0, 2.6), (24e-9, 2.6), (25e-9, 2.1), (second - 10e-9, 2.1), (second - 9e-9, 1.6),
            (second + 19e-9, 1.6), (second + 20e-9, 2.1)]
    lines = {"wsw": [f"wsw{cell}" for cell in range(CELLS)], "wswb": [f"wswb{cell}" for cell in range(CELLS)],
             "rsw": ["0"] * CELLS, "rswb": ["vdda"] * CELLS}
    grid_s = 10e-9
    spans = {"high": (30e-9, 30e-9 + HOLD_S), "low": (second + 30e-9, second + 30e-9 + HOLD_S)}
    measures = []
    for cell in range(CELLS):
        measures.append(f"let node = v(xhold.xc{cell}_sn)")
        for name, (first, last) in spans.items():
            measures += [f"let {name}_start = node[{round(first / grid_s)}]",
                         f"let {name}_droop_uv = 1e6 * (node[{round(first / grid_s)}] - node[{round(last / grid_s)}])"]
        measures.append(f'echo "hold {cell} $&high_start $&high_droop_uv $&low_start $&low_droop_uv"')
    deck = [
        "Vdda vdda 0 {vdd}",
        "Vvref vref 0 1.6",
        f"Vwbus wbus 0 {_pwl(wbus)}",
        f"Vwsw wsw_source 0 {_pwl(wsw)}",
        f"Vwswb wswb_source 0 {_pwl(wswb)}",
        *(f"Rwsw{cell} wsw_source wsw{cell} 200" for cell in range(CELLS)),
        *(f"Rwswb{cell} wswb_source wswb{cell} 200" for cell in range(CELLS)),
        "Rpresw presw vdda 200",
        "Crbus rbus 0 0.5p",
        _row("hold", "wbus", "rbus", "presw", lines),
        ".option method=gear reltol=1e-3 trtol=10 klu",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v(xhold.xc{cell}_sn)" for cell in range(CELLS)),
        f"tran {grid_s * 1e9:g}n {(second + 40e-9 + HOLD_S) * 1e9:.6g}n",
        "linearize " + " ".join(f"v(xhold.xc{cell}_sn)" for cell in range(CELLS)),
        *measures,
        ".endc"]
    return "\n".join(deck) + "\n"
