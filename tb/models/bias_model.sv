// Bias generator model: the pole from VX to the ring, and its settling after power-down

`timescale 1ns/1fs

module bias_model (
  input  logic pd,
  input  real  vx,
  input  real  t_in,
  output real  vring,
  output logic ready,
  output real  t_out
);
  `include "model_params.svh"

  real tau, t_bias, wake_error;
  real vr, held_vx, t_last, t_wake;

  // Advance the pole to now with VX held since the last call
  task automatic advance();
    real h, age, offset;
    h = ($realtime - t_last) * 1e-9;
    if (h > 0)
      vr = held_vx + (vr - held_vx) * $exp(-h / tau);
    t_last = $realtime;
    held_vx = vx;

    // the ring runs off its settled frequency until t_bias after PD falls
    age = ($realtime - t_wake) * 1e-9;
    offset = 0.0;
    if (pd !== 1'b0)
      ready = 1'b0;
    else if (age < t_bias) begin
      ready = 1'b0;
      offset = wake_error * (1.0 - age / t_bias) * (1.0 - age / t_bias);
    end else
      ready = 1'b1;
    vring = vr + offset;
    t_out = $realtime;
  endtask

  initial begin
    tau = param("t_bias_pole");
    t_bias = param("t_bias");
    wake_error = param("bias_wake_error");
    vr = vx;
    held_vx = vx;
    t_last = 0;
    t_wake = -1e9;
    ready = 1'b0;
  end

  // Step with the filter
  always @(t_in)
    advance();

  always @(negedge pd) begin
    t_wake = $realtime;
    advance();
  end

  always @(posedge pd)
    advance();
endmodule
