// long linearity record: LEVELS levels over 1.6 to 2.6 V, each written and read back on the model
`timescale 1ns / 1ps

module linearity_tb;
  parameter integer LEVELS = 201;
  real vin, vtest, vref, out, level;
  logic [15:0] wsel, rsel;
  logic pre, rst, tsel;
  integer cell_index;

  weirpipe_model dut (.vin(vin), .vtest(vtest), .vref(vref), .wsel(wsel), .rsel(rsel),
                      .pre(pre), .rst(rst), .tsel(tsel), .out(out));

  // each level: a 25 ns write slot into the next cell, then a 100 ns read cycle of it
  initial begin
    vin = 2.1; vtest = 2.1; vref = 1.6; tsel = 0;
    wsel = '0; rsel = '0; pre = 1; rst = 1;
    #100;
    for (int step = 0; step < LEVELS; step++) begin
      level = 1.6 + 1.0 * step / (LEVELS - 1);
      cell_index = step % 16;
      vin = level;
      wsel[cell_index] = 1;
      #20 wsel[cell_index] = 0;
      #5 pre = 1; rst = 1;
      #10 pre = 0;
      #5 rst = 0;
      #5 rsel[cell_index] = 1;
      #79 $display("linearity %0d %0d %.6f %.9f", step, cell_index, level, out);
      #1 rsel[cell_index] = 0;
      pre = 1; rst = 1;
    end
    $finish;
  end
endmodule
