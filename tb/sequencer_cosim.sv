// Sequencer as ngspice's d_cosim runs it
`timescale 1ns / 1ps

// The clock comes from ngspice. A clock inside Icarus makes ivlng run ahead of a time
// step that ngspice later rejects, which ends the run with a time reversal error.
// ngspice 45's ivlng also hangs on the first change of an output port wider than
// 32 bits, so the outputs leave on two ports. ngspice still sees one output vector,
// in the order of the ports.
//
// pre and rst leave inverted because every d_cosim output is 0 at the operating
// point, and the bridge turns them back so that both lines are high there, as at idle.
module sequencer_cosim (
  input  logic [2:0]  controls,
  output logic [31:0] pointers,
  output logic [5:0]  status
);

  logic        clk, reset_n, capture;
  logic [15:0] wsel, rsel;
  logic        pre, rst, tsel, hdr, valid, busy;

  assign {clk, reset_n, capture} = controls;
  assign pointers = {wsel, rsel};
  assign status = {~pre, ~rst, tsel, hdr, valid, busy};

  sequencer dut (
    .clk        (clk),
    .reset_n    (reset_n),
    .capture    (capture),
    .test       (1'b0),
    .toggle     (1'b0),
    .hold_count ('0),
    .wsel       (wsel),
    .rsel       (rsel),
    .pre        (pre),
    .rst        (rst),
    .tsel       (tsel),
    .hdr        (hdr),
    .valid      (valid),
    .busy       (busy)
  );

endmodule
