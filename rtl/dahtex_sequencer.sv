// Start-up and calibration sequencer, clocked by REF.
// EN starts the bias with the floor filter bypassed, then waits with SETTLE low and the loop held
// while the floor relaxes from the step that the bypass leaves. START then runs a binary search on
// BAND with the loop held, counting DIV against 256 REF cycles, and takes the nearest of the
// result and its neighbours. Two 4096-cycle counts at the held control steps give Kvco/N,
// the trim K divided by that difference gives ICP, and the loop is released from the common
// mode for the lock detector to judge.
module dahtex_sequencer #(
    parameter int unsigned BIAS_CYCLES    = 1024,
    parameter int unsigned BAND_SETTLE    = 64,
    parameter int unsigned ACQUIRE_CYCLES = 5000,
    parameter int unsigned SECOND_LOSS    = 250000
) (
    input  logic        clk,
    input  logic        rst_n,

    // configuration, already in the REF domain
    input  logic        enable,
    input  logic        manual,
    input  logic [5:0]  manual_band,
    input  logic [5:0]  manual_icp,
    input  logic [4:0]  divide,
    input  logic [11:0] settle_cycles,
    input  logic [15:0] floor_wait,
    input  logic        start,
    input  logic        ref_lost,
    input  logic [13:0] trim,

    // DIV count and lock detector
    input  logic [15:0] div_count,
    output logic        lock_run,
    input  logic        locked,
    input  logic        lost,

    // analog controls
    output logic        enable_out,
    output logic        settle_out,
    output logic        hold,
    output logic [1:0]  step,
    output logic [5:0]  band,
    output logic [5:0]  icp,

    // status
    output logic        locked_out,
    output logic [2:0]  state,
    output logic [3:0]  done_count,
    output logic [3:0]  fail_count,
    output logic [3:0]  loss_count,
    output logic [15:0] measured,
    output logic [9:0]  search_count
);

    typedef enum logic [2:0] {
        OFF     = 3'd0,
        BIAS    = 3'd1,
        SEARCH  = 3'd2,
        KVCO    = 3'd3,
        ACQUIRE = 3'd4,
        LOCKED  = 3'd5,
        FAILED  = 3'd6
    } state_t;

    typedef enum logic [1:0] {
        SETTLE_BAND = 2'd0,
        COUNT_BAND  = 2'd1,
        DECIDE      = 2'd2
    } search_step_t;

    typedef enum logic [2:0] {
        SETTLE_UP   = 3'd0,
        COUNT_UP    = 3'd1,
        SETTLE_DOWN = 3'd2,
        COUNT_DOWN  = 3'd3,
        SCALE       = 3'd4,
        SCALING     = 3'd5,
        SETTLE_ZERO = 3'd6
    } kvco_step_t;

    localparam logic [15:0] SEARCH_CYCLES = 16'd256;
    localparam logic [15:0] SEARCH_REACH  = 16'd13;
    localparam logic [15:0] COUNT_CYCLES  = 16'd4096;

    state_t       current;
    search_step_t search_step;
    kvco_step_t   kvco_step;
    logic [15:0]  timer;
    logic [12:0]  acquire_timer;
    logic [17:0]  loss_timer;
    logic         loss_armed;
    logic         start_pending, biased;
    logic [4:0]   divide_used;
    logic         manual_used;

    // search and count registers
    logic [5:0]  bit_mask, result, kept, last_candidate, best;
    logic [15:0] best_distance, best_count;
    logic [15:0] count_start, window_count, distance;
    logic [15:0] count_up;
    logic [16:0] difference, kvco_difference;
    logic [5:0]  icp_next;

    // pump code arithmetic
    logic        scale_start, scale_done, scale_plausible;
    logic [5:0]  scale_code;

    dahtex_scale scale (
        .clk(clk), .rst_n(rst_n), .start(scale_start), .trim(trim), .measured(kvco_difference),
        .done(scale_done), .plausible(scale_plausible), .scaled(scale_code)
    );

    assign window_count = div_count - count_start;
    assign kept = window_count > SEARCH_CYCLES ? band : result;
    assign distance = window_count >= SEARCH_CYCLES ? window_count - SEARCH_CYCLES
                                                    : SEARCH_CYCLES - window_count;
    assign difference = {1'b0, count_up} - {1'b0, window_count};
    assign measured = kvco_difference[15:0];
    assign state = current;

    // reasons to calibrate again
    logic divide_changed, manual_changed, calibrating, acquire_timeout, loss, second_loss;
    logic begin_calibration;

    assign divide_changed = !manual && divide != divide_used
                            && current != OFF && current != BIAS;
    assign manual_changed = manual != manual_used && current != OFF && current != BIAS;
    assign calibrating = current == SEARCH || current == KVCO;
    assign acquire_timeout = current == ACQUIRE && !ref_lost && !(locked && lock_run)
                             && acquire_timer == 13'(ACQUIRE_CYCLES - 1);
    assign loss = current == LOCKED && (lost || ref_lost);
    assign second_loss = loss && loss_armed;
    assign begin_calibration = divide_changed || manual_changed || (ref_lost && calibrating)
                               || (start && current != OFF && current != BIAS)
                               || (current == BIAS && biased && start_pending)
                               || acquire_timeout || second_loss;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            current         <= OFF;
            search_step     <= SETTLE_BAND;
            kvco_step       <= SETTLE_UP;
            timer           <= '0;
            acquire_timer   <= '0;
            loss_timer      <= '0;
            loss_armed      <= 1'b0;
            start_pending   <= 1'b0;
            biased          <= 1'b0;
            divide_used     <= '0;
            manual_used     <= 1'b0;
            bit_mask        <= '0;
            result          <= '0;
            last_candidate  <= '0;
            best            <= 6'd32;
            best_distance   <= '1;
            best_count      <= '0;
            count_start     <= '0;
            count_up        <= '0;
            kvco_difference <= '0;
            icp_next        <= 6'd32;
            scale_start     <= 1'b0;
            lock_run        <= 1'b0;
            locked_out      <= 1'b0;
            enable_out      <= 1'b0;
            settle_out      <= 1'b0;
            hold            <= 1'b1;
            step            <= 2'd0;
            band            <= 6'd32;
            icp             <= 6'd32;
            done_count      <= '0;
            fail_count      <= '0;
            loss_count      <= '0;
            search_count    <= '0;
        end else begin
            scale_start <= 1'b0;
            timer       <= timer + 16'd1;

            // first loss of lock is remembered for 1 ms
            if (loss_armed) begin
                loss_timer <= loss_timer + 18'd1;
                if (loss_timer == 18'(SECOND_LOSS - 1))
                    loss_armed <= 1'b0;
            end
            if (loss)
                loss_count <= loss_count + 4'd1;

            if (start)
                start_pending <= 1'b1;

            if (!enable) begin
                // everything off
                current       <= OFF;
                start_pending <= 1'b0;
                biased        <= 1'b0;
                loss_armed    <= 1'b0;
                lock_run      <= 1'b0;
                locked_out    <= 1'b0;
                enable_out    <= 1'b0;
                settle_out    <= 1'b0;
                hold          <= 1'b1;
                step          <= 2'd0;
            end else if (current == OFF) begin
                current    <= BIAS;
                timer      <= '0;
                enable_out <= 1'b1;
                settle_out <= 1'b1;
            end else if (begin_calibration && manual) begin
                // manual codes, no calibration
                current       <= ACQUIRE;
                start_pending <= 1'b0;
                divide_used   <= divide;
                manual_used   <= 1'b1;
                acquire_timer <= '0;
                lock_run      <= 1'b0;
                locked_out    <= 1'b0;
                hold          <= 1'b0;
                step          <= 2'd0;
            end else if (begin_calibration) begin
                // search from the middle band with the loop held
                current       <= SEARCH;
                search_step   <= SETTLE_BAND;
                start_pending <= 1'b0;
                loss_armed    <= 1'b0;
                divide_used   <= divide;
                manual_used   <= 1'b0;
                lock_run      <= 1'b0;
                locked_out    <= 1'b0;
                hold          <= 1'b1;
                step          <= 2'd0;
                bit_mask      <= 6'b100000;
                result        <= '0;
                band          <= 6'd32;
                timer         <= '0;
            end else begin
                case (current)
                    BIAS:
                        // floor filter bypassed, then its step relaxes with SETTLE low and the loop held
                        if (settle_out) begin
                            if (timer == 16'(BIAS_CYCLES - 1)) begin
                                settle_out <= 1'b0;
                                timer      <= '0;
                            end
                        end else if (!biased && timer >= floor_wait) begin
                            biased <= 1'b1;
                        end

                    SEARCH:
                        case (search_step)
                            SETTLE_BAND:
                                if (timer == 16'(BAND_SETTLE - 1)) begin
                                    search_step <= COUNT_BAND;
                                    count_start <= div_count;
                                    timer       <= '0;
                                end

                            COUNT_BAND:
                                if (timer == SEARCH_CYCLES - 16'd1) begin
                                    search_step <= SETTLE_BAND;
                                    timer       <= '0;
                                    if (bit_mask != 6'd0) begin
                                        // a ring too fast keeps the bit (a slower band)
                                        bit_mask <= bit_mask >> 1;
                                        result   <= kept;
                                        if (bit_mask == 6'b000001) begin
                                            band           <= kept == 6'd0 ? 6'd0 : kept - 6'd1;
                                            last_candidate <= kept == 6'd63 ? 6'd63 : kept + 6'd1;
                                            best_distance  <= '1;
                                        end else begin
                                            band <= kept | (bit_mask >> 1);
                                        end
                                    end else begin
                                        // neighbours in rising code, so ties go to the lower
                                        if (distance < best_distance) begin
                                            best          <= band;
                                            best_distance <= distance;
                                            best_count    <= window_count;
                                        end
                                        if (band == last_candidate)
                                            search_step <= DECIDE;
                                        else
                                            band <= band + 6'd1;
                                    end
                                end

                            DECIDE: begin
                                band         <= best;
                                search_count <= best_count > 16'd1023 ? 10'd1023 : best_count[9:0];
                                timer        <= '0;
                                if (best_distance > SEARCH_REACH) begin
                                    current     <= FAILED;
                                    fail_count  <= fail_count + 4'd1;
                                end else begin
                                    current   <= KVCO;
                                    kvco_step <= SETTLE_UP;
                                    step      <= 2'd1;
                                end
                            end

                            default:
                                search_step <= SETTLE_BAND;
                        endcase

                    KVCO:
                        case (kvco_step)
                            SETTLE_UP, SETTLE_DOWN:
                                if (timer >= {4'd0, settle_cycles}) begin
                                    if (kvco_step == SETTLE_UP) kvco_step <= COUNT_UP;
                                    else                        kvco_step <= COUNT_DOWN;
                                    count_start <= div_count;
                                    timer       <= 16'd1;
                                end

                            COUNT_UP:
                                if (timer == COUNT_CYCLES) begin
                                    count_up  <= window_count;
                                    kvco_step <= SETTLE_DOWN;
                                    step      <= 2'd2;
                                    timer     <= '0;
                                end

                            COUNT_DOWN:
                                if (timer == COUNT_CYCLES) begin
                                    kvco_difference <= difference;
                                    kvco_step       <= SCALE;
                                end

                            SCALE: begin
                                scale_start <= 1'b1;
                                kvco_step   <= SCALING;
                            end

                            SCALING:
                                if (scale_done) begin
                                    step  <= 2'd0;
                                    timer <= '0;
                                    if (scale_plausible) begin
                                        icp_next  <= scale_code;
                                        kvco_step <= SETTLE_ZERO;
                                    end else begin
                                        current     <= FAILED;
                                        fail_count  <= fail_count + 4'd1;
                                    end
                                end

                            SETTLE_ZERO:
                                // ICP is applied only here, after the last chance of a REF loss
                                if (timer >= {4'd0, settle_cycles}) begin
                                    current       <= ACQUIRE;
                                    icp           <= icp_next;
                                    done_count    <= done_count + 4'd1;
                                    hold          <= 1'b0;
                                    acquire_timer <= '0;
                                    lock_run      <= 1'b0;
                                end

                            default:
                                kvco_step <= SETTLE_UP;
                        endcase

                    ACQUIRE: begin
                        lock_run      <= 1'b1;
                        acquire_timer <= acquire_timer + 13'd1;
                        if (ref_lost) begin
                            acquire_timer <= '0;
                            lock_run      <= 1'b0;
                        end else if (locked && lock_run) begin
                            current    <= LOCKED;
                            locked_out <= 1'b1;
                        end
                    end

                    LOCKED:
                        if (loss) begin
                            current       <= ACQUIRE;
                            acquire_timer <= '0;
                            lock_run      <= 1'b0;
                            locked_out    <= 1'b0;
                            loss_armed    <= 1'b1;
                            loss_timer    <= '0;
                        end

                    default: ;
                endcase
            end

            // manual codes follow their register
            if (manual) begin
                band <= manual_band;
                icp  <= manual_icp;
            end
        end

endmodule
