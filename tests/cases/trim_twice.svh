localparam logic [13:0] TRIM_RESET = 14'd8397;
localparam logic [13:0] TRIM_RESET = 14'd8100;
