// Sequential unsigned multiplier

module pll_multiply (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        go,
    input  logic [31:0] left,
    input  logic [31:0] right,
    output logic [63:0] product,
    output logic        done
);

    logic [63:0] addend;
    logic [31:0] bits;
    logic [5:0]  steps;

    // Shift and add, one bit of the right operand a cycle
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            addend  <= '0;
            bits    <= '0;
            product <= '0;
            steps   <= '0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;
            if (go) begin
                addend  <= {32'd0, left};
                bits    <= right;
                product <= '0;
                steps   <= 6'd32;
            end else if (steps != 0) begin
                if (bits[0])
                    product <= product + addend;
                addend <= addend << 1;
                bits   <= bits >> 1;
                steps  <= steps - 6'd1;
                done   <= (steps == 6'd1);
            end
        end
    end

endmodule
