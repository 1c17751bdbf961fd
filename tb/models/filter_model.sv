// Loop filter model: C1 with the hold and preset switches, VX with its resistor and C2

`timescale 1ns/1fs

module filter_model (
  input  logic       hold,
  input  logic       preset,
  input  logic [2:0] divm,
  input  real        i_int,
  input  real        i_prop,
  input  real        i_inject,
  input  real        vctrl_set,
  output real        vctrl,
  output real        vx,
  output real        t_out
);
  `include "model_params.svh"

  parameter real STEP = 1.0;

  real c1, c2_fixed, c2_unit, r_unit, r_preset, vpre, leak_hold, leak_run, hold_step;
  real v1, vp, t_last;
  real held_int, held_prop, held_inject;
  logic held_hold, held_preset;
  int segments;

  // Advance C1 and VX to now with the inputs held since the last call
  task automatic advance();
    real h, i1, r, c2, v_start, v_inf, target;
    h = ($realtime - t_last) * 1e-9;
    if (h > 0) begin
      i1 = held_inject + (held_hold ? leak_hold : leak_run + held_int);
      v_start = v1;
      if (held_preset) begin
        v_inf = vpre + i1 * r_preset;
        v1 = v_inf + (v1 - v_inf) * $exp(-h / (r_preset * c1));
      end else
        v1 = v1 + i1 * h / c1;
      r = r_unit / segments;
      c2 = c2_fixed + c2_unit * segments;
      target = 0.5 * (v_start + v1) + held_prop * r;
      vp = target + (vp - target) * $exp(-h / (r * c2));
    end
    t_last = $realtime;
  endtask

  task automatic publish();
    vctrl = v1;
    vx = vp;
    t_out = $realtime;
  endtask

  task automatic latch();
    held_int = i_int;
    held_prop = i_prop;
    held_inject = i_inject;
    held_preset = preset;
    // an unknown DIVM keeps the last segment count, so no NaN enters the state
    if (!$isunknown(divm))
      segments = divm + 4;
    // the hold switch leaves its step on C1 as it opens
    if (hold === 1'b1 && held_hold !== 1'b1)
      v1 = v1 + hold_step;
    held_hold = hold;
  endtask

  initial begin
    c1 = param("c1");
    c2_fixed = param("c2_fixed");
    c2_unit = param("c2_unit");
    r_unit = param("r_unit");
    r_preset = param("r_preset");
    vpre = param("vpre");
    leak_hold = param("leak_hold");
    leak_run = param("leak_run");
    hold_step = param("hold_step");
    v1 = vpre;
    vp = vpre;
    segments = 4;
    t_last = 0;
    held_hold = 1'b0;
    latch();
    publish();
  end

  always #(STEP) begin
    advance();
    publish();
  end

  // Adopt a value written into vctrl from outside
  always @(vctrl_set)
    if (vctrl_set != v1) begin
      advance();
      v1 = vctrl_set;
      publish();
    end

  always @(hold or preset or divm or i_int or i_prop or i_inject) begin
    advance();
    latch();
    publish();
  end
endmodule
