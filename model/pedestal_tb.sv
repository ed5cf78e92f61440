// pedestal and droop record: each cell written to 2.6 V and read after holds of 0.1 to 10 us
`timescale 1ns / 1ps

module pedestal_tb;
  real vin, vtest, vref, out;
  logic [15:0] wsel, rsel;
  logic pre, rst, tsel;
  real holds_ns [0:6] = '{100.0, 200.0, 500.0, 1000.0, 2000.0, 5000.0, 10000.0};
  real written_v;

  weirpipe_model dut (.vin(vin), .vtest(vtest), .vref(vref), .wsel(wsel), .rsel(rsel),
                      .pre(pre), .rst(rst), .tsel(tsel), .out(out));

  // The hold runs from the write switch opening to the read switch closing.
  task automatic write_hold_read(input integer cell_index, input real level, input real hold_ns);
    vin = level;
    wsel[cell_index] = 1;
    #20 wsel[cell_index] = 0;
    #1 written_v = dut.cell_held_v[cell_index];
    #(hold_ns - 21.0);
    pre = 0;
    #5 rst = 0;
    #15 rsel[cell_index] = 1;
    #79;
  endtask

  initial begin
    vin = 2.1; vtest = 2.1; vref = 1.6; tsel = 0;
    wsel = '0; rsel = '0; pre = 1; rst = 1;
    #100;
    for (int cell_index = 0; cell_index < 16; cell_index++) begin
      for (int hold = 0; hold < 7; hold++) begin
        write_hold_read(cell_index, 2.6, holds_ns[hold]);
        $display("pedestal_map %0d %.1f 2.6 %.9f %.9f", cell_index, holds_ns[hold], written_v - 2.6, out);
        #1 rsel[cell_index] = 0;
        pre = 1; rst = 1;
        #25;
      end
      write_hold_read(cell_index, 1.6, holds_ns[0]);
      $display("pedestal_map %0d %.1f 1.6 %.9f %.9f", cell_index, holds_ns[0], written_v - 1.6, out);
      #1 rsel[cell_index] = 0;
      pre = 1; rst = 1;
      #25;
    end
    $finish;
  end
endmodule
