// Self-checking testbench of the sequencer driving the channel model
`timescale 1ns / 1ps

module logic_tb;

`include "channel_harness.svh"

  localparam int HoldMax = (1 << HoldBits) - 1;
  localparam int HistoryDepth = 8192;
  localparam int ReportLimit = 40;

  // the tester samples out at 99 ns of a read cycle, 79 ns after rsel rises
  localparam real SampleDelay = 79.0;

  // reads against the written levels, referred to the written level
  localparam real LevelTolerance = 5e-3;
  localparam real GainLow = 0.6;
  localparam real GainHigh = 1.0;

  typedef enum {Capture, Test} mode_t;

  // failure log
  int failures = 0;
  int checks = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= ReportLimit) $display("fail at %0.1f ns: %s", $realtime, text);
  endtask

  task automatic expect_true(input logic condition, input string text);
    checks++;
    if (condition !== 1'b1) fail(text);
  endtask

  function automatic int cell_of(input logic [15:0] pointer);
    for (int k = 0; k < 16; k++)
      if (pointer[k] === 1'b1) return k;
    return -1;
  endfunction

  // scenario state, set by the stimulus
  mode_t mode = Capture;
  logic  expect_error = 1'b0;
  int    expect_hold = 0;
  real   vin_levels [16];
  real   vtest_levels [16];

  // clock count and history of hdr
  longint clock_count = 0;
  logic   hdr_history [HistoryDepth];

  always @(posedge clk) clock_count++;

  // sequence bookkeeping
  int    sequences = 0;
  int    reads = 0;
  int    headers = 0;
  logic  in_sequence = 1'b0;
  mode_t sequence_mode;
  int    sequence_id = 0;
  int    last_write = -1;
  int    last_read = -1;
  int    read_count = 0;
  real   expected [16];
  real   samples [16];
  real   read_gain = 0.0;
  logic  header_seen = 1'b0;

  task automatic decode_header(input longint first, input int slot_clocks, input int sample_clock);
    logic [7:0] bits;
    for (int slot = 0; slot < 8; slot++) begin
      logic level;
      level = hdr_history[(first + slot * slot_clocks + sample_clock) % HistoryDepth];
      for (int tick = 0; tick < slot_clocks; tick++)
        expect_true(hdr_history[(first + slot * slot_clocks + tick) % HistoryDepth] === level,
                    $sformatf("hdr changes inside header slot %0d", slot));
      bits[7 - slot] = level;
    end
    expect_true(hdr_history[(first - 1) % HistoryDepth] === 1'b0, "hdr high before the header");
    expect_true(bits[7:5] === 3'b111, $sformatf("header starts %b, not 111", bits[7:5]));
    expect_true(bits[4:1] === 4'd15, $sformatf("header pointer is %0d, not 15", bits[4:1]));
    expect_true(bits[0] === expect_error, $sformatf("header error bit is %b, not %b", bits[0], expect_error));
    header_seen = 1'b1;
    headers++;
  endtask

  // reads against a best-fit line through the written levels
  task automatic check_reads;
    real mean_level, mean_sample, spread, covariance, offset, worst;
    if (read_count != 16) begin
      fail($sformatf("%0d reads in the sequence, not 16", read_count));
      return;
    end
    mean_level = 0;
    mean_sample = 0;
    for (int k = 0; k < 16; k++) begin
      mean_level += expected[k] / 16;
      mean_sample += samples[k] / 16;
    end
    spread = 0;
    covariance = 0;
    for (int k = 0; k < 16; k++) begin
      spread += (expected[k] - mean_level) ** 2;
      covariance += (expected[k] - mean_level) * (samples[k] - mean_sample);
    end
    read_gain = covariance / spread;
    offset = mean_sample - read_gain * mean_level;
    expect_true(-read_gain >= GainLow && -read_gain <= GainHigh,
                $sformatf("read gain %0.4f lies outside -%0.2f to -%0.2f", read_gain, GainHigh, GainLow));
    if (read_gain == 0) return;
    worst = 0;
    for (int k = 0; k < 16; k++) begin
      real error;
      error = (samples[k] - offset) / read_gain - expected[k];
      if (error < 0) error = -error;
      if (error > worst) worst = error;
      expect_true(error <= LevelTolerance,
                  $sformatf("cell %0d reads %0.4f V, %0.2f mV from its written level %0.4f V",
                            k, samples[k], 1e3 * error, expected[k]));
    end
  endtask

  // monitor state, cleared by reset
  logic [15:0] wsel_last, rsel_last;
  logic        pre_last, rst_last, valid_last;
  int          wsel_high, rsel_high, pre_run, rst_run, valid_high;
  int          pre_run_before, rst_run_before;
  logic        pre_rose_at_read_end, rst_rose_at_read_end;
  longint      write_rise, writes_done, capture_start, first_write, valid_rise;
  int          tsel_high;
  int          write_cell, read_cell;

  task automatic clear_monitor;
    wsel_last = '0;
    rsel_last = '0;
    pre_last = 1'b1;
    rst_last = 1'b1;
    valid_last = 1'b0;
    wsel_high = 0;
    rsel_high = 0;
    pre_run = 0;
    rst_run = 0;
    valid_high = 0;
    pre_run_before = 0;
    rst_run_before = 0;
    pre_rose_at_read_end = 1'b0;
    rst_rose_at_read_end = 1'b0;
    write_rise = -100;
    writes_done = -1;
    capture_start = -1;
    first_write = -1;
    valid_rise = -1;
    tsel_high = 0;
    write_cell = -1;
    read_cell = -1;
    in_sequence = 1'b0;
    last_write = -1;
    last_read = -1;
    read_count = 0;
    sequence_id++;
  endtask

  initial clear_monitor;

  always @(negedge reset_n) clear_monitor;

  // levels for the next write, changed while every write switch is open
  task automatic drive_levels(input int target);
    if (target < 16) begin
      vin = vin_levels[target];
      vtest = vtest_levels[target];
    end
  endtask

  // checks on every clock, half a period after the outputs move
  always @(negedge clk) if (reset_n === 1'b1) begin
    longint now;
    now = clock_count;
    hdr_history[now % HistoryDepth] = hdr;

    // pointers and outputs
    expect_true((^{wsel, rsel, pre, rst, tsel, hdr, valid, busy}) !== 1'bx, "an output is x or z");
    expect_true($countones(wsel) <= 1, $sformatf("wsel %b is not one-hot", wsel));
    expect_true($countones(rsel) <= 1, $sformatf("rsel %b is not one-hot", rsel));
    expect_true((wsel & rsel) == 0, $sformatf("cell %0d is written and read at once", cell_of(wsel & rsel)));

    if (tsel) tsel_high++;
    else tsel_high = 0;

    // write slots
    if (wsel != 0 && wsel == wsel_last) wsel_high++;
    else if (wsel != 0) begin
      write_cell = cell_of(wsel);
      expect_true(wsel_last == 0, "wsel moves to another cell with no gap");
      if (write_cell == 0 && !in_sequence) begin
        in_sequence = 1'b1;
        sequence_mode = mode;
        last_write = -1;
        last_read = -1;
        read_count = 0;
        header_seen = 1'b0;
        writes_done = -1;
        valid_rise = -1;
        if (!tsel) capture_start = now;
        first_write = now;

        // the input mux and the driver get one write slot to settle on vtest
        if (mode == Test)
          expect_true(tsel_high >= 5, $sformatf("tsel rises %0d ns before the first write, not 25 or more",
                                                5 * tsel_high));
        for (int k = 0; k < 16; k++)
          expected[k] = mode == Test ? vtest_levels[k] : vin_levels[k];
      end
      expect_true(in_sequence, $sformatf("cell %0d written outside a sequence", write_cell));
      expect_true(write_cell == last_write + 1,
                  $sformatf("cell %0d written after cell %0d", write_cell, last_write));
      if (write_cell > 0)
        expect_true(now - write_rise == 5, $sformatf("write slot of cell %0d starts %0d ns after the last",
                                                     write_cell, 5 * (now - write_rise)));
      expect_true(tsel === (mode == Test), $sformatf("tsel is %b during a write", tsel));
      write_rise = now;
      wsel_high = 1;
      last_write = write_cell;
    end else if (wsel_last != 0) begin
      expect_true(wsel_high == 4, $sformatf("wsel[%0d] high for %0d ns, not 20", write_cell, 5 * wsel_high));
      drive_levels(write_cell + 1);
      if (write_cell == 15) writes_done = now;
    end

    // capture header, one bit in each of the first eight write slots
    if (capture_start >= 0 && now == capture_start + 40) begin
      decode_header(capture_start, 5, 4);
      capture_start = -1;
    end

    // read cycles
    if (pre == pre_last) pre_run++;
    else begin
      pre_run_before = pre_run;
      pre_run = 1;
      if (pre) begin
        expect_true(pre_run_before == 18, $sformatf("pre low for %0d ns, not 10 to 100", 5 * pre_run_before));
        pre_rose_at_read_end = rsel == 0 && rsel_last != 0 && valid;
      end else if (pre_rose_at_read_end)
        expect_true(pre_run_before == 2, $sformatf("pre high for %0d ns between reads, not 10", 5 * pre_run_before));
      else
        expect_true(pre_run_before >= 2, $sformatf("pre high for %0d ns before a read", 5 * pre_run_before));
    end

    if (rst == rst_last) rst_run++;
    else begin
      rst_run_before = rst_run;
      rst_run = 1;
      if (rst) begin
        expect_true(rst_run_before == 17, $sformatf("rst low for %0d ns, not 15 to 100", 5 * rst_run_before));
        rst_rose_at_read_end = rsel == 0 && rsel_last != 0 && valid;
      end else if (rst_rose_at_read_end)
        expect_true(rst_run_before == 3, $sformatf("rst high for %0d ns between reads, not 15", 5 * rst_run_before));
      else
        expect_true(rst_run_before >= 3, $sformatf("rst high for %0d ns before a read", 5 * rst_run_before));
    end

    if (!rst && rst_run >= 2)
      expect_true(rsel != 0, "rst is low with no read switch closed");

    if (rsel != 0) begin
      expect_true(!pre && !rst, "a read switch is closed during precharge or reset");
      expect_true(valid, "a read switch is closed while valid is low");
    end

    if (rsel != 0 && rsel == rsel_last) rsel_high++;
    else if (rsel != 0) begin
      read_cell = cell_of(rsel);
      expect_true(rsel_last == 0, "rsel moves to another cell with no reset");
      expect_true(rst_run == 2 && !rst, $sformatf("rsel rises %0d ns after rst falls, not 5", 5 * (rst_run - 1)));
      expect_true(pre_run == 3 && !pre, $sformatf("rsel rises %0d ns after pre falls, not 10", 5 * (pre_run - 1)));
      expect_true(in_sequence, $sformatf("cell %0d read outside a sequence", read_cell));
      expect_true(read_cell == last_read + 1, $sformatf("cell %0d read after cell %0d", read_cell, last_read));
      expect_true(read_cell <= last_write || last_write == 15,
                  $sformatf("cell %0d read before it is written", read_cell));
      if (read_cell == 0)
        expect_true(valid_high == 4, $sformatf("the first read switch closes %0d ns into valid, not 20",
                                               5 * valid_high));
      last_read = read_cell;
      rsel_high = 1;
    end else if (rsel_last != 0) begin
      expect_true(rsel_high == 16, $sformatf("rsel[%0d] high for %0d ns, not 80", read_cell, 5 * rsel_high));
      expect_true(pre && rst, "precharge and reset do not start as the read switch opens");
    end

    // test mode: nothing moves between the last write and the header
    if (in_sequence && sequence_mode == Test && writes_done >= 0 && valid_rise < 0)
      expect_true(wsel == 0 && rsel == 0, "a switch closes during hold or header");

    // hdr stays low outside the headers
    if (!busy || (valid && tsel) || (in_sequence && sequence_mode == Capture && last_write >= 8))
      expect_true(!hdr, "hdr high outside a header");

    // valid and the test header before it
    if (valid && !valid_last) begin
      valid_rise = now;
      valid_high = 1;
      if (in_sequence && sequence_mode == Capture)
        expect_true(now - first_write == 5, $sformatf("capture reads start %0d ns after the first write, not 25",
                                                              5 * (now - first_write)));
      if (in_sequence && sequence_mode == Test) begin
        expect_true(writes_done >= 0, "valid rises before the last write");
        expect_true(now - 160 - writes_done == expect_hold + 1,
                    $sformatf("hold of %0d clocks, not %0d", now - 160 - writes_done - 1, expect_hold));
        for (longint clock = writes_done; clock < now - 160; clock++)
          expect_true(hdr_history[clock % HistoryDepth] === 1'b0, "hdr high during hold");
        decode_header(now - 160, 20, 19);
      end
    end else if (valid) valid_high++;
    else if (valid_last) begin
      expect_true(valid_high == 320, $sformatf("valid high for %0d ns, not 1600", 5 * valid_high));
      expect_true(in_sequence, "valid outside a sequence");
      if (in_sequence) begin
        expect_true(header_seen, "a sequence with no header");
        check_reads;
        sequences++;
        in_sequence = 1'b0;
      end
    end

    if (!busy) expect_true(!valid && wsel == 0 && rsel == 0 && pre && rst, "outputs move while idle");

    wsel_last = wsel;
    rsel_last = rsel;
    pre_last = pre;
    rst_last = rst;
    valid_last = valid;
  end

  // read samples, dropped when a reset cuts the read short
  always @(rsel) if (reset_n === 1'b1 && $countones(rsel) == 1) begin
    int target, id;
    target = cell_of(rsel);
    id = sequence_id;
    #(SampleDelay);
    if (rsel === 16'b1 << target && id == sequence_id && in_sequence) begin
      samples[target] = out;
      read_count++;
      reads++;
    end
  end

  // stimulus
  // scrambled levels over 1.6 to 2.6 V, so a wrong address shows
  task automatic set_levels(input int stride, input int start);
    for (int k = 0; k < 16; k++) begin
      vin_levels[k] = 1.6 + ((start + stride * k) % 16) / 15.0;
      vtest_levels[k] = 2.6 - ((start + 5 * stride * k + 3) % 16) / 15.0;
    end
    drive_levels(0);
  endtask

  task automatic wait_idle(input int limit, input string what);
    int clocks;
    clocks = 0;
    while (busy !== 1'b0 && clocks < limit) begin
      @(posedge clk);
      clocks++;
    end
    if (busy !== 1'b0) fail($sformatf("%s still busy after %0d clocks", what, limit));
    wait_clocks(4);
  endtask

  task automatic expect_sequence_done(input int sequences_before, input string what);
    expect_true(sequences == sequences_before + 1, $sformatf("%s did not complete one sequence", what));
  endtask

  task automatic run_capture(input logic error_bit, input string what);
    int sequences_before;
    sequences_before = sequences;
    mode = Capture;
    expect_error = error_bit;
    set_levels(7, sequences);
    pulse_capture;
    wait_idle(2000, what);
    expect_sequence_done(sequences_before, what);
  endtask

  task automatic run_test(input int hold, input logic error_bit, input string what);
    int sequences_before;
    sequences_before = sequences;
    mode = Test;
    expect_error = error_bit;
    expect_hold = hold;
    hold_count = hold;
    set_levels(5, sequences + 2);
    pulse_test;
    wait_idle(2000 + hold, what);
    expect_sequence_done(sequences_before, what);
  endtask

  task automatic check_reset_values(input string what);
    #0.1;
    expect_true(wsel === '0 && rsel === '0 && pre === 1'b1 && rst === 1'b1 && tsel === 1'b0 &&
                hdr === 1'b0 && valid === 1'b0 && busy === 1'b0,
                $sformatf("outputs not at their reset values at once after %s", what));
  endtask

  task automatic reset_pulse(input string what);
    #1.7 reset_n = 1'b0;
    check_reset_values(what);
    wait_clocks(6);
    #1.1 reset_n = 1'b1;
    wait_clocks(6);
  endtask

  // reset needs an edge to act, so it starts unknown
  initial begin
    set_levels(7, 0);
    #1 reset_n = 1'b0;
    wait_clocks(4);
    #1.1 reset_n = 1'b1;
    wait_clocks(8);

    // normal operation
    run_capture(1'b0, "capture");
    run_test(0, 1'b0, "test with a hold of 0");
    run_test(1, 1'b0, "test with a hold of 1");
    run_test(HoldMax, 1'b0, "test with the longest hold");
    run_capture(1'b0, "capture after a test");

    // kickback mode: counters run during hold, switches stay open
    toggle = 1'b1;
    run_test(200, 1'b0, "test with toggle");
    toggle = 1'b0;

    // a test request in the middle of a test write is refused and flagged in its header
    begin
      int sequences_before;
      sequences_before = sequences;
      mode = Test;
      expect_error = 1'b1;
      expect_hold = 3;
      hold_count = 3;
      set_levels(3, 1);
      pulse_test;
      wait (wsel[6] === 1'b1);
      pulse_test;
      wait_idle(3000, "test with a second test request");
      expect_sequence_done(sequences_before, "test with a second test request");
    end
    run_test(2, 1'b0, "test after a refused request");

    // the same during a capture write: the capture runs on and the next header is flagged
    begin
      int sequences_before;
      sequences_before = sequences;
      mode = Capture;
      expect_error = 1'b0;
      set_levels(11, 4);
      pulse_capture;
      wait (wsel[9] === 1'b1);
      pulse_test;
      wait_idle(2000, "capture with a test request");
      expect_sequence_done(sequences_before, "capture with a test request");
      wait_clocks(20);
      expect_true(busy === 1'b0 && tsel === 1'b0, "a refused test request started a sequence");
    end
    run_test(1, 1'b1, "test after a refused request in a capture");
    run_capture(1'b0, "capture after the flagged test");

    // reset in the middle of a capture read, then of a test read
    mode = Capture;
    set_levels(7, 2);
    pulse_capture;
    wait (rsel[5] === 1'b1);
    #30;
    reset_pulse("reset during a capture read");
    expect_true(busy === 1'b0 && rsel === '0 && wsel === '0, "the capture resumes after reset");
    run_capture(1'b0, "capture after reset");

    mode = Test;
    hold_count = 1;
    set_levels(5, 6);
    pulse_test;
    wait (rsel[11] === 1'b1);
    #52;
    reset_pulse("reset during a test read");
    run_test(0, 1'b0, "test after reset");

    $display("sequences = %0d", sequences);
    $display("headers = %0d", headers);
    $display("reads = %0d", reads);
    $display("checks = %0d", checks);
    $display("read_gain = %0.4f", read_gain);
    $display("failures = %0d", failures);
    $finish;
  end

  // a bench that cannot finish has not run
  initial begin
    #200us;
    $fatal(1, "the bench did not finish in 200 us");
  end

endmodule
