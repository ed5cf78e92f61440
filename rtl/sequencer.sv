// Pointer and control sequencer of one weirpipe channel, on one 200 MHz clock.
// A capture writes cells 0 to 15 from vin in 25 ns slots and reads them back in
// address order in 100 ns cycles that trail the writes, with the header leaving on
// hdr during the first eight write slots. A test sequence selects vtest, writes every
// cell, holds for hold_count clocks, sends the header in eight read slots and then
// reads cells 0 to 15 under valid. Every output comes straight from a flop, so the
// one-hot pointers that drive the level shifters never glitch.
module sequencer #(
  parameter int HoldBits = 12
) (
  input  logic                clk,
  input  logic                reset_n,
  input  logic                capture,
  input  logic                test,
  input  logic                toggle,
  input  logic [HoldBits-1:0] hold_count,
  output logic [15:0]         wsel,
  output logic [15:0]         rsel,
  output logic                pre,
  output logic                rst,
  output logic                tsel,
  output logic                hdr,
  output logic                valid,
  output logic                busy
);

  // slot lengths in clocks
  localparam int WriteTicks = 5;
  localparam int WriteHigh = 4;
  localparam int ReadTicks = 20;
  localparam int PreTicks = 2;
  localparam int RstTicks = 3;
  localparam int SelectTick = 4;
  localparam int LeadTicks = 5;
  localparam int HeaderSlots = 8;

  typedef enum logic [2:0] {Idle, Lead, Write, Hold, Header, Read} phase_t;

  phase_t              phase;
  logic                test_mode;
  logic                reading;
  logic [3:0]          write_slot;
  logic [2:0]          write_tick;
  logic [3:0]          read_slot;
  logic [4:0]          read_tick;
  logic [2:0]          lead_tick;
  logic [HoldBits-1:0] hold_left;
  logic [3:0]          last_written;
  logic [7:0]          header;
  logic                refused;

  // reset: asserted at once, released on the clock
  logic [1:0] reset_sync;
  logic       reset_q_n;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) reset_sync <= 2'b00;
    else          reset_sync <= {reset_sync[0], 1'b1};

  assign reset_q_n = reset_sync[1];

  // request synchronisers and rising edges
  logic [2:0] capture_sync, test_sync;
  logic [1:0] toggle_sync;
  logic       capture_request, test_request, toggle_on;

  always_ff @(posedge clk or negedge reset_q_n)
    if (!reset_q_n) begin
      capture_sync <= '0;
      test_sync    <= '0;
      toggle_sync  <= '0;
    end else begin
      capture_sync <= {capture_sync[1:0], capture};
      test_sync    <= {test_sync[1:0], test};
      toggle_sync  <= {toggle_sync[0], toggle};
    end

  assign capture_request = capture_sync[1] & ~capture_sync[2];
  assign test_request    = test_sync[1] & ~test_sync[2];
  assign toggle_on       = toggle_sync[1];

  // slot counters
  logic write_slot_end, read_slot_end, free_run;

  assign write_slot_end = write_tick == 3'(WriteTicks - 1);
  assign read_slot_end  = read_tick == 5'(ReadTicks - 1);
  assign free_run       = phase == Hold && toggle_on;

  // sequence
  always_ff @(posedge clk or negedge reset_q_n)
    if (!reset_q_n) begin
      phase        <= Idle;
      test_mode    <= 1'b0;
      reading      <= 1'b0;
      write_slot   <= '0;
      write_tick   <= '0;
      read_slot    <= '0;
      read_tick    <= '0;
      lead_tick    <= '0;
      hold_left    <= '0;
      last_written <= '0;
      header       <= '0;
      refused      <= 1'b0;
    end else begin
      if (phase != Idle && (capture_request || test_request)) refused <= 1'b1;

      if (phase == Write || free_run) begin
        write_tick <= write_slot_end ? '0 : write_tick + 3'd1;
        if (write_slot_end) write_slot <= write_slot + 4'd1;
      end

      if (reading || phase == Header || free_run) begin
        read_tick <= read_slot_end ? '0 : read_tick + 5'd1;
        if (read_slot_end) read_slot <= read_slot + 4'd1;
      end

      case (phase)
        Idle: begin
          write_slot <= '0;
          write_tick <= '0;
          if (test_request) begin
            phase     <= Lead;
            test_mode <= 1'b1;
            lead_tick <= '0;
            if (capture_request) refused <= 1'b1;
          end else if (capture_request) begin
            phase     <= Write;
            test_mode <= 1'b0;
            header    <= {3'b111, 4'd15, refused};
            refused   <= 1'b0;
          end
        end

        Lead:
          if (lead_tick == 3'(LeadTicks - 1)) phase <= Write;
          else lead_tick <= lead_tick + 3'd1;

        Write: begin
          if (write_tick == 3'(WriteHigh - 1)) last_written <= write_slot;

          // in a capture the reads trail the writes by one slot
          if (!test_mode && write_slot == 4'd0 && write_slot_end) begin
            reading   <= 1'b1;
            read_slot <= '0;
            read_tick <= '0;
          end

          if (write_slot == 4'd15 && write_slot_end) begin
            if (!test_mode) phase <= Read;
            else if (hold_count == '0) begin
              phase     <= Header;
              read_slot <= '0;
              read_tick <= '0;
              header    <= {3'b111, last_written, refused | capture_request | test_request};
              refused   <= 1'b0;
            end else begin
              phase     <= Hold;
              hold_left <= hold_count - 1'b1;
            end
          end
        end

        Hold:
          if (hold_left == '0) begin
            phase     <= Header;
            read_slot <= '0;
            read_tick <= '0;
            header    <= {3'b111, last_written, refused | capture_request | test_request};
            refused   <= 1'b0;
          end else hold_left <= hold_left - 1'b1;

        Header:
          if (read_slot == 4'(HeaderSlots - 1) && read_slot_end) begin
            phase     <= Read;
            reading   <= 1'b1;
            read_slot <= '0;
          end

        Read:
          if (read_slot == 4'd15 && read_slot_end) begin
            phase     <= Idle;
            reading   <= 1'b0;
            test_mode <= 1'b0;
          end

        default: phase <= Idle;
      endcase
    end

  // decoded outputs, one clock behind the sequence
  logic [15:0] wsel_next, rsel_next;
  logic        hdr_next, capture_header_bit, test_header_bit;

  assign capture_header_bit = header[3'd7 - write_slot[2:0]];
  assign test_header_bit    = header[3'd7 - read_slot[2:0]];

  always_comb begin
    wsel_next = '0;
    rsel_next = '0;
    if (phase == Write && write_tick < 3'(WriteHigh)) wsel_next[write_slot] = 1'b1;
    if (reading && read_tick >= 5'(SelectTick)) rsel_next[read_slot] = 1'b1;

    // the header goes out with the first eight capture writes, or in eight read slots of a test
    hdr_next = 1'b0;
    if (phase == Write && !test_mode && write_slot < 4'(HeaderSlots))
      hdr_next = capture_header_bit;
    else if (phase == Header)
      hdr_next = test_header_bit;
  end

  always_ff @(posedge clk or negedge reset_q_n)
    if (!reset_q_n) begin
      wsel  <= '0;
      rsel  <= '0;
      pre   <= 1'b1;
      rst   <= 1'b1;
      tsel  <= 1'b0;
      hdr   <= 1'b0;
      valid <= 1'b0;
      busy  <= 1'b0;
    end else begin
      wsel  <= wsel_next;
      rsel  <= rsel_next;
      pre   <= !reading || read_tick < 5'(PreTicks);
      rst   <= !reading || read_tick < 5'(RstTicks);
      tsel  <= test_mode;
      hdr   <= hdr_next;
      valid <= reading;
      busy  <= phase != Idle;
    end

endmodule
