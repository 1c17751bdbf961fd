// pll_ctrl register map and APB tasks

// Register addresses
localparam logic [5:0] R_N           = 6'h00;
localparam logic [5:0] R_BAND        = 6'h02;
localparam logic [5:0] R_STATUS      = 6'h04;
localparam logic [5:0] R_READ        = 6'h06;
localparam logic [5:0] R_C1          = 6'h08;
localparam logic [5:0] R_GAIN        = 6'h0a;
localparam logic [5:0] R_PEDESTAL    = 6'h0c;
localparam logic [5:0] R_WINDOW_MIN  = 6'h0e;
localparam logic [5:0] R_WINDOW_MAX  = 6'h10;
localparam logic [5:0] R_BIAS_WAIT   = 6'h12;
localparam logic [5:0] R_SETTLE      = 6'h14;
localparam logic [5:0] R_HOLD_TIME   = 6'h16;
localparam logic [5:0] R_KR_R0       = 6'h18;
localparam logic [5:0] R_KR_0        = 6'h20;
localparam logic [5:0] R_LEAK        = 6'h28;
localparam logic [5:0] R_SPUR        = 6'h2a;
localparam logic [5:0] R_HOLD_RESULT = 6'h2c;
localparam logic [5:0] R_COUNT1      = 6'h2e;
localparam logic [5:0] R_COUNT2      = 6'h30;
localparam logic [5:0] R_DRIFT       = 6'h32;
localparam logic [5:0] R_WINDOW      = 6'h34;
localparam logic [5:0] R_BAND_COUNT  = 6'h36;
localparam logic [5:0] R_KR          = 6'h38;
localparam logic [5:0] R_RATIO       = 6'h3a;
localparam logic [5:0] R_KR_SET      = 6'h3c;

// Run one APB transfer from the rising edge of clk_ref
task automatic apb_transfer(input logic write, input logic [5:0] address, input logic [15:0] data_in,
                            output logic [15:0] data_out, output logic error);
    @(posedge clk_ref);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = write;
    paddr   = address;
    if (write)
        pwdata = data_in;
    @(posedge clk_ref);
    #1;
    penable = 1'b1;
    @(posedge clk_ref);
    data_out = prdata;
    error    = pslverr;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
endtask

task automatic apb_write(input logic [5:0] address, input logic [15:0] data, output logic error);
    logic [15:0] unused;
    apb_transfer(1'b1, address, data, unused, error);
endtask

task automatic apb_read(input logic [5:0] address, output logic [15:0] data, output logic error);
    apb_transfer(1'b0, address, 16'd0, data, error);
endtask
