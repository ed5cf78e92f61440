import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH = """`timescale 1ns / 1ps
module check_tb;
  real vin = 2.1, vtest = 2.1, vref = 1.6, out;
  logic [15:0] wsel = '0, rsel = '0;
  logic pre = 1, rst = 1, tsel = 0;
  weirpipe_model dut (.*);

  task automatic write_read(input integer slot, input real level);
    vin = level;
    wsel[slot] = 1;
    #20 wsel[slot] = 0;
    #5 pre = 0;
    #5 rst = 0;
    #15 rsel[slot] = 1;
    #79 $display("read %0d %.6f %.9f", slot, level, out);
    #1 rsel[slot] = 0;
    pre = 1; rst = 1;
  endtask

  initial begin
    #50 write_read(2, 1.6);
    write_read(7, 2.6);
    write_read(9, 2.1);
    EXTRA
    #5 $finish;
  end
endmodule
"""


def run(extra=""):
    with tempfile.TemporaryDirectory() as folder:
        bench, binary = Path(folder) / "check_tb.sv", Path(folder) / "check.vvp"
        bench.write_text(BENCH.replace("EXTRA", extra))
        built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary),
                                str(ROOT / "model/weirpipe.sv"), str(bench)], capture_output=True, text=True)
        if built.returncode != 0:
            raise AssertionError(f"iverilog failed: {built.stderr}")
        done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
        return done.stdout + done.stderr


class Model(unittest.TestCase):
    def test_read_gain_with_the_default_parameters(self):
        reads = {}
        for line in run().splitlines():
            if line.startswith("read "):
                _, _, level, out = line.split()
                reads[float(level)] = float(out)
        self.assertEqual(sorted(reads), [1.6, 2.1, 2.6])
        # the typical corner's read gain is near -0.84, and the read falls as the level rises
        gain = reads[2.6] - reads[1.6]
        self.assertLess(gain, -0.75)
        self.assertGreater(gain, -0.95)
        self.assertAlmostEqual(reads[2.1] - reads[1.6], gain / 2, delta=0.002)

    def test_write_and_read_of_one_cell_is_an_error(self):
        text = run("#10 wsel[4] = 1; #5 rsel[4] = 1; #5 wsel[4] = 0; rsel[4] = 0;")
        self.assertIn("ERROR", text)
        self.assertIn("cell 4 written and read at once", text)

    def test_different_cells_are_no_error(self):
        text = run("#10 wsel[4] = 1; #5 rsel[5] = 1; #5 wsel[4] = 0; rsel[5] = 0;")
        self.assertNotIn("ERROR", text)


if __name__ == "__main__":
    unittest.main()
