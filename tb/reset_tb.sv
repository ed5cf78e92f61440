// Reset test of the sequencer, from unknown inputs and from the middle of sequences
`timescale 1ns / 1ps

module reset_tb;

  localparam int HoldBits = 12;
  localparam real Period = 5.0;
  localparam int ReportLimit = 20;

  logic                clk = 1'b0;
  logic                reset_n;
  logic                capture, test, toggle;
  logic [HoldBits-1:0] hold_count;
  logic [15:0]         wsel, rsel;
  logic                pre, rst, tsel, hdr, valid, busy;

  sequencer #(.HoldBits(HoldBits)) dut (.*);

  always #(Period / 2) clk = ~clk;

  // every output bit, on every clock from the first reset on
  int   unknown_outputs = 0;
  int   checked_clocks = 0;
  int   resets = 0;
  logic checking = 1'b0;

  task automatic check_outputs(input string when);
    logic [37:0] bits;
    bits = {wsel, rsel, pre, rst, tsel, hdr, valid, busy};
    for (int bit_index = 0; bit_index < 38; bit_index++)
      if (bits[bit_index] !== 1'b0 && bits[bit_index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= ReportLimit)
          $display("unknown at %0.1f ns (%s): bit %0d of {wsel, rsel, pre, rst, tsel, hdr, valid, busy} is %b",
                   $realtime, when, bit_index, bits[bit_index]);
      end
  endtask

  always @(negedge clk) if (checking) begin
    check_outputs("clock");
    checked_clocks++;
  end

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic inputs_unknown;
    capture = 1'bx;
    test = 1'bx;
    toggle = 1'bx;
    hold_count = 'x;
  endtask

  task automatic inputs_idle(input int hold, input logic toggle_level);
    capture = 1'b0;
    test = 1'b0;
    toggle = toggle_level;
    hold_count = hold;
  endtask

  // The inputs go unknown while reset is asserted and are driven again two clocks before it
  // is released, since the request synchronisers sample them from the first clock after.
  task automatic reset_pulse(input string when, input int hold, input logic toggle_level);
    #1.3 reset_n = 1'b0;
    resets++;
    checking = 1'b1;
    inputs_unknown;
    #0.1 check_outputs(when);
    wait_clocks(8);
    inputs_idle(hold, toggle_level);
    wait_clocks(2);
    #0.9 reset_n = 1'b1;
    wait_clocks(40);
  endtask

  task automatic pulse(input logic is_test);
    #1.7;
    if (is_test) test = 1'b1;
    else capture = 1'b1;
    wait_clocks(4);
    #0.6 capture = 1'b0;
    test = 1'b0;
  endtask

  task automatic wait_idle;
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < 3000) begin
      @(posedge clk);
      clocks++;
    end
    if (busy !== 1'b0) $fatal(1, "the sequencer did not return to idle");
    wait_clocks(10);
  endtask

  // reset is asserted before the first clock edge, so no flop can load a value ahead of it
  initial begin
    inputs_unknown;
    #0.4 reset_pulse("power-up reset", 3, 1'b0);

    // whole sequences straight after power-up, so that every header bit leaves once
    pulse(1'b0);
    wait_idle;
    pulse(1'b1);
    wait_idle;

    // reset in the middle of a capture write, then of its reads
    pulse(1'b0);
    wait (wsel[6] === 1'b1);
    reset_pulse("reset during a capture write", 3, 1'b0);
    pulse(1'b0);
    wait (rsel[4] === 1'b1);
    #22;
    reset_pulse("reset during a capture read", 40, 1'b1);

    // reset in the middle of a test hold with the counters running, then of its header and reads
    pulse(1'b1);
    wait (busy === 1'b1 && tsel === 1'b1 && wsel === '0 && rsel === '0 && dut.phase == dut.Hold);
    reset_pulse("reset during a test hold", 3, 1'b0);
    pulse(1'b1);
    wait (hdr === 1'b1);
    reset_pulse("reset during a test header", 3, 1'b0);
    pulse(1'b1);
    wait (rsel[9] === 1'b1);
    #11;
    reset_pulse("reset during a test read", 0, 1'b0);

    // whole sequences after the last reset
    pulse(1'b0);
    wait_idle;
    pulse(1'b1);
    wait_idle;

    $display("resets = %0d", resets);
    $display("checked_clocks = %0d", checked_clocks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #100us;
    $fatal(1, "the reset test did not finish in 100 us");
  end

endmodule
