// Dahtex control logic.
// Registers sit on PCLK, the sequencer and lock detector on REF, and the DIV count and the
// reference watchdog on DIV. Each domain has its own reset, asserted at once by PRESETn and
// released on its own clock, so every output is known after reset even with REF or DIV
// still. Words cross between domains only through toggle handshakes, and the DIV count in
// Gray code. The REF domain keeps its own copy of the configuration and the trim, so
// calibration and the LOCKED pin carry on with PCLK stopped.
module dahtex_ctrl (
    // APB
    input  logic        PCLK,
    input  logic        PRESETn,
    input  logic        PSEL,
    input  logic        PENABLE,
    input  logic        PWRITE,
    input  logic [11:0] PADDR,
    input  logic [31:0] PWDATA,
    output logic [31:0] PRDATA,
    output logic        PREADY,
    output logic        PSLVERR,

    // clocks from the loop
    input  logic        REF,
    input  logic        DIV,

    // to the analog
    output logic        EN,
    output logic        SETTLE,
    output logic        HOLD,
    output logic [1:0]  STEP,
    output logic [5:0]  BAND,
    output logic [5:0]  ICP,
    output logic        PSEL_DIV,
    output logic [2:0]  S,

    // status
    output logic        LOCKED,
    output logic        IRQ
);

    `include "dahtex_trim.svh"

    localparam int CONFIG_WIDTH = 61;
    localparam int STATUS_WIDTH = 53;

    // resets
    logic pclk_rst_n, ref_rst_n, div_rst_n;

    dahtex_reset_sync pclk_reset (.clk(PCLK), .rst_n_async(PRESETn), .rst_n(pclk_rst_n));
    dahtex_reset_sync ref_reset  (.clk(REF),  .rst_n_async(PRESETn), .rst_n(ref_rst_n));
    dahtex_reset_sync div_reset  (.clk(DIV),  .rst_n_async(PRESETn), .rst_n(div_rst_n));

    // registers
    logic        reg_enable, reg_start_toggle, reg_manual, reg_psel;
    logic [5:0]  reg_manual_band;
    logic [5:0]  reg_manual_icp;
    logic [2:0]  reg_swallow;
    logic [11:0] reg_settle;
    logic [15:0] reg_floor_wait;
    logic [13:0] reg_trim;
    logic [STATUS_WIDTH-1:0] pclk_status;
    logic        pclk_ref_missing, pclk_ref_lost_toggle;

    dahtex_regs regs (
        .clk(PCLK), .rst_n(pclk_rst_n),
        .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE), .paddr(PADDR), .pwdata(PWDATA),
        .prdata(PRDATA), .pready(PREADY), .pslverr(PSLVERR),
        .enable(reg_enable), .start_toggle(reg_start_toggle), .manual(reg_manual),
        .manual_band(reg_manual_band), .manual_icp(reg_manual_icp),
        .psel_div(reg_psel), .swallow(reg_swallow), .settle_cycles(reg_settle),
        .floor_wait(reg_floor_wait), .trim(reg_trim),
        .status_state(pclk_status[52:50]), .status_band(pclk_status[49:44]),
        .status_icp(pclk_status[43:38]), .status_done_count(pclk_status[37:34]),
        .status_fail_count(pclk_status[33:30]), .status_loss_count(pclk_status[29:26]),
        .status_measured(pclk_status[25:10]), .status_search_count(pclk_status[9:0]),
        .ref_missing(pclk_ref_missing), .ref_lost_toggle(pclk_ref_lost_toggle), .irq(IRQ)
    );

    // configuration into the REF domain
    logic [CONFIG_WIDTH-1:0] ref_config;
    logic        ref_enable, ref_start_toggle, ref_start_seen, ref_manual, ref_psel;
    logic [5:0]  ref_manual_band;
    logic [5:0]  ref_manual_icp;
    logic [2:0]  ref_swallow;
    logic [11:0] ref_settle;
    logic [15:0] ref_floor_wait;
    logic [13:0] ref_trim;
    logic [4:0]  ref_divide;

    // With PCLK stopped the REF side keeps the last word it took.
    dahtex_bundle #(
        .WIDTH(CONFIG_WIDTH),
        .RESET_VALUE({1'b0, 1'b0, 1'b0, 6'd32, 6'd32, 1'b1, 3'd1, 12'd300, 16'd32768, TRIM_RESET})
    ) config_crossing (
        .src_clk(PCLK), .src_rst_n(pclk_rst_n),
        .src_data({reg_start_toggle, reg_enable, reg_manual, reg_manual_band, reg_manual_icp,
                   reg_psel, reg_swallow, reg_settle, reg_floor_wait, reg_trim}),
        .dst_clk(REF), .dst_rst_n(ref_rst_n), .dst_data(ref_config)
    );

    assign {ref_start_toggle, ref_enable, ref_manual, ref_manual_band, ref_manual_icp,
            ref_psel, ref_swallow, ref_settle, ref_floor_wait, ref_trim} = ref_config;
    assign ref_divide = (ref_psel ? 5'd24 : 5'd20) + {2'b00, ref_swallow};

    // REF's own edges, in Gray code for the watchdog
    logic [3:0] ref_edges, ref_gray;

    always_ff @(posedge REF or negedge ref_rst_n)
        if (!ref_rst_n) begin
            ref_edges      <= '0;
            ref_gray       <= '0;
            ref_start_seen <= 1'b0;
        end else begin
            ref_edges      <= ref_edges + 4'd1;
            ref_gray       <= (ref_edges + 4'd1) ^ ((ref_edges + 4'd1) >> 1);
            ref_start_seen <= ref_start_toggle;
        end

    // DIV domain
    logic [15:0] div_count;
    logic        div_ref_missing, div_ref_lost_toggle, div_ref_unanswered;
    logic        ref_lost_toggle, ref_lost_seen;

    dahtex_div_count counter (
        .div_clk(DIV), .div_rst_n(div_rst_n), .ref_clk(REF), .ref_rst_n(ref_rst_n),
        .count(div_count)
    );

    dahtex_watchdog watchdog (
        .div_clk(DIV), .div_rst_n(div_rst_n), .ref_gray(ref_gray), .answer_toggle(ref_lost_seen),
        .missing(div_ref_missing), .lost_toggle(div_ref_lost_toggle),
        .unanswered(div_ref_unanswered)
    );

    // reference loss into the REF and APB domains

    dahtex_sync ref_lost_sync (
        .clk(REF), .rst_n(ref_rst_n), .d(div_ref_lost_toggle), .q(ref_lost_toggle)
    );

    always_ff @(posedge REF or negedge ref_rst_n)
        if (!ref_rst_n) ref_lost_seen <= 1'b0;
        else            ref_lost_seen <= ref_lost_toggle;

    dahtex_sync pclk_missing_sync (
        .clk(PCLK), .rst_n(pclk_rst_n), .d(div_ref_missing), .q(pclk_ref_missing)
    );
    dahtex_sync pclk_lost_sync (
        .clk(PCLK), .rst_n(pclk_rst_n), .d(div_ref_lost_toggle), .q(pclk_ref_lost_toggle)
    );

    // sequencer and lock detector
    logic        lock_run, lock_locked, lock_lost;
    logic        seq_hold, seq_locked;
    logic [2:0]  seq_state;
    logic [3:0]  seq_done_count, seq_fail_count;
    logic [3:0]  seq_loss_count;
    logic [15:0] seq_measured;
    logic [9:0]  seq_search_count;

    dahtex_sequencer sequencer (
        .clk(REF), .rst_n(ref_rst_n),
        .enable(ref_enable), .manual(ref_manual), .manual_band(ref_manual_band),
        .manual_icp(ref_manual_icp), .divide(ref_divide), .settle_cycles(ref_settle),
        .floor_wait(ref_floor_wait),
        .start(ref_start_toggle != ref_start_seen), .ref_lost(ref_lost_toggle != ref_lost_seen),
        .trim(ref_trim),
        .div_count(div_count), .lock_run(lock_run), .locked(lock_locked), .lost(lock_lost),
        .enable_out(EN), .settle_out(SETTLE), .hold(seq_hold), .step(STEP), .band(BAND),
        .icp(ICP), .locked_out(seq_locked),
        .state(seq_state), .done_count(seq_done_count), .fail_count(seq_fail_count),
        .loss_count(seq_loss_count), .measured(seq_measured), .search_count(seq_search_count)
    );

    dahtex_lock_detect lock_detect (
        .clk(REF), .rst_n(ref_rst_n), .run(lock_run), .count(div_count),
        .locked(lock_locked), .lost(lock_lost)
    );

    // While REF is missing the loop is held at the common mode, so that the pump cannot run
    // the ring down to its floor. Both terms are flop outputs.
    assign HOLD = seq_hold || div_ref_missing;

    // LOCKED from the sequencer, low from a reference loss until the sequencer has taken it.
    // Both terms are flop outputs.
    assign LOCKED = seq_locked && !div_ref_unanswered;

    assign PSEL_DIV = ref_psel;
    assign S        = ref_swallow;

    // status into the APB domain
    dahtex_bundle #(
        .WIDTH(STATUS_WIDTH),
        .RESET_VALUE({3'd0, 6'd32, 6'd32, 4'd0, 4'd0, 4'd0, 16'd0, 10'd0})
    ) status_crossing (
        .src_clk(REF), .src_rst_n(ref_rst_n),
        .src_data({seq_state, BAND, ICP, seq_done_count, seq_fail_count, seq_loss_count,
                   seq_measured, seq_search_count}),
        .dst_clk(PCLK), .dst_rst_n(pclk_rst_n), .dst_data(pclk_status)
    );

endmodule
