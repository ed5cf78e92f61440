// model bench stimulus: the whole-channel run of benches/model_channel.spice, on the model
`timescale 1ns / 1ps

module gain_tb;
  real vin, vtest, vref, out;
  logic [15:0] wsel, rsel;
  logic pre, rst, tsel;
  real levels [0:1] = '{2.5, 1.7};

  weirpipe_model dut (.vin(vin), .vtest(vtest), .vref(vref), .wsel(wsel), .rsel(rsel),
                      .pre(pre), .rst(rst), .tsel(tsel), .out(out));

  // writes: cells 0 and 1 from 50 ns in 25 ns slots, vin moving at the start of each
  initial begin
    vin = 2.1; vtest = 2.1; vref = 1.6; tsel = 0; wsel = '0;
    for (int cell_index = 0; cell_index < 2; cell_index++) begin
      #(50 + 25 * cell_index - $realtime);
      vin = levels[cell_index];
      wsel[cell_index] = 1;
      #20 wsel[cell_index] = 0;
    end
  end

  // reads: 100 ns cycles from 75 ns, out sampled at 99 ns of each
  initial begin
    pre = 1; rst = 1; rsel = '0;
    for (int cell_index = 0; cell_index < 2; cell_index++) begin
      #(75 + 100 * cell_index - $realtime);
      pre = 1; rst = 1;
      #10 pre = 0;
      #5 rst = 0;
      #5 rsel[cell_index] = 1;
      #79 $display("model_read %0d %.4f %.9f", cell_index, levels[cell_index], out);
      #1 rsel[cell_index] = 0;
    end
    $finish;
  end
endmodule
