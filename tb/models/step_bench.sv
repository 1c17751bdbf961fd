// Phase step bench for the loop model

`timescale 1ns/1fs

module step_bench;
  logic ref_clk = 1'b0;
  logic wide_clr = 1'b0, pump_en = 1'b0, hold = 1'b0, preset = 1'b0, pd = 1'b0, start = 1'b0, clk_en = 1'b1;
  logic [5:0] band;
  logic [2:0] divm;
  wire fb, wide, clkout;

  arihold_model dut (.*);

  int band_code, divm_code, settle_cycles, record_cycles;
  real vctrl_start, step_ns, period_ns;

  // Drive REF, moving its edges later by step_ns (either sign) from the edge after the settling cycles
  initial begin
    if (!$value$plusargs("band=%d", band_code) || !$value$plusargs("divm=%d", divm_code)
        || !$value$plusargs("vctrl=%f", vctrl_start) || !$value$plusargs("step_ns=%f", step_ns)
        || !$value$plusargs("settle=%d", settle_cycles) || !$value$plusargs("cycles=%d", record_cycles))
      $fatal(1, "step_bench: needs +band +divm +vctrl +step_ns +settle +cycles");
    band = band_code;
    divm = divm_code;
    period_ns = 1e9 / dut.param("f_ref");
    #(0.25 * period_ns);
    if (step_ns <= -0.5 * period_ns || step_ns >= 0.5 * period_ns)
      $fatal(1, "step_bench: the step must be under half a REF period");
    for (int cycle = 0; cycle < settle_cycles + record_cycles + 1; cycle++) begin
      ref_clk = 1'b1;
      #(0.5 * period_ns) ref_clk = 1'b0;
      #(0.5 * period_ns + (cycle == settle_cycles ? step_ns : 0.0));
    end
    $finish;
  end

  // Start in lock: VCTRL set, the ring released on the first REF edge, the pumps on after it
  initial begin
    #0.1 dut.vctrl = vctrl_start;
    start = 1'b1;
    @(negedge ref_clk) pump_en = 1'b1;
  end

  // Report each REF cycle's phase error once it is known
  int edge_count = 0;
  always @(posedge ref_clk) begin
    edge_count++;
    #(0.75 * period_ns);
    if (edge_count > settle_cycles)
      $display("edge %0d %.6e %.6e %.6e", edge_count - settle_cycles - 1, dut.phase_error, dut.vctrl, dut.f_vco);
  end
endmodule
