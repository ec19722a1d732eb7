// a header with no trim line
localparam logic [4:0] OTHER = 5'd3;
