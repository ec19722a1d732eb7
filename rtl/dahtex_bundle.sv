// Word crossing between two clock domains by a toggle handshake.
// When the source word differs from the one last sent and no transfer is open, the source
// holds it and flips its request. The destination takes the held word once the request has
// passed its synchroniser and answers by flipping its acknowledge, which closes the transfer.
module dahtex_bundle #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic [WIDTH-1:0] src_data,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data
);

    logic [WIDTH-1:0] held;
    logic request, request_seen;
    logic acknowledge, acknowledge_seen;

    // source side
    always_ff @(posedge src_clk or negedge src_rst_n)
        if (!src_rst_n) begin
            held    <= RESET_VALUE;
            request <= 1'b0;
        end else if (request == acknowledge_seen && src_data != held) begin
            held    <= src_data;
            request <= ~request;
        end

    dahtex_sync acknowledge_sync (
        .clk(src_clk), .rst_n(src_rst_n), .d(acknowledge), .q(acknowledge_seen)
    );

    // destination side
    dahtex_sync request_sync (
        .clk(dst_clk), .rst_n(dst_rst_n), .d(request), .q(request_seen)
    );

    always_ff @(posedge dst_clk or negedge dst_rst_n)
        if (!dst_rst_n) begin
            dst_data    <= RESET_VALUE;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            dst_data    <= held;
            acknowledge <= request_seen;
        end

endmodule
