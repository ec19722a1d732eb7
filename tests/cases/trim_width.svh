localparam logic [11:0] TRIM_RESET = 12'd4266;
