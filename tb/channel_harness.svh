// sequencer driving the channel model, and the requests a bench makes of it
  localparam int HoldBits = 12;
  localparam real Period = 5.0;

  logic                clk = 1'b0;
  logic                reset_n;
  logic                capture = 1'b0;
  logic                test = 1'b0;
  logic                toggle = 1'b0;
  logic [HoldBits-1:0] hold_count = '0;
  logic [15:0]         wsel, rsel;
  logic                pre, rst, tsel, hdr, valid, busy;
  real                 vin = 1.6, vtest = 1.6, vref = 1.6, out;

  sequencer #(.HoldBits(HoldBits)) dut (.*);

  weirpipe_model channel (
    .vin(vin), .vtest(vtest), .vref(vref), .wsel(wsel), .rsel(rsel),
    .pre(pre), .rst(rst), .tsel(tsel), .out(out));

  always #(Period / 2) clk = ~clk;

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  // requests are asynchronous to clk, so they land off the grid
  task automatic pulse_capture;
    #1.3 capture = 1'b1;
    wait_clocks(4);
    #0.7 capture = 1'b0;
  endtask

  task automatic pulse_test;
    #2.1 test = 1'b1;
    wait_clocks(4);
    #0.4 test = 1'b0;
  endtask
