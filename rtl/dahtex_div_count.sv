// DIV edge count, kept in Gray code on DIV and read into the REF domain
module dahtex_div_count (
    input  logic        div_clk,
    input  logic        div_rst_n,
    input  logic        ref_clk,
    input  logic        ref_rst_n,
    output logic [15:0] count
);

    logic [15:0] binary, binary_next, gray;
    logic [15:0] sample, sample_held;

    // count on DIV
    assign binary_next = binary + 16'd1;

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end

    // In lock every DIV edge sits within picoseconds of a REF rising edge, so the count is
    // sampled on the falling edge, 2 ns from any DIV edge, and reads the same every time.
    // The second stage is on the rising edge, so the decode behind it has a whole period,
    // and the REF domain sees the same count as with both stages on the falling edge.
    always_ff @(negedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) sample <= '0;
        else            sample <= gray;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) sample_held <= '0;
        else            sample_held <= sample;

    // back to binary
    function automatic logic [15:0] from_gray(input logic [15:0] value);
        logic [15:0] result;
        result[15] = value[15];
        for (int i = 14; i >= 0; i--)
            result[i] = result[i + 1] ^ value[i];
        return result;
    endfunction

    assign count = from_gray(sample_held);

endmodule
