// Pump code from the Kvco count difference, in the same integers as the calibration model.
// The measured difference must lie within 0.6 to 1.6 times the band's nominal before anything
// is divided. The code is then scaled by nominal / measured, rounded half up, as a six-step
// successive approximation of the quotient, and clamped to 1..31.
module dahtex_scale (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  code,
    input  logic [11:0] nominal,
    input  logic [16:0] measured,
    output logic        done,
    output logic        plausible,
    output logic [4:0]  scaled
);

    logic [19:0] measured_times_5, nominal_times_3, nominal_times_8;
    logic        in_range;
    logic [17:0] numerator;
    logic [13:0] denominator;
    logic [5:0]  quotient, bit_mask, trial;
    logic [19:0] trial_product;
    logic        busy;

    // plausibility, on the signed difference
    assign measured_times_5 = 20'(measured[15:0]) * 20'd5;
    assign nominal_times_3  = 20'(nominal) * 20'd3;
    assign nominal_times_8  = 20'(nominal) * 20'd8;
    assign in_range = !measured[16] && measured[15:0] != 16'd0
                      && measured_times_5 >= nominal_times_3
                      && measured_times_5 <= nominal_times_8;

    // quotient, one bit a cycle
    assign trial         = quotient | bit_mask;
    assign trial_product = 20'(trial) * 20'(denominator);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            numerator   <= '0;
            denominator <= '0;
            quotient    <= '0;
            bit_mask    <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            plausible   <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                plausible <= in_range;
                if (in_range) begin
                    numerator   <= {17'(code) * 17'(nominal), 1'b0} + 18'(measured[12:0]);
                    denominator <= {measured[12:0], 1'b0};
                    quotient    <= '0;
                    bit_mask    <= 6'b100000;
                    busy        <= 1'b1;
                end else begin
                    done <= 1'b1;
                end
            end else if (busy) begin
                if (trial_product <= 20'(numerator))
                    quotient <= trial;
                bit_mask <= bit_mask >> 1;
                if (bit_mask == 6'b000001) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end

    // clamp
    assign scaled = quotient == 6'd0 ? 5'd1 : quotient > 6'd31 ? 5'd31 : quotient[4:0];

endmodule
