// Leak current, spur and hold time

module pll_leak_math (
    input  logic               clk_ref,
    input  logic               rst_n,
    input  logic               go,
    input  logic [8:0]         band_halves,
    input  logic [15:0]        count_first,
    input  logic [15:0]        count_second,
    input  logic [15:0]        window,
    input  logic [4:0]         n_value,
    input  logic [15:0]        c1,
    input  logic [15:0]        ripple_gain,
    input  logic [15:0]        pedestal,
    input  logic [15:0]        kr_r [4],
    input  logic [15:0]        kr [4],
    output logic signed [15:0] leak,
    output logic signed [15:0] spur,
    output logic [15:0]        hold_time,
    output logic [15:0]        kr_used,
    output logic [15:0]        ratio,
    output logic               done
);

    // Scale factors of the register units
    // r is in 1/4096, Kr in 1/1024 per volt, C1 in 0.1 pF, the counts in FB
    // half periods, the current in 10 pA, the pedestal in uV and the reference
    // is 50 MHz, so I = C1 * 256e6 * (c1 - c2) / (Kr * W^2) and
    // 0.01 / Kr = 10240000 / Kr uV.
    localparam logic [31:0] RATIO_ONE    = 32'd524288;
    localparam logic [31:0] CURRENT_UNIT = 32'd256000000;
    localparam logic [31:0] SWING_UNIT   = 32'd10240000;
    localparam logic [31:0] HOLD_UNIT    = 32'd100;
    // log2(1e-11 / 1024) in 1/256, and 20 log10(2) / 256 in 1/65536 of 0.1 dB
    localparam logic [15:0] LOG_OFFSET   = 16'd11915;
    localparam logic [31:0] DB_SCALE     = 32'd15413;

    typedef enum logic [4:0] {
        IDLE, RATIO_DIV, PICK, SEGMENT, SLOPE_MUL, SLOPE_DIV, CHARGE_MUL, CURRENT_MUL,
        SQUARE_MUL, GAIN_MUL, CURRENT_DIV, SWING_DIV, HOLD_MUL, SCALE_MUL,
        HOLD_DIV, LOG_N, LOG_KR, LOG_GAIN, LOG_CURRENT, LOG_SUM, SPUR_MUL, FINISH
    } step_t;

    step_t       step;
    logic        launched;
    logic        mul_go;
    logic        div_go;
    logic [31:0] mul_left;
    logic [31:0] mul_right;
    logic [63:0] product;
    logic        mul_done;
    logic [63:0] div_numerator;
    logic [47:0] div_denominator;
    logic [63:0] quotient;
    logic        div_done;

    logic [15:0] r;
    logic [1:0]  segment;
    logic        slope_negative;
    logic [15:0] span;
    logic [15:0] offset;
    logic [15:0] slope_kr;
    logic [15:0] rise;
    logic [15:0] gain;
    logic signed [16:0] count_change;
    logic [15:0] change;
    logic        current_negative;
    logic [63:0] charge;
    logic [31:0] square;
    logic [14:0] current;
    logic [31:0] swing;
    logic [63:0] hold_numerator;
    logic [31:0] log_input;
    logic [13:0] log_result;
    logic [15:0] log_sum;
    logic [13:0] log_term;
    logic [15:0] log_below;

    pll_multiply multiply (
        .clk_ref (clk_ref),
        .rst_n   (rst_n),
        .go      (mul_go),
        .left    (mul_left),
        .right   (mul_right),
        .product (product),
        .done    (mul_done)
    );

    pll_divide divide (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .go          (div_go),
        .numerator   (div_numerator),
        .denominator (div_denominator),
        .quotient    (quotient),
        .done        (div_done)
    );

    pll_log2 logarithm (
        .value  (log_input),
        .result (log_result)
    );

    assign count_change = $signed({1'b0, count_first}) - $signed({1'b0, count_second});
    assign change       = count_change[16] ? 16'(-count_change) : count_change[15:0];

    // Operands of each step
    // They are held steady by the step and the results before it, so the units
    // take them straight from here on the cycle after their go pulse.
    always_comb begin
        mul_left        = '0;
        mul_right       = '0;
        div_numerator   = '0;
        div_denominator = '0;
        case (step)
            RATIO_DIV: begin
                div_numerator   = {32'd0, RATIO_ONE};
                div_denominator = {39'd0, band_halves};
            end
            SLOPE_MUL: begin
                mul_left  = {16'd0, rise};
                mul_right = {16'd0, offset};
            end
            SLOPE_DIV: begin
                div_numerator   = product;
                div_denominator = {32'd0, span};
            end
            CHARGE_MUL: begin
                mul_left  = {16'd0, c1};
                mul_right = {16'd0, change};
            end
            CURRENT_MUL: begin
                mul_left  = product[31:0];
                mul_right = CURRENT_UNIT;
            end
            SQUARE_MUL: begin
                mul_left  = {16'd0, window};
                mul_right = {16'd0, window};
            end
            GAIN_MUL: begin
                mul_left  = square;
                mul_right = {16'd0, gain};
            end
            CURRENT_DIV: begin
                div_numerator   = charge;
                div_denominator = product[47:0];
            end
            SWING_DIV: begin
                div_numerator   = {32'd0, SWING_UNIT};
                div_denominator = {32'd0, gain};
            end
            HOLD_MUL: begin
                mul_left  = swing;
                mul_right = {16'd0, c1};
            end
            SCALE_MUL: begin
                mul_left  = {17'd0, current};
                mul_right = HOLD_UNIT;
            end
            HOLD_DIV: begin
                div_numerator   = hold_numerator;
                div_denominator = product[47:0];
            end
            SPUR_MUL: begin
                mul_left  = {16'd0, log_below[15] ? 16'(-log_below) : log_below};
                mul_right = DB_SCALE;
            end
            default: ;
        endcase
    end

    // Steps that run on the multiplier or the divider
    logic step_multiplies;
    logic step_divides;
    logic unit_done;

    always_comb begin
        step_multiplies = 1'b0;
        step_divides    = 1'b0;
        case (step)
            SLOPE_MUL, CHARGE_MUL, CURRENT_MUL, SQUARE_MUL, GAIN_MUL, HOLD_MUL, SCALE_MUL, SPUR_MUL:
                step_multiplies = 1'b1;
            RATIO_DIV, SLOPE_DIV, CURRENT_DIV, SWING_DIV, HOLD_DIV:
                step_divides = 1'b1;
            default: ;
        endcase
        unit_done = step_multiplies ? mul_done : div_done;
    end

    // Table entries around r, with segment registered in PICK
    always_comb begin
        span           = kr_r[segment + 2'd1] - kr_r[segment];
        offset         = r - kr_r[segment];
        slope_negative = kr[segment + 2'd1] < kr[segment];
        rise           = slope_negative ? kr[segment] - kr[segment + 2'd1]
                                        : kr[segment + 2'd1] - kr[segment];
        slope_kr       = kr[segment];
    end

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            step             <= IDLE;
            launched         <= 1'b0;
            mul_go           <= 1'b0;
            div_go           <= 1'b0;
            r                <= '0;
            segment          <= '0;
            gain             <= '0;
            current_negative <= 1'b0;
            charge           <= '0;
            square           <= '0;
            current          <= '0;
            swing            <= '0;
            hold_numerator   <= '0;
            log_sum          <= '0;
            log_term         <= '0;
            log_input        <= '0;
            log_below        <= '0;
            leak             <= '0;
            spur             <= '0;
            hold_time        <= '0;
            kr_used          <= '0;
            ratio            <= '0;
            done             <= 1'b0;
        end else begin
            mul_go <= 1'b0;
            div_go <= 1'b0;
            done   <= 1'b0;

            if (step_multiplies || step_divides) begin
                // Launch the step's unit, then take its result
                // Each of these steps goes on to the one after it in step_t, so
                // keep that order when a step is added.
                if (!launched) begin
                    mul_go   <= step_multiplies;
                    div_go   <= step_divides;
                    launched <= 1'b1;
                end else if (unit_done) begin
                    launched <= 1'b0;
                    step     <= step_t'(step + 5'd1);
                    case (step)
                        // r = 128 / c_band, c_band in half periods
                        RATIO_DIV:
                            r <= (quotient > 64'd65535) ? 16'hffff : quotient[15:0];

                        SLOPE_DIV:
                            if (slope_negative)
                                gain <= (quotient[15:0] >= slope_kr) ? 16'd1 : slope_kr - quotient[15:0];
                            else
                                gain <= slope_kr + quotient[15:0];

                        // Current: C1 * 256e6 * |c1 - c2| / (Kr * W^2)
                        CHARGE_MUL:  current_negative <= count_change[16];
                        CURRENT_MUL: charge <= product;
                        SQUARE_MUL:  square <= product[31:0];
                        CURRENT_DIV: current <= (quotient > 64'd32767) ? 15'h7fff : quotient[14:0];

                        // Allowed droop 0.01 / Kr less the pedestal, in uV
                        SWING_DIV:
                            swing <= (quotient[31:0] > {16'd0, pedestal}) ? quotient[31:0] - {16'd0, pedestal}
                                                                          : 32'd0;

                        // Hold time: swing * C1 / (100 |I|) in us
                        HOLD_MUL: hold_numerator <= product;
                        HOLD_DIV: begin
                            hold_time <= (quotient > 64'd65535) ? 16'hffff : quotient[15:0];
                            log_input <= {27'd0, n_value};
                        end

                        default: ;
                    endcase
                end
            end else begin
                case (step)
                    IDLE:
                        if (go) begin
                            step     <= RATIO_DIV;
                            launched <= 1'b0;
                        end

                    // Pick the Kr table segment that holds r
                    PICK: begin
                        if (r >= kr_r[2])
                            segment <= 2'd2;
                        else if (r >= kr_r[1])
                            segment <= 2'd1;
                        else
                            segment <= 2'd0;
                        step <= SEGMENT;
                    end

                    // Clamp to the ends of the table or interpolate
                    SEGMENT:
                        if (r <= kr_r[0]) begin
                            gain <= kr[0];
                            step <= CHARGE_MUL;
                        end else if (r >= kr_r[3]) begin
                            gain <= kr[3];
                            step <= CHARGE_MUL;
                        end else if (span == 16'd0 || kr_r[segment + 2'd1] < kr_r[segment]) begin
                            gain <= slope_kr;
                            step <= CHARGE_MUL;
                        end else begin
                            step <= SLOPE_MUL;
                        end

                    // Spur: 20 log10(N Kr G |I|) with the units taken out
                    // Each logarithm is registered before it is summed, to keep the
                    // table and the adder in separate cycles.
                    LOG_N, LOG_KR, LOG_GAIN, LOG_CURRENT: begin
                        log_term <= log_result;
                        log_sum  <= (step == LOG_N) ? 16'd0 : log_sum + {2'd0, log_term};
                        case (step)
                            LOG_N:    log_input <= {16'd0, gain};
                            LOG_KR:   log_input <= {16'd0, ripple_gain};
                            default:  log_input <= {17'd0, current};
                        endcase
                        step <= step_t'(step + 5'd1);
                    end

                    LOG_SUM: begin
                        log_below <= LOG_OFFSET - (log_sum + {2'd0, log_term});
                        step      <= SPUR_MUL;
                    end

                    FINISH: begin
                        leak      <= current_negative ? -$signed({1'b0, current}) : $signed({1'b0, current});
                        spur      <= (current == 15'd0) ? 16'sh8000
                                   : log_below[15] ? $signed(16'((product + 64'd32768) >> 16))
                                                   : -$signed(16'((product + 64'd32768) >> 16));
                        kr_used   <= gain;
                        ratio     <= r;
                        done      <= 1'b1;
                        step      <= IDLE;
                    end

                    default: step <= IDLE;
                endcase
            end
        end
    end

endmodule
