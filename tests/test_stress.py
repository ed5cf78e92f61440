import io
import os
import shutil
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

from benches import stress
from measure import MeasureError

CASES = Path(__file__).parent / "cases"
CELLS = {"shifter"}

# hand-worked worst of each figure in tests/cases/stress.*
EXPECTED = {
    "hv_nmos_vgs_v": 4.1, "hv_nmos_vgd_v": 3.7, "hv_nmos_vds_v": 3.7, "hv_nmos_junction_v": 3.7,
    "hv_pmos_vgs_v": 3.6, "hv_pmos_vgd_v": 3.7, "hv_pmos_vds_v": 4.1, "hv_pmos_junction_v": 4.1,
    "lv_nmos_vgs_v": 1.2, "lv_nmos_vgd_v": 1.5, "lv_nmos_vds_v": 2.0, "lv_nmos_junction_v": 2.0,
    "lv_pmos_vgs_v": 1.2, "lv_pmos_vgd_v": 1.5, "lv_pmos_vds_v": 0.8, "lv_pmos_junction_v": 0.8,
    "hv_pmos_short_devices": 1, "hv_pmos_short_vgs_v": 2.6, "hv_pmos_short_vgd_v": 2.0,
    "hv_pmos_short_vds_v": 3.7, "hv_pmos_short_junction_v": 3.7, "junction_v": 4.1,
    "nmos_junction_forward_v": 0.5, "pmos_junction_forward_v": 0.8,
}

# tests/cases/stress_edges.*: one shifter on each edge and a cell on the ramp set's line; the worst
# n+ forward bias is the ramp shifter's drain at -0.25 V and the worst p+ one the buffered shifter's
# drain at 3.8 V over a 3.6 V well
EDGE_CELLS = {"level_shifter", "storage_cell"}


