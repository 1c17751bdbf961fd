// Lock and loss-of-lock detector

module pll_lock_detect (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       wide_sync,
    input  logic [5:0] fb_delta,
    output logic       wide_clr,
    output logic       locked
);

    localparam logic [4:0] ACQUIRE_CYCLES = 5'd16;
    localparam logic [4:0] DECIDE_STEP    = ACQUIRE_CYCLES + 5'd2;
    localparam logic [2:0] BAD_WINDOWS    = 3'd4;

    logic [4:0] step;
    logic [9:0] count;
    logic       observe;
    logic       result_valid;
    logic [2:0] bad_windows;
    logic [3:0] block_step;
    logic [9:0] block_count;
    logic       count_bad;
    logic [9:0] block_total;
    logic       window_bad;

    assign block_total = block_count + {4'd0, fb_delta};
    assign window_bad  = wide_sync || count_bad;

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            step         <= '0;
            count        <= '0;
            observe      <= 1'b0;
            result_valid <= 1'b0;
            bad_windows  <= '0;
            block_step   <= '0;
            block_count  <= '0;
            count_bad    <= 1'b0;
            wide_clr     <= 1'b1;
            locked       <= 1'b0;
        end else if (!enable) begin
            step     <= '0;
            wide_clr <= 1'b1;
            locked   <= 1'b0;
        end else if (!locked) begin
            // Acquire: one cycle of clear, 16 cycles watched, two of latency
            // WIDE is sticky, so a clear sample after 16 unbroken cycles means
            // that none of their 16 comparisons went wide.
            case (step)
                5'd0: begin
                    wide_clr <= 1'b0;
                    count    <= '0;
                    step     <= 5'd1;
                end
                ACQUIRE_CYCLES + 5'd1: step <= DECIDE_STEP;
                DECIDE_STEP: begin
                    if (!wide_sync && count == {5'd0, ACQUIRE_CYCLES}) begin
                        locked       <= 1'b1;
                        wide_clr     <= 1'b1;
                        observe      <= 1'b0;
                        result_valid <= 1'b0;
                        bad_windows  <= '0;
                        block_step   <= '0;
                        block_count  <= '0;
                        count_bad    <= 1'b0;
                    end else begin
                        wide_clr <= 1'b1;
                    end
                    step <= 5'd0;
                end
                default: begin
                    count <= count + {4'd0, fb_delta};
                    step  <= step + 5'd1;
                end
            endcase
        end else begin
            // Track: two-cycle windows, one to clear WIDE and one to watch it
            // WIDE sampled as a window closes reaches wide_sync two edges later,
            // which is when the next window closes.
            observe  <= !observe;
            wide_clr <= observe;
            if (observe) begin
                result_valid <= 1'b1;
                if (result_valid && window_bad) begin
                    if (bad_windows == BAD_WINDOWS - 3'd1) begin
                        locked   <= 1'b0;
                        wide_clr <= 1'b1;
                        step     <= '0;
                    end
                    bad_windows <= bad_windows + 3'd1;
                end else begin
                    bad_windows <= '0;
                end
            end

            // Check the 16-cycle FB count
            block_step <= block_step + 4'd1;
            if (block_step == 4'd15) begin
                count_bad   <= (block_total >= 10'd18) || (block_total <= 10'd14);
                block_count <= '0;
            end else begin
                block_count <= block_total;
            end
        end
    end

endmodule
