// Relock after a wake, pll_ctrl on the loop model

`timescale 1ns/1fs

module wake_bench;
  logic clk_ref = 1'b0;
  logic standby_req = 1'b0;
  wire  model_ref = clk_ref;

  `include "pll_ctrl_loop.svh"
  `include "pll_ctrl_apb.svh"

  real period;
  int n_div, standby_us;

  initial begin
    period = 1e9 / model.param("f_ref");
    #5;
    forever begin
      clk_ref = 1'b1;
      #(0.5 * period) clk_ref = 1'b0;
      #(0.5 * period);
    end
  end

  // Write one register, stopping on pslverr
  task automatic write_register(input logic [5:0] address, input logic [15:0] data);
    logic error;
    apb_write(address, data, error);
    if (error)
      $fatal(1, "wake_bench: write of %0d to 0x%02h refused", data, address);
  endtask

  // Program the registers from the parameter set
  task automatic program_registers();
    string names[4];
    real pedestal;
    write_register(R_C1, $rtoi(model.param("c1") / 1e-13 + 0.5));
    write_register(R_GAIN, $rtoi(model.param("ripple_gain") + 0.5));
    // PEDESTAL holds the size of the step, whichever way the switch kicks
    pedestal = model.param("pedestal");
    write_register(R_PEDESTAL, $rtoi((pedestal < 0.0 ? -pedestal : pedestal) / 1e-6 + 0.5));
    write_register(R_BIAS_WAIT, $rtoi(model.param("t_bias") * model.param("f_ref") + 0.999) + 1);
    names = '{"0", "1", "2", "3"};
    for (int i = 0; i < 4; i++) begin
      write_register(R_KR_R0 + 2 * i, $rtoi(model.param({"kr_r", names[i]}) * 4096.0 + 0.5));
      write_register(R_KR_0 + 2 * i, $rtoi(model.param({"kr_", names[i]}) * 1024.0 + 0.5));
    end
  endtask

  // Wait for lock, up to a number of reference cycles
  task automatic wait_lock(input int cycles, output real at);
    at = -1.0;
    for (int i = 0; i < cycles && at < 0; i++) begin
      @(posedge clk_ref);
      if (lock)
        at = $realtime;
    end
  endtask

  // Largest phase error over the cycles after lock rises
  real worst_phase = 0.0;
  logic watching = 1'b0;

  always @(posedge clk_ref)
    if (watching) begin
      #(0.75 * period);
      if (model.phase_error > worst_phase)
        worst_phase = model.phase_error;
      if (-model.phase_error > worst_phase)
        worst_phase = -model.phase_error;
    end

  initial begin
    real locked_at, wake_at, relocked_at;
    if (!$value$plusargs("n=%d", n_div) || !$value$plusargs("standby_us=%d", standby_us))
      $fatal(1, "wake_bench: needs +n and +standby_us");
    repeat (4) @(posedge clk_ref);
    #3 rst_n = 1'b1;
    program_registers();
    if (n_div != 16)
      write_register(R_N, n_div);

    // lock from cold, then standby
    wait_lock(5000, locked_at);
    if (locked_at < 0)
      $fatal(1, "wake_bench: no lock from cold at N = %0d", n_div);
    $display("cold_lock_us %.3f band %0d vctrl %.4f", locked_at / 1000.0, band, model.vctrl);
    repeat (100) @(posedge clk_ref);
    standby_req = 1'b1;
    repeat (10) @(posedge clk_ref);
    if (!(pd && hold && !pump_en && !start))
      $fatal(1, "wake_bench: standby not entered");
    #(standby_us * 1000.0);

    // wake, relock, then watch the phase for 2 us
    standby_req = 1'b0;
    wake_at = $realtime;
    wait_lock(1000, relocked_at);
    if (relocked_at < 0)
      $fatal(1, "wake_bench: no relock within 20 us at N = %0d", n_div);
    watching = 1'b1;
    #2000;
    watching = 1'b0;
    $display("relock_us %.4f", (relocked_at - wake_at) / 1000.0);
    $display("relock_phase_ns %.4f", worst_phase * 1e9);
    $display("lock_held %0d", lock);
    $finish;
  end
endmodule
