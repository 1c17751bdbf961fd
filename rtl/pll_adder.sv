// Parallel-prefix adder

module pll_adder #(
    parameter int WIDTH = 32
) (
    input  logic [WIDTH-1:0] left,
    input  logic [WIDTH-1:0] right,
    input  logic             carry_in,
    output logic [WIDTH-1:0] sum,
    output logic             carry_out
);

    localparam int LEVELS = $clog2(WIDTH);

    // Kogge-Stone carry tree
    // Written out because a plain + of these widths was mapped to a chain of
    // majority cells, 26 ns long at the slow corner against a 20 ns period.
    logic [WIDTH-1:0] generate_bits [LEVELS+1];
    logic [WIDTH-1:0] propagate_bits [LEVELS+1];

    always_comb begin
        generate_bits[0]     = left & right;
        propagate_bits[0]    = left ^ right;
        generate_bits[0][0]  = (left[0] & right[0]) | ((left[0] ^ right[0]) & carry_in);
        for (int level = 0; level < LEVELS; level++) begin
            for (int i = 0; i < WIDTH; i++) begin
                if (i >= (1 << level)) begin
                    generate_bits[level + 1][i]  = generate_bits[level][i]
                        | (propagate_bits[level][i] & generate_bits[level][i - (1 << level)]);
                    propagate_bits[level + 1][i] = propagate_bits[level][i]
                        & propagate_bits[level][i - (1 << level)];
                end else begin
                    generate_bits[level + 1][i]  = generate_bits[level][i];
                    propagate_bits[level + 1][i] = propagate_bits[level][i];
                end
            end
        end
        sum       = (left ^ right) ^ {generate_bits[LEVELS][WIDTH-2:0], carry_in};
        carry_out = generate_bits[LEVELS][WIDTH-1];
    end

endmodule
