// Feedback count in the reference domain

module pll_fb_sync (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic [5:0] gray,
    output logic [5:0] delta
);

    logic [5:0] stage1;
    logic [5:0] stage2;
    logic [5:0] binary;
    logic [5:0] previous;

    // Decode the synchronised Gray count
    always_comb begin
        for (int i = 0; i < 6; i++)
            binary[i] = ^(stage2 >> i);
    end

    // Synchronise on the falling edge, away from the FB edges
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stage1   <= '0;
            stage2   <= '0;
            previous <= '0;
            delta    <= '0;
        end else begin
            stage1   <= gray;
            stage2   <= stage1;
            previous <= binary;
            delta    <= binary - previous;
        end
    end

endmodule
