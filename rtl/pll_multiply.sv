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

    logic [31:0] multiplicand;
    logic [31:0] upper;
    logic [31:0] lower;
    logic [5:0]  steps;
    logic [31:0] sum;
    logic        carry;

    // Add the multiplicand into the upper half when the next bit is set
    // The running product shifts right, so the adder is 32 bits wide, not 64.
    pll_adder #(.WIDTH(32)) accumulate (
        .left      (upper),
        .right     (lower[0] ? multiplicand : 32'd0),
        .carry_in  (1'b0),
        .sum       (sum),
        .carry_out (carry)
    );

    assign product = {upper, lower};

    // One bit of the right operand a cycle
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            multiplicand <= '0;
            upper        <= '0;
            lower        <= '0;
            steps        <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (go) begin
                multiplicand <= left;
                upper        <= '0;
                lower        <= right;
                steps        <= 6'd32;
            end else if (steps != 0) begin
                upper <= {carry, sum[31:1]};
                lower <= {sum[0], lower[31:1]};
                steps <= steps - 6'd1;
                done  <= (steps == 6'd1);
            end
        end
    end

endmodule
