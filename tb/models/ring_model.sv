// Ring oscillator model with its band bank

`timescale 1ns/1fs

module ring_model (
  input  logic       run,
  input  logic [5:0] band,
  input  real        vring,
  input  real        t_in,
  output real        f_vco,
  output real        cycles,
  output real        t_cycles
);
  `include "model_params.svh"

  real f0, v0, vmin, vmax;
  real a1, a2, a3, exponent;
  real cu[6];
  real t_last, f_held;
  logic running;

  // Frequency at a band and control voltage; the cubic in ln f is extended by its end slope
  function automatic real frequency(input logic [5:0] code, input real v);
    real dv, bounded, slope, log_gain, load;
    if (v < vmin)
      bounded = vmin;
    else if (v > vmax)
      bounded = vmax;
    else
      bounded = v;
    dv = bounded - v0;
    log_gain = a1 * dv + a2 * dv * dv + a3 * dv * dv * dv;
    slope = a1 + 2.0 * a2 * dv + 3.0 * a3 * dv * dv;
    log_gain = log_gain + slope * (v - bounded);
    load = 1.0;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (code[bit_index])
        load = load + cu[bit_index];
    return f0 * $exp(log_gain) / $pow(load, exponent);
  endfunction

  // Count VCO cycles up to now at the frequency held since the last call
  task automatic advance();
    real h;
    h = ($realtime - t_last) * 1e-9;
    if (running && h > 0)
      cycles = cycles + f_held * h;
    t_last = $realtime;
    if (run !== 1'b1) begin
      running = 1'b0;
      cycles = 0.0;
      f_held = 0.0;
    end else begin
      if (!running)
        cycles = 0.0;
      running = 1'b1;
      f_held = frequency(band, vring);
    end
    f_vco = f_held;
    t_cycles = $realtime;
  endtask

  initial begin
    f0 = param("ring_f0");
    v0 = param("ring_v0");
    vmin = param("ring_vmin");
    vmax = param("ring_vmax");
    a1 = param("ring_a1");
    a2 = param("ring_a2");
    a3 = param("ring_a3");
    exponent = param("ring_p");
    cu[0] = param("ring_cu0");
    cu[1] = param("ring_cu1");
    cu[2] = param("ring_cu2");
    cu[3] = param("ring_cu3");
    cu[4] = param("ring_cu4");
    cu[5] = param("ring_cu5");
    running = 1'b0;
    cycles = 0.0;
    f_held = 0.0;
    t_last = 0;
  end

  // Step with the bias generator
  always @(t_in or run or band)
    advance();
endmodule
