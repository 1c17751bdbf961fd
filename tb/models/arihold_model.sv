// arihold loop model: PFD, pumps, filter, bias generator, ring and divider

`timescale 1ns/1fs

module arihold_model (
  input  logic       ref_clk,
  output logic       fb,
  output logic       wide,
  input  logic       wide_clr,
  input  logic [5:0] band,
  input  logic [2:0] divm,
  input  logic       pump_en,
  input  logic       hold,
  input  logic       preset,
  input  logic       pd,
  input  logic       start,
  input  logic       clk_en,
  output logic       clkout
);
  `include "model_params.svh"

  parameter real STEP = 1.0;

  // State read and set through hierarchical references
  real vctrl;
  real f_vco;
  real phase_error;
  real i_inject;

  real vctrl_next, vx, t_filter, t_bias_step, vring, cycles, t_cycles, i_int, i_prop;
  real f_ref, t_reset, wide_threshold, fb_delay;
  logic up, dn, run, bias_ready, marker;

  pump_model pump (.up(up), .dn(dn), .divm(divm), .i_int(i_int), .i_prop(i_prop));

  filter_model #(.STEP(STEP)) filter (
    .hold(hold), .preset(preset), .divm(divm), .i_int(i_int), .i_prop(i_prop),
    .i_inject(i_inject), .vctrl_set(vctrl), .vctrl(vctrl_next), .vx(vx), .t_out(t_filter));

  bias_model bias (.pd(pd), .vx(vx), .t_in(t_filter), .vring(vring), .ready(bias_ready), .t_out(t_bias_step));

  ring_model ring (
    .run(run), .band(band), .vring(vring), .t_in(t_bias_step), .f_vco(f_vco), .cycles(cycles), .t_cycles(t_cycles));

  initial begin
    f_ref = param("f_ref");
    t_reset = param("t_reset");
    wide_threshold = param("wide_threshold");
    fb_delay = param("fb_delay");
    i_inject = 0.0;
    vctrl = param("vpre");
    phase_error = 0.0;
    up = 1'b0;
    dn = 1'b0;
    wide = 1'b0;
    run = 1'b0;
    fb = 1'b0;
    marker = 1'b0;
  end

  // Copy the filter's state out, unless vctrl was written from outside since the last copy;
  // the filter then adopts the written value and the copies resume
  real copied = 0.0;

  always @(vctrl_next)
    if (vctrl == copied || vctrl == vctrl_next) begin
      vctrl = vctrl_next;
      copied = vctrl_next;
    end

  // Release the ring and dividers on a REF edge; START low or PD high stops them at once
  always @(posedge ref_clk)
    run <= (start === 1'b1 && pd === 1'b0);

  always @(negedge start or posedge pd)
    run <= 1'b0;

  // Divider: FB rises each N VCO cycles, placed between steps by the cycle rate. The start
  // delay is a shift of every threshold by fb_delay at the first frequency, so it may be negative.
  longint generation = 0;
  longint index = 1;
  longint rise_token, fall_token, marker_token;
  int ratio;
  real shift;
  logic shifted = 1'b0;

  always @(posedge run) begin
    generation = generation + 1;
    index = 1;
    shifted = 1'b0;
  end

  always @(negedge run) begin
    generation = generation + 1;
    fb = 1'b0;
    marker = 1'b0;
  end

  always @(t_cycles) begin
    real ahead;
    ratio = 2 * (divm + 4);
    if (run === 1'b1 && f_vco > 0) begin
      if (!shifted) begin
        shift = fb_delay * f_vco;
        if (shift < 1.0 - ratio)
          shift = 1.0 - ratio;
        shifted = 1'b1;
      end
      ahead = (index * ratio + shift - cycles) / f_vco * 1e9;
      if (ahead <= 1.5 * STEP) begin
        if (ahead < 0)
          ahead = 0;
        rise_token <= #(ahead) (generation << 32) | index;
        index = index + 1;
      end
    end
  end

  // FB is two VCO periods wide, and the CLKOUT marker is a square wave at the FB rate
  always @(rise_token)
    if ((rise_token >> 32) == generation && f_vco > 0) begin
      fb = 1'b1;
      marker = 1'b1;
      fall_token <= #(2e9 / f_vco) rise_token;
      marker_token <= #(0.5e9 * ratio / f_vco) rise_token;
    end

  always @(fall_token)
    if ((fall_token >> 32) == generation)
      fb = 1'b0;

  always @(marker_token)
    if ((marker_token >> 32) == generation)
      marker = 1'b0;

  assign clkout = marker & clk_en;

  // PFD: UP from REF, DN from FB, both cleared t_reset after they overlap; PUMP_EN low holds the clear
  longint reset_count = 0;
  longint reset_token;

  always @(posedge ref_clk)
    if (pump_en === 1'b1)
      up = 1'b1;

  always @(posedge fb)
    if (pump_en === 1'b1)
      dn = 1'b1;

  always @(posedge up or posedge dn)
    if (up && dn) begin
      reset_count = reset_count + 1;
      reset_token <= #(t_reset * 1e9) reset_count;
    end

  always @(reset_token) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(pump_en)
    if (pump_en !== 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
    end

  // WIDE: one output on alone for longer than the threshold; WIDE_CLR dominates
  longint up_count = 0, dn_count = 0;
  longint up_check, dn_check;

  always @(posedge up) begin
    up_count = up_count + 1;
    up_check <= #(wide_threshold * 1e9) up_count;
  end

  always @(posedge dn) begin
    dn_count = dn_count + 1;
    dn_check <= #(wide_threshold * 1e9) dn_count;
  end

  always @(up_check)
    if (up_check == up_count && up && !dn && wide_clr !== 1'b1)
      wide = 1'b1;

  always @(dn_check)
    if (dn_check == dn_count && dn && !up && wide_clr !== 1'b1)
      wide = 1'b1;

  always @(wide_clr)
    if (wide_clr === 1'b1)
      wide = 1'b0;

  // Phase error: each REF edge against the nearest FB edge
  real last_ref = -1e9, last_fb = -1e9;
  logic waiting = 1'b0;

  always @(posedge ref_clk) begin
    real half;
    half = 0.5e9 / f_ref;
    if (waiting)
      phase_error = (last_ref - last_fb) * 1e-9;
    last_ref = $realtime;
    if ($realtime - last_fb < half) begin
      phase_error = ($realtime - last_fb) * 1e-9;
      waiting = 1'b0;
    end else
      waiting = 1'b1;
  end

  always @(posedge fb) begin
    last_fb = $realtime;
    if (waiting && $realtime - last_ref < 0.5e9 / f_ref) begin
      phase_error = (last_ref - $realtime) * 1e-9;
      waiting = 1'b0;
    end
  end
endmodule
