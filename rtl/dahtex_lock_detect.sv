// Lock detector on REF, fed with the DIV count.
// Lock is declared after four 256-cycle windows that each count within 1 of 256, while the
// running sum of their differences (DIV's phase against REF, in whole cycles) stays exactly
// where the four began. Any steady frequency error above 1/1024 slips a whole cycle within
// the four, so it is never declared locked. Once locked, any move of that phase is a loss of
// lock, checked every REF cycle, so one missing or extra REF edge is caught at once.
module dahtex_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] count,
    output logic        locked,
    output logic        lost
);

    logic [15:0] cycles, phase;
    logic [15:0] window_start, window_difference;
    logic [15:0] streak_anchor, streak_drift;
    logic [15:0] lock_anchor, lock_drift;
    logic [7:0]  window_cycle;
    logic [2:0]  good_windows;
    logic        window_end, window_near, streak_steady, phase_moved;

    // DIV's phase against REF, modulo 2^16
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycles <= '0;
        else        cycles <= cycles + 16'd1;

    assign phase = count - cycles;

    // differences, as two's complement
    assign window_end        = window_cycle == 8'd255;
    assign window_difference = count - window_start - 16'd256;
    assign streak_drift      = phase - streak_anchor;
    assign lock_drift        = phase - lock_anchor;

    function automatic logic within_one(input logic [15:0] value);
        return value == 16'd0 || value == 16'd1 || value == 16'hffff;
    endfunction

    // The count is read 2 ns from every DIV edge, so in lock its phase cannot move without a slip.
    assign window_near   = within_one(window_difference);
    assign streak_steady = streak_drift == 16'd0;
    assign phase_moved   = lock_drift != 16'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_cycle  <= '0;
            window_start  <= '0;
            good_windows  <= '0;
            streak_anchor <= '0;
            lock_anchor   <= '0;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else if (!run) begin
            window_cycle  <= '0;
            window_start  <= count;
            good_windows  <= '0;
            streak_anchor <= phase;
            locked        <= 1'b0;
            lost          <= 1'b0;
        end else begin
            window_cycle <= window_cycle + 8'd1;
            lost         <= 1'b0;
            if (window_end)
                window_start <= count;

            if (locked) begin
                // watch
                if (phase_moved) begin
                    locked        <= 1'b0;
                    lost          <= 1'b1;
                    good_windows  <= '0;
                    streak_anchor <= phase;
                end
            end else if (window_end) begin
                // qualify
                if (window_near && streak_steady) begin
                    good_windows <= good_windows + 3'd1;
                    if (good_windows == 3'd3) begin
                        locked      <= 1'b1;
                        lock_anchor <= phase;
                    end
                end else begin
                    good_windows  <= '0;
                    streak_anchor <= phase;
                end
            end
        end

endmodule
