// Reference watchdog, clocked by DIV.
// REF's own edge count arrives here in Gray code, and eight DIV cycles without a change mean
// that REF has stopped. The level holds the loop while REF is missing, and each new loss
// flips a toggle that the REF and APB domains turn into an event. The loss stays unanswered
// from then until the REF domain has taken it, which keeps LOCKED low across REF's return.
module dahtex_watchdog (
    input  logic       div_clk,
    input  logic       div_rst_n,
    input  logic [3:0] ref_gray,
    input  logic       answer_toggle,
    output logic       missing,
    output logic       lost_toggle,
    output logic       unanswered
);

    logic [3:0] meta, seen, previous;
    logic [3:0] quiet;
    logic       changed, lose, answered;

    // REF's count into the DIV domain
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            meta     <= '0;
            seen     <= '0;
            previous <= '0;
        end else begin
            meta     <= ref_gray;
            seen     <= meta;
            previous <= seen;
        end

    assign changed = seen != previous;
    assign lose    = !changed && quiet == 4'd7;

    // DIV cycles without a REF edge
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            quiet       <= '0;
            missing     <= 1'b0;
            lost_toggle <= 1'b0;
        end else if (changed) begin
            quiet   <= '0;
            missing <= 1'b0;
        end else if (lose) begin
            quiet       <= 4'd8;
            missing     <= 1'b1;
            lost_toggle <= ~lost_toggle;
        end else if (quiet < 4'd7) begin
            quiet <= quiet + 4'd1;
        end

    // the REF domain's answer
    dahtex_sync answer_sync (
        .clk(div_clk), .rst_n(div_rst_n), .d(answer_toggle), .q(answered)
    );

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) unanswered <= 1'b0;
        else            unanswered <= (lost_toggle ^ lose) != answered;

endmodule
