// Reset for one clock domain: asserted at once, released on the domain's own clock
module dahtex_reset_sync (
    input  logic clk,
    input  logic rst_n_async,
    output logic rst_n
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n_async)
        if (!rst_n_async) {rst_n, stage} <= 2'b00;
        else              {rst_n, stage} <= {stage, 1'b1};

endmodule
