// APB register block on PCLK.
// It holds control, the divider setting, the settle and floor wait times, the pump-code trim
// and the interrupt enables, and shows the status that arrives from the REF domain. Loss of
// lock, reference loss and the end of each calibration (CAL_DONE, CAL_FAIL) are sticky until
// written with 1.
module dahtex_regs (
    input  logic        clk,
    input  logic        rst_n,

    // APB target
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [11:0] paddr,
    // verilator lint_off UNUSEDSIGNAL
    // Only the defined fields are stored, and the other bits of a write are dropped.
    input  logic [31:0] pwdata,
    // verilator lint_on UNUSEDSIGNAL
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // configuration
    output logic        enable,
    output logic        start_toggle,
    output logic        manual,
    output logic [5:0]  manual_band,
    output logic [5:0]  manual_icp,
    output logic        psel_div,
    output logic [2:0]  swallow,
    output logic [11:0] settle_cycles,
    output logic [15:0] floor_wait,
    output logic [13:0] trim,

    // status
    input  logic [2:0]  status_state,
    input  logic [5:0]  status_band,
    input  logic [5:0]  status_icp,
    input  logic [3:0]  status_done_count,
    input  logic [3:0]  status_fail_count,
    input  logic [3:0]  status_loss_count,
    input  logic [15:0] status_measured,
    input  logic [9:0]  status_search_count,
    input  logic        ref_missing,
    input  logic        ref_lost_toggle,
    output logic        irq
);

    `include "dahtex_trim.svh"

    localparam logic [9:0] CTRL       = 10'h000;
    localparam logic [9:0] DIVIDER    = 10'h001;
    localparam logic [9:0] SETTLE     = 10'h002;
    localparam logic [9:0] STATUS     = 10'h003;
    localparam logic [9:0] MEASURE    = 10'h004;
    localparam logic [9:0] IRQ_ENABLE = 10'h005;
    localparam logic [9:0] TRIM       = 10'h006;
    localparam logic [2:0] LOCKED     = 3'd5;

    logic [9:0]  word;
    logic        mapped, write;
    logic        locked, loss_of_lock, ref_lost, cal_done, cal_fail;
    logic [3:0]  irq_enable;
    logic [3:0]  loss_count_seen;
    logic        ref_lost_seen;
    logic [3:0]  done_seen, fail_seen;
    logic        new_loss, new_ref_lost, clear_status;

    assign word    = paddr[11:2];
    assign mapped  = paddr[1:0] == 2'b00 && word <= TRIM;
    assign write   = psel && penable && pwrite && mapped;
    assign pready  = 1'b1;
    assign pslverr = psel && penable && !mapped;

    // live status
    assign locked       = status_state == LOCKED && !ref_missing;
    assign new_loss     = status_loss_count != loss_count_seen
                          || (new_ref_lost && status_state == LOCKED);
    assign new_ref_lost = ref_lost_toggle != ref_lost_seen;
    assign clear_status = write && word == STATUS;
    assign irq          = |(irq_enable & {cal_fail, cal_done, ref_lost, loss_of_lock});

    // control, divider, settle and floor wait times, interrupt enables, trim
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable        <= 1'b0;
            start_toggle  <= 1'b0;
            manual        <= 1'b0;
            manual_band   <= 6'd32;
            manual_icp    <= 6'd32;
            psel_div      <= 1'b1;
            swallow       <= 3'd1;
            settle_cycles <= 12'd300;
            floor_wait    <= 16'd32768;
            irq_enable    <= '0;
            trim          <= TRIM_RESET;
        end else if (write) begin
            case (word)
                CTRL: begin
                    enable       <= pwdata[0];
                    start_toggle <= start_toggle ^ pwdata[1];
                    manual       <= pwdata[2];
                    manual_band  <= pwdata[13:8];
                    // ICP is never 0
                    manual_icp   <= pwdata[21:16] == 6'd0 ? 6'd1 : pwdata[21:16];
                end
                DIVIDER: begin
                    psel_div <= pwdata[0];
                    // S above 4 would give a wrong N, so it is stored as 4
                    swallow  <= pwdata[6:4] > 3'd4 ? 3'd4 : pwdata[6:4];
                end
                SETTLE: begin
                    settle_cycles <= pwdata[11:0];
                    floor_wait    <= pwdata[31:16];
                end
                IRQ_ENABLE: irq_enable <= pwdata[4:1];
                TRIM:       trim       <= pwdata[13:0];
                default: ;
            endcase
        end

    // sticky status, set ahead of clear
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            loss_of_lock    <= 1'b0;
            ref_lost        <= 1'b0;
            cal_done        <= 1'b0;
            cal_fail        <= 1'b0;
            loss_count_seen <= '0;
            ref_lost_seen   <= 1'b0;
            done_seen       <= '0;
            fail_seen       <= '0;
        end else begin
            loss_count_seen <= status_loss_count;
            ref_lost_seen   <= ref_lost_toggle;
            done_seen       <= status_done_count;
            fail_seen       <= status_fail_count;
            if (new_loss)
                loss_of_lock <= 1'b1;
            else if (clear_status && pwdata[1])
                loss_of_lock <= 1'b0;
            if (new_ref_lost)
                ref_lost <= 1'b1;
            else if (clear_status && pwdata[2])
                ref_lost <= 1'b0;
            if (status_done_count != done_seen)
                cal_done <= 1'b1;
            else if (clear_status && pwdata[3])
                cal_done <= 1'b0;
            if (status_fail_count != fail_seen)
                cal_fail <= 1'b1;
            else if (clear_status && pwdata[4])
                cal_fail <= 1'b0;
        end

    // read
    always_comb begin
        prdata = '0;
        if (psel && !pwrite && mapped) begin
            case (word)
                CTRL: begin
                    prdata[0]     = enable;
                    prdata[2]     = manual;
                    prdata[13:8]  = manual_band;
                    prdata[21:16] = manual_icp;
                end
                DIVIDER: begin
                    prdata[0]   = psel_div;
                    prdata[6:4] = swallow;
                end
                SETTLE: begin
                    prdata[11:0]  = settle_cycles;
                    prdata[31:16] = floor_wait;
                end
                STATUS: begin
                    prdata[0]     = locked;
                    prdata[1]     = loss_of_lock;
                    prdata[2]     = ref_lost;
                    prdata[3]     = cal_done;
                    prdata[4]     = cal_fail;
                    prdata[10:8]  = status_state;
                    prdata[21:16] = status_band;
                    prdata[29:24] = status_icp;
                end
                MEASURE: begin
                    prdata[15:0]  = status_measured;
                    prdata[25:16] = status_search_count;
                end
                IRQ_ENABLE:
                    prdata[4:1] = irq_enable;
                TRIM:
                    prdata[13:0] = trim;
                default: ;
            endcase
        end
    end

endmodule
