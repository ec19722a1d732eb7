// Pump code from the Kvco count difference, in the same integers as the calibration model.
// The code is the trim K over the difference, rounded half up: (2K + measured) div (2 measured),
// found by a seven-step restoring division. It is plausible when the difference is positive and
// the quotient lies in 1..63, the codes that the pump has, so no clamp is ever applied.
module dahtex_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [13:0] trim,
    input  logic [16:0] measured,
    output logic        done,
    output logic        plausible,
    output logic [5:0]  scaled
);

    logic        positive, fits;
    logic [16:0] remainder;
    logic [22:0] divisor;
    logic [5:0]  quotient;
    logic [2:0]  steps;
    logic        busy;

    // a difference of zero or below is never divided
    assign positive = !measured[16] && measured[15:0] != 16'd0;

    // quotient bits 64 down to 1, where a 64 makes the code implausible
    assign fits = divisor[22:17] == 6'd0 && remainder >= divisor[16:0];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            plausible <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                plausible <= 1'b0;
                quotient  <= '0;
                if (positive) begin
                    remainder <= {2'd0, trim, 1'b0} + {1'b0, measured[15:0]};
                    divisor   <= {measured[15:0], 1'b0, 6'd0};
                    steps     <= 3'd6;
                    busy      <= 1'b1;
                end else begin
                    done <= 1'b1;
                end
            end else if (busy) begin
                quotient <= {quotient[4:0], fits};
                if (fits)
                    remainder <= remainder - divisor[16:0];
                divisor <= divisor >> 1;
                steps   <= steps - 3'd1;
                if (steps == 3'd0) begin
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    plausible <= !quotient[5] && (quotient[4:0] != 5'd0 || fits);
                end
            end
        end

    // in 1..63 once done
    assign scaled = quotient;

endmodule
