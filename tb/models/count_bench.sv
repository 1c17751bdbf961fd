// Feedback count against a known FB frequency

`timescale 1ns/1fs

module count_bench;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic fb_clk = 1'b0;
  logic [5:0] gray;
  logic [5:0] delta;
  logic [6:0] halves;

  pll_fb_counter counter (.fb_clk(fb_clk), .rst_n(rst_n), .gray(gray));
  pll_fb_sync sync (.clk_ref(clk_ref), .rst_n(rst_n), .gray(gray), .delta(delta), .halves(halves));

  real offset, start_ns, fb_period;
  int cycles;

  always #10 clk_ref = ~clk_ref;

  // Run FB as a pulse two VCO periods wide, as the divider makes it at N = 16
  initial begin
    if (!$value$plusargs("offset=%f", offset))
      $fatal(1, "count_bench: needs +offset");
    if (!$value$plusargs("cycles=%d", cycles))
      $fatal(1, "count_bench: needs +cycles");
    if (!$value$plusargs("start_ns=%f", start_ns))
      $fatal(1, "count_bench: needs +start_ns");
    fb_period = 20.0 / (1.0 + offset);
    #(start_ns);
    forever begin
      fb_clk = 1'b1;
      #(fb_period / 8.0) fb_clk = 1'b0;
      #(fb_period - fb_period / 8.0);
    end
  end

  // Print both counts at every falling edge after the reset
  initial begin
    #35 rst_n = 1'b1;
    repeat (cycles) begin
      @(negedge clk_ref);
      #1 $display("count %0d %0d", delta, halves);
    end
    $finish(0);
  end
endmodule
