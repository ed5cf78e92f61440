// weirpipe channel, real-number model
//
// A write copies the selected input, through the write driver's offset and its residue at the
// end of the window, onto the cell, and the switch's pedestal is added as the switch opens. A
// held cell droops by its own leakage over its own capacitance. A read moves the charge between
// the held level and the virtual ground onto Cf, the amplifier settles exponentially, and the
// follower's fitted transfer drives out. Every parameter comes from the include below, which the
// model bench writes from block simulations at one corner.
`timescale 1ns / 1ps

`ifndef WEIRPIPE_PARAMS
`define WEIRPIPE_PARAMS "weirpipe_params.svh"
`endif

module weirpipe_model (
  input  real         vin,
  input  real         vtest,
  input  real         vref,
  input  logic [15:0] wsel,
  input  logic [15:0] rsel,
  input  logic        pre,
  input  logic        rst,
  input  logic        tsel,
  output real         out);

`include `WEIRPIPE_PARAMS

  localparam real SECONDS_PER_NS = 1.0e-9;
  localparam real INTEGRATION_STEP_V = 1.0e-3;
  localparam real OUTPUT_STEP_NS = 0.1;

  // state
  real cell_held_v [0:15];
  real cell_since_ns [0:15];
  real wbus_start_v, wbus_change_ns;
  real aout_start_v, aout_target_v, aout_change_ns;
  real read_charge_c;
  logic [15:0] wsel_last, rsel_last;

  // storage
  function automatic real cell_cap_f(input integer cell_index, input real level_v);
    real position;
    integer point;
    position = (level_v - CV_FIRST_V) / CV_STEP_V;
    if (position <= 0.0) return cell_cap_table_f(cell_index, 0);
    if (position >= CV_POINTS - 1) return cell_cap_table_f(cell_index, CV_POINTS - 1);
    point = $rtoi(position);
    return cell_cap_table_f(cell_index, point)
           + (position - point) * (cell_cap_table_f(cell_index, point + 1) - cell_cap_table_f(cell_index, point));
  endfunction

  function automatic real cell_charge_c(input integer cell_index, input real from_v, input real to_v);
    real charge, level, step;
    integer count, index;
    count = $rtoi(((to_v > from_v) ? to_v - from_v : from_v - to_v) / INTEGRATION_STEP_V) + 1;
    step = (to_v - from_v) / count;
    charge = 0.0;
    for (index = 0; index < count; index++) begin
      level = from_v + (index + 0.5) * step;
      charge += cell_cap_f(cell_index, level) * step;
    end
    return charge;
  endfunction

  function automatic real between(input real low_value, input real high_value, input real level_v);
    return low_value + (high_value - low_value) * (level_v - TABLE_LOW_V) / (TABLE_HIGH_V - TABLE_LOW_V);
  endfunction

  function automatic real cell_level_v(input integer cell_index, input real now_ns);
    real leakage_a;
    leakage_a = between(cell_leakage_table_a(cell_index, 0), cell_leakage_table_a(cell_index, 1), cell_held_v[cell_index]);
    return cell_held_v[cell_index] - leakage_a / cell_cap_f(cell_index, cell_held_v[cell_index]) * (now_ns - cell_since_ns[cell_index]) * SECONDS_PER_NS;
  endfunction

  // write driver
  function automatic real driver_target_v();
    real input_v, offset_v;
    input_v = tsel ? vtest : vin;
    if (input_v < DRIVER_MID_V)
      offset_v = DRIVER_OFFSET_LOW_V + (DRIVER_OFFSET_MID_V - DRIVER_OFFSET_LOW_V) * (input_v - DRIVER_LOW_V) / (DRIVER_MID_V - DRIVER_LOW_V);
    else
      offset_v = DRIVER_OFFSET_MID_V + (DRIVER_OFFSET_HIGH_V - DRIVER_OFFSET_MID_V) * (input_v - DRIVER_MID_V) / (DRIVER_HIGH_V - DRIVER_MID_V);
    return input_v + offset_v;
  endfunction

  // The driver overshoots a little at some corners, so its residue at the end of the window is
  // signed, and the exponential only sets how that residue scales with the time since the step.
  function automatic real wbus_v(input real now_ns);
    real target_v, residue, tau_ns;
    target_v = driver_target_v();
    residue = (wbus_start_v > target_v) ? DRIVER_RESIDUE_FALL : DRIVER_RESIDUE_RISE;
    if (residue == 0.0) return target_v;
    tau_ns = WRITE_WINDOW_NS / $ln(1.0 / ((residue > 0.0) ? residue : -residue));
    return target_v + (wbus_start_v - target_v) * residue * $exp((WRITE_WINDOW_NS - (now_ns - wbus_change_ns)) / tau_ns);
  endfunction

  // read path
  function automatic real virtual_ground_v();
    return vref + AMP_INPUT_OFFSET_V;
  endfunction

  function automatic real aout_v(input real now_ns);
    return aout_target_v + (aout_start_v - aout_target_v) * $exp(-(now_ns - aout_change_ns) / READ_TAU_NS);
  endfunction

  function automatic real follower_v(input real aout);
    real swing;
    swing = aout - FOLLOWER_REFERENCE_V;
    return FOLLOWER_OUT_V + FOLLOWER_GAIN * swing + FOLLOWER_CURVATURE_PER_V * swing * swing;
  endfunction

  task automatic move_aout(input real target_v);
    aout_start_v = aout_v($realtime);
    aout_target_v = target_v;
    aout_change_ns = $realtime;
  endtask

  // start: every cell at vref, the amplifier in reset
  initial begin
    for (int cell_index = 0; cell_index < 16; cell_index++) begin
      cell_held_v[cell_index] = 1.6;
      cell_since_ns[cell_index] = 0.0;
    end
    wbus_start_v = 2.1;
    wbus_change_ns = -1.0e6;
    aout_start_v = 1.6 + AOUT_RESET_OFFSET_V;
    aout_target_v = aout_start_v;
    aout_change_ns = 0.0;
    read_charge_c = 0.0;
    wsel_last = '0;
    rsel_last = '0;
  end

  // input changes restart the driver's settling
  always @(vin or vtest or tsel) begin
    wbus_start_v = wbus_v($realtime);
    wbus_change_ns = $realtime;
  end

  always @(wsel or rsel) begin
    if ((wsel & rsel) != '0)
      $error("weirpipe_model: cell %0d written and read at once (wsel %h, rsel %h)", $clog2(wsel & rsel), wsel, rsel);

    // write switches opening: the cell keeps wbus plus its pedestal
    for (int cell_index = 0; cell_index < 16; cell_index++)
      if (wsel_last[cell_index] && !wsel[cell_index]) begin
        cell_held_v[cell_index] = wbus_v($realtime);
        cell_held_v[cell_index] += between(cell_pedestal_table_v(cell_index, 0), cell_pedestal_table_v(cell_index, 1), cell_held_v[cell_index]);
        cell_since_ns[cell_index] = $realtime;
      end

    // read switches closing: the cell empties to the virtual ground
    for (int cell_index = 0; cell_index < 16; cell_index++)
      if (!rsel_last[cell_index] && rsel[cell_index]) begin
        if (!pre && !rst) begin
          read_charge_c += cell_read_injection_c(cell_index)
                           + cell_charge_c(cell_index, virtual_ground_v(), cell_level_v(cell_index, $realtime));
          move_aout(vref + AOUT_RESET_OFFSET_V - read_charge_c
                    / (FEEDBACK_CAP_F * (1.0 + 1.0 / AMP_GAIN) + cell_cap_f(cell_index, virtual_ground_v()) / AMP_GAIN));
        end
        cell_held_v[cell_index] = virtual_ground_v();
        cell_since_ns[cell_index] = $realtime;
      end

    wsel_last = wsel;
    rsel_last = rsel;
  end

  // reset clears Cf, and the reset switch leaves its charge on Cf as it opens
  always @(posedge rst) begin
    read_charge_c = 0.0;
    move_aout(virtual_ground_v());
  end

  always @(negedge rst)
    move_aout(vref + AOUT_RESET_OFFSET_V);

  // A cell read while the bus is held goes to vref and leaves Cf alone.
  always @(posedge pre or posedge rst)
    for (int cell_index = 0; cell_index < 16; cell_index++)
      if (rsel[cell_index]) begin
        cell_held_v[cell_index] = vref;
        cell_since_ns[cell_index] = $realtime;
      end

  // output
  always #(OUTPUT_STEP_NS) out = follower_v(aout_v($realtime));

endmodule
