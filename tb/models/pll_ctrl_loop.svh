// pll_ctrl closed around the loop model

// The including module drives clk_ref, model_ref and standby_req.
logic        rst_n;
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [5:0]  paddr = '0;
logic [15:0] pwdata = '0;
logic [15:0] prdata;
logic        pready, pslverr;
logic        lock, cal_fail;
logic [5:0]  band;
logic [2:0]  divm;
logic        pump_en, hold, preset, pd, start, clk_en, wide_clr;
wire         wide, fb, clkout;

pll_ctrl ctrl (
    .clk_ref     (clk_ref),
    .rst_n       (rst_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .pready      (pready),
    .pslverr     (pslverr),
    .standby_req (standby_req),
    .lock        (lock),
    .cal_fail    (cal_fail),
    .band        (band),
    .divm        (divm),
    .pump_en     (pump_en),
    .hold        (hold),
    .preset      (preset),
    .pd          (pd),
    .start       (start),
    .clk_en      (clk_en),
    .wide_clr    (wide_clr),
    .wide        (wide),
    .fb_clk      (fb)
);

arihold_model model (
    .ref_clk  (model_ref),
    .fb       (fb),
    .wide     (wide),
    .wide_clr (wide_clr),
    .band     (band),
    .divm     (divm),
    .pump_en  (pump_en),
    .hold     (hold),
    .preset   (preset),
    .pd       (pd),
    .start    (start),
    .clk_en   (clk_en),
    .clkout   (clkout)
);

// Drive reset low at time 0 from an unknown
// The asynchronous resets then see a falling edge, and the model never sees an
// unknown DIVM.
initial rst_n = 1'b0;
