localparam logic [12:0] TRIM_RESET = 13'd4266;
