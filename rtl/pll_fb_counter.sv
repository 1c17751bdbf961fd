// Feedback Gray counter

module pll_fb_counter (
    input  logic       fb_clk,
    input  logic       rst_n,
    output logic [5:0] gray
);

    logic [5:0] binary;
    logic [5:0] binary_next;

    // Decode the Gray state
    always_comb begin
        for (int i = 0; i < 6; i++)
            binary[i] = ^(gray >> i);
        binary_next = binary + 6'd1;
    end

    // Count FB rising edges
    // The raw reset is used here because FB is stopped whenever START is low,
    // and START is low from reset until well after rst_n is released.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n)
            gray <= '0;
        else
            gray <= binary_next ^ (binary_next >> 1);
    end

endmodule
