// Sequential unsigned divider

module pll_divide (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        go,
    input  logic [63:0] numerator,
    input  logic [47:0] denominator,
    output logic [63:0] quotient,
    output logic        done
);

    logic [63:0] dividend;
    logic [47:0] divisor;
    logic [47:0] remainder;
    logic [6:0]  steps;
    logic [48:0] shifted;

    logic [48:0] difference;
    logic        fits;

    assign shifted = {remainder, dividend[63]};

    // Subtract the divisor; a carry out means it fits
    pll_adder #(.WIDTH(49)) subtract (
        .left      (shifted),
        .right     (~{1'b0, divisor}),
        .carry_in  (1'b1),
        .sum       (difference),
        .carry_out (fits)
    );

    // Restoring division, one quotient bit a cycle
    // A zero divisor gives an all-ones quotient, which callers treat as overflow.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            dividend  <= '0;
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (go) begin
                dividend  <= numerator;
                divisor   <= denominator;
                remainder <= '0;
                quotient  <= '0;
                steps     <= 7'd64;
            end else if (steps != 0) begin
                dividend <= dividend << 1;
                if (fits) begin
                    remainder <= difference[47:0];
                    quotient  <= {quotient[62:0], 1'b1};
                end else begin
                    remainder <= shifted[47:0];
                    quotient  <= {quotient[62:0], 1'b0};
                end
                steps <= steps - 7'd1;
                done  <= (steps == 7'd1);
            end
        end
    end

endmodule
