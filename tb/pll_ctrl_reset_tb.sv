// pll_ctrl reset test

`timescale 1ns/1ps

module pll_ctrl_reset_tb;

    logic        clk_ref = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [15:0] pwdata = '0;
    logic        standby_req = 1'b0;
    logic        wide = 1'b0;
    logic        fb_clk = 1'b0;
    logic [15:0] prdata;
    logic        pready, pslverr, lock, cal_fail;
    logic [5:0]  band;
    logic [2:0]  divm;
    logic        pump_en, hold, preset, pd, start, clk_en, wide_clr;

    pll_ctrl ctrl (.*);

    always #10 clk_ref = !clk_ref;

    // Every output bit, by name
    localparam int WIDTH = 36;
    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] unknown = '0;
    string names [WIDTH];

    assign outputs = {prdata, pready, pslverr, lock, cal_fail, band, divm,
                      pump_en, hold, preset, pd, start, clk_en, wide_clr};

    initial begin
        for (int i = 0; i < 16; i++)
            names[WIDTH - 1 - i] = $sformatf("prdata[%0d]", 15 - i);
        names[19] = "pready";
        names[18] = "pslverr";
        names[17] = "lock";
        names[16] = "cal_fail";
        for (int i = 0; i < 6; i++)
            names[10 + i] = $sformatf("band[%0d]", i);
        for (int i = 0; i < 3; i++)
            names[7 + i] = $sformatf("divm[%0d]", i);
        names[6] = "pump_en";
        names[5] = "hold";
        names[4] = "preset";
        names[3] = "pd";
        names[2] = "start";
        names[1] = "clk_en";
        names[0] = "wide_clr";
    end

    // Mark each output bit that is x or z
    task automatic sample(input string moment);
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                if (!unknown[i])
                    $display("unknown %s %s", names[i], moment);
                unknown[i] = 1'b1;
            end
    endtask

    // Reset with every input known, then release and run a few cycles
    initial begin
        #1 rst_n = 1'b0;
        repeat (3) @(posedge clk_ref);
        #1 sample("in reset");
        @(negedge clk_ref);
        #3 rst_n = 1'b1;
        repeat (8) @(posedge clk_ref);
        #1 sample("after release");
        $display("reset checked=%0d unknown=%0d", WIDTH, $countones(unknown));
        $finish(0);
    end

endmodule
