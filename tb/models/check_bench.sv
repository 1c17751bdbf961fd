// Behaviour checks of the loop model, one case a run

`timescale 1ns/1fs

module check_bench;
  logic ref_clk = 1'b0;
  logic wide_clr = 1'b0, pump_en = 1'b0, hold = 1'b0, preset = 1'b0, pd = 1'b0, start = 1'b0, clk_en = 1'b1;
  logic [5:0] band = 6'd16;
  logic [2:0] divm = 3'd4;
  wire fb, wide, clkout;

  arihold_model dut (.*);

  string name;
  real period_ns, release_ns, first_fb_ns;
  int fb_count = 0;

  always #10 ref_clk = ~ref_clk;

  always @(posedge fb) begin
    fb_count++;
    if (fb_count == 1)
      first_fb_ns = $realtime;
  end

  initial begin
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "check_bench: needs +case");
    period_ns = 1e9 / dut.param("f_ref");
    #1;

    // first FB edge after the REF edge that releases START
    if (name == "start") begin
      divm = 3'd2;
      @(negedge ref_clk) start = 1'b1;
      @(posedge ref_clk) release_ns = $realtime;
      #1 $display("f_vco %.9e", dut.f_vco);
      @(posedge fb) $display("first_fb_ns %.6f", $realtime - release_ns);
      @(negedge ref_clk) start = 1'b0;
      $display("fb_at_stop %0d", fb_count);
      #1 $display("stopped_f_vco %.9e", dut.f_vco);
      #100 $display("fb_after_stop %0d", fb_count);
    end
    // C1 with the pumps off and the switch open or closed, with a current injected
    else if (name == "hold") begin
      dut.i_inject = 50e-9;
      #10 $display("v_closed_0 %.9e", dut.vctrl);
      #2000 $display("v_closed_1 %.9e", dut.vctrl);
      hold = 1'b1;
      #10 $display("v_open_0 %.9e", dut.vctrl);
      #2000 $display("v_open_1 %.9e", dut.vctrl);
    end
    // preset switch towards VPRE from a set VCTRL
    else if (name == "preset") begin
      dut.vctrl = dut.param("vpre") + 0.2;
      #10 $display("v_before %.9e", dut.vctrl);
      preset = 1'b1;
      #50 $display("v_50ns %.9e", dut.vctrl);
      #950 $display("v_1us %.9e", dut.vctrl);
    end
    // pumps held off: no charge although FB and REF differ
    else if (name == "pump_off") begin
      @(negedge ref_clk) start = 1'b1;
      #2000 $display("v_end %.9e", dut.vctrl);
      $display("wide %b", wide);
    end
    // wake: bias settling after PD falls
    else if (name == "wake") begin
      pd = 1'b1;
      #100 pd = 1'b0;
      #1 $display("ready_at_0 %b", dut.bias_ready);
      #(dut.param("t_bias") * 1e9) $display("ready_after %b", dut.bias_ready);
    end
    else
      $fatal(1, "check_bench: unknown case %s", name);
    $finish;
  end
endmodule