def raw_text(rows):
    """An ngspice ascii raw file of the given rows, the first one holding the names."""
    names, rows = rows[0], rows[1:]
    lines = ["Title: stress case", "Date: Mon Dec 21 00:00:00  2026", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{float(row[0]):.15e}")
        lines += [f"\t{float(value):.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def case(suffix, name="stress"):
    if suffix == "raw":
        rows = (CASES / f"{name}_waves.csv").read_text().split()
        return raw_text([row.split(",") for row in rows])
    return (CASES / f"{name}.{suffix}").read_text()


def run(deck=None, net=None, raw=None):
    instances = stress.blocks(deck or case("deck"), CELLS)
    found = stress.devices(net or case("net"), instances)
    return stress.figures(found, stress.waveforms(raw or case("raw")))


def run_edges(net=None):
    instances = stress.blocks(case("deck", "stress_edges"), EDGE_CELLS)
    found = stress.devices(net or case("net", "stress_edges"), instances)
    return stress.figures(found, stress.waveforms(case("raw", "stress_edges")))


def values(lines):
    return {name: value for name, value, _, _ in lines}


def reorder_devices(net):
    lines = net.splitlines()
    devices = [line for line in lines if " : n." in line]
    others = [line for line in lines if " : n." not in line]
    return "\n".join(others[:-1] + devices[::-1] + others[-1:]) + "\n"


class KnownCase(unittest.TestCase):
    def test_every_figure(self):
        got = values(run())
        self.assertEqual(set(got), set(EXPECTED))
        for name, value in EXPECTED.items():
            with self.subTest(figure=name):
                self.assertAlmostEqual(got[name], value, delta=1e-9)

    def test_worst_device_and_time(self):
        where = {name: (device, moment) for name, _, device, moment in run()}
        self.assertEqual(where["hv_nmos_vgs_v"], ("n.xdut.xmc.nsg13_hv_nmos", 1e-9))
        self.assertEqual(where["hv_nmos_vgd_v"][0], "n.xdut.xmn.nsg13_hv_nmos")
        self.assertEqual(where["hv_pmos_vgd_v"], ("n.xdut.xmp.nsg13_hv_pmos", 2e-9))

    def test_either_device_order(self):
        net = case("net")
        reordered = reorder_devices(net)
        self.assertNotEqual(reordered, net)
        self.assertEqual(values(run(net=reordered)), values(run()))

    def test_bench_cells_are_left_out(self):
        # the buffer's nMOS sees 9 V drain to source and must not count
        self.assertLess(values(run())["lv_nmos_vds_v"], 3)
        instances = stress.blocks(case("deck"), CELLS | {"logic_buffer"})
        found = stress.devices(case("net"), instances)
        self.assertAlmostEqual(values(stress.figures(found, stress.waveforms(case("raw"))))["lv_nmos_vds_v"], 9.0)

    def test_swapped_drain_and_source(self):
        # xmc with drain and source exchanged sees 2.6 V gate to source, not 4.1 V
        net = case("net").replace("xdut.mid vdd out 0 xdut.xmc", "out vdd xdut.mid 0 xdut.xmc")
        self.assertAlmostEqual(values(run(net=net))["hv_nmos_vgs_v"], 2.6, delta=1e-9)

    def test_swapped_gate_and_drain(self):
        # xmn with gate and drain exchanged sees 1.2 V drain to source, leaving xmc's 2.6 V
        net = case("net").replace("out in 0 0 xdut.xmn", "in out 0 0 xdut.xmn")
        self.assertAlmostEqual(values(run(net=net))["hv_nmos_vds_v"], 2.6, delta=1e-9)


class ForwardBias(unittest.TestCase):
    def test_known_answers(self):
        where = {name: (value, device, moment) for name, value, device, moment in run_edges()}
        value, device, moment = where["nmos_junction_forward_v"]
        self.assertAlmostEqual(value, 0.25, delta=1e-9)
        self.assertEqual((device, moment), ("n.xshift_ramp.xmn.nsg13_hv_nmos", 2e-9))
        value, device, moment = where["pmos_junction_forward_v"]
        self.assertAlmostEqual(value, 0.2, delta=1e-9)
        self.assertEqual((device, moment), ("n.xshift.xmp.nsg13_hv_pmos", 1e-9))

    def test_either_device_order(self):
        net = case("net", "stress_edges")
        reordered = reorder_devices(net)
        self.assertNotEqual(reordered, net)
        self.assertEqual(values(run_edges(reordered)), values(run_edges()))
        forward = [line for line in run_edges() if "forward" in line[0]]
        self.assertEqual([line for line in run_edges(reordered) if "forward" in line[0]], forward)

    def test_reverse_bias_is_not_forward(self):
        # the old case's worst n+ junction is 3.7 V reverse, far above its 0.5 V forward
        got = values(run())
        self.assertAlmostEqual(got["junction_v"], 4.1, delta=1e-9)
        self.assertAlmostEqual(got["nmos_junction_forward_v"], 0.5, delta=1e-9)

    def test_source_junction_counts(self):
        # with drain and source exchanged, the ramp shifter's -0.25 V sits on its source
        net = case("net", "stress_edges").replace("n.xshift_ramp.xmn.nsg13_hv_nmos sw_ramp in_ramp 0 0",
                                                   "n.xshift_ramp.xmn.nsg13_hv_nmos 0 in_ramp sw_ramp 0")
        got = {name: (value, device) for name, value, device, _ in run_edges(net)}
        self.assertAlmostEqual(got["nmos_junction_forward_v"][0], 0.25, delta=1e-9)
        self.assertEqual(got["nmos_junction_forward_v"][1], "n.xshift_ramp.xmn.nsg13_hv_nmos")


class Edges(unittest.TestCase):
    def test_edge_of_a_device(self):
        self.assertEqual(stress.edge("n.xshift_ramp.xmn.nsg13_hv_nmos"), "0.5 ns edge")
        self.assertEqual(stress.edge("n.xshift.xmn.nsg13_hv_nmos"), "buffer edge")
        self.assertEqual(stress.edge("xshift_reset_ramp"), "0.5 ns edge")

    def test_both_edges_present(self):
        stress.both_edges(stress.blocks(case("deck", "stress_edges"), EDGE_CELLS))

    def test_one_edge_fails(self):
        deck = case("deck", "stress_edges").replace("xshift_ramp in_ramp sw_ramp low vdda 0 level_shifter",
                                                    "xshift_slow in_ramp sw_ramp low vdda 0 level_shifter")
        with self.assertRaises(MeasureError):
            stress.both_edges(stress.blocks(deck, EDGE_CELLS))

    def test_a_cell_on_the_ramp_line_is_no_shifter(self):
        # xcells_ramp ends in _ramp but is a storage cell, so it does not stand in for a shifter
        deck = case("deck", "stress_edges").replace("xshift_ramp in_ramp sw_ramp low vdda 0 level_shifter",
                                                    "xshift_other in_ramp sw_ramp low vdda 0 level_shifter")
        with self.assertRaises(MeasureError):
            stress.both_edges(stress.blocks(deck, EDGE_CELLS))


class Rejected(unittest.TestCase):
    def fails(self, **inputs):
        with self.assertRaises(MeasureError):
            run(**inputs)

    def test_missing_node(self):
        self.fails(raw=case("raw").replace("v(xdut.mid)", "v(xdut.other)"))

    def test_point_cut_short(self):
        self.fails(raw=case("raw").replace("No. Points: 3", "No. Points: 4"))

    def test_not_a_number(self):
        self.fails(raw=case("raw").replace("2.000000000000000e+00", "2.0x", 1))
        self.fails(raw=case("raw").replace("2.000000000000000e+00", "nan", 1))

    def test_binary_or_complex(self):
        self.fails(raw=case("raw").replace("Flags: real", "Flags: complex"))
        self.fails(raw=case("raw").split("Values:")[0])

    def test_garbled_variable(self):
        self.fails(raw=case("raw").replace("\t5\tv(xdut.mid)\tvoltage", "\t5 v(xdut.mid)"))

    def test_not_a_listing(self):
        self.fails(net="n.xdut.xmn.nsg13_hv_nmos out in 0 0 sg13g2_hv_nmos_psp l=1u\n")
        self.fails(deck="xdut in out vdd low 0 shifter 1\n")

    def test_unknown_mos_model(self):
        self.fails(net=case("net").replace("xdut.xmc:sg13g2_hv_nmos_psp", "xdut.xmc:sg13g2_hv_nmos_other"))

    def test_short_device_line(self):
        self.fails(net=case("net").replace("xdut.mid in low low xdut.xmip:sg13g2_lv_pmos_psp", "xdut.mid in"))

    def test_no_length(self):
        self.fails(net=case("net").replace("l=    1.300000000000000e-07", "lx=1", 1))

    def test_class_missing(self):
        net = "\n".join(line for line in case("net").splitlines() if "lv_pmos" not in line)
        self.fails(net=net)

    def test_no_project_instance(self):
        self.fails(deck=case("deck").replace("shifter 1", "other_cell 1"))

    def test_project_instance_without_devices(self):
        net = "\n".join(line for line in case("net").splitlines() if " : n.xdut." not in line)
        self.fails(net=net)


class ProjectCells(unittest.TestCase):
    def test_spice_folder(self):
        cells = stress.project_cells()
        self.assertTrue({"level_shifter", "storage_cell", "charge_amp"} <= cells)
        self.assertNotIn("sg13g2_buf_2", cells)


class Command(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)
        os.environ["SIGNOFF_DIR"] = self.folder
        self.addCleanup(os.environ.pop, "SIGNOFF_DIR")

    def test_missing_files_fail(self):
        with self.assertRaises(SystemExit) as stop:
            stress.main(["stress.py"])
        self.assertNotEqual(stop.exception.code, 0)

    def write(self, name):
        for suffix in ("deck", "net", "raw"):
            Path(self.folder, f"stress.{suffix}").write_text(case(suffix, name))

    def test_prints_figures(self):
        self.write("stress_edges")
        out = io.StringIO()
        with redirect_stdout(out):
            stress.main(["stress.py"])
        self.assertIn("nmos_junction_forward_v = 0.2500    # n.xshift_ramp.xmn.nsg13_hv_nmos at 2.00 ns, "
                      "0.5 ns edge\n", out.getvalue())
        self.assertIn("pmos_junction_forward_v = 0.2000    # n.xshift.xmp.nsg13_hv_pmos at 1.00 ns, "
                      "buffer edge\n", out.getvalue())
        self.assertIn("hv_pmos_vgs_v = 3.6000", out.getvalue())
        self.assertIn("junction_v = 3.85\n", out.getvalue())

    def test_one_edge_fails(self):
        # the old case runs its shifter on one edge only
        self.write("stress")
        for suffix in ("deck", "net", "raw"):
            path = Path(self.folder, f"stress.{suffix}")
            path.write_text(path.read_text().replace("shifter", "level_shifter"))
        with self.assertRaises(SystemExit) as stop:
            stress.main(["stress.py"])
        self.assertIn("0.5 ns edge", str(stop.exception.code))


if __name__ == "__main__":
    unittest.main()
