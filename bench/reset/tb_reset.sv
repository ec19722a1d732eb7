// Reset test of dahtex_ctrl: every output bit is checked for X and Z
`timescale 1ns / 1ps

module tb_reset;

    logic        PCLK = 1'b0, PRESETn = 1'b1;
    logic        PSEL = 1'b0, PENABLE = 1'b0, PWRITE = 1'b0;
    logic [11:0] PADDR = '0;
    logic [31:0] PWDATA = '0;
    logic        REF = 1'b0, DIV = 1'b0;
    wire  [31:0] PRDATA;
    wire         PREADY, PSLVERR, EN, SETTLE, HOLD, PSEL_DIV, LOCKED, IRQ;
    wire  [1:0]  STEP;
    wire  [5:0]  BAND;
    wire  [5:0]  ICP;
    wire  [2:0]  S;

    dahtex_ctrl dut (.*);

    // Icarus cannot take a case over a string, so the scenario is chosen by number.
    int    scenario_number;
    string scenario;
    bit    ref_running;
    bit    counting = 1'b0;
    int    checks = 0;
    int    ref_edges = 0;

    // 100 MHz PCLK always, 250 MHz REF when the scenario runs it, DIV still
    always #5 PCLK = ~PCLK;
    always #2 if (ref_running) REF = ~REF;

    // REF's edges from the fall of PRESETn on
    always @(posedge REF or negedge REF)
        if (counting) ref_edges++;

    task automatic check_bits(input string name, input logic [31:0] value, input int width,
                              input string moment);
        for (int i = 0; i < width; i++) begin
            if (value[i] !== 1'b0 && value[i] !== 1'b1)
                $display("unknown %s[%0d] in %s, %s", name, i, scenario, moment);
        end
        checks++;
    endtask

    task automatic check_outputs(input string moment);
        check_bits("PRDATA", PRDATA, 32, moment);
        check_bits("PREADY", {31'd0, PREADY}, 1, moment);
        check_bits("PSLVERR", {31'd0, PSLVERR}, 1, moment);
        check_bits("EN", {31'd0, EN}, 1, moment);
        check_bits("SETTLE", {31'd0, SETTLE}, 1, moment);
        check_bits("HOLD", {31'd0, HOLD}, 1, moment);
        check_bits("STEP", {30'd0, STEP}, 2, moment);
        check_bits("BAND", {26'd0, BAND}, 6, moment);
        check_bits("ICP", {26'd0, ICP}, 6, moment);
        check_bits("PSEL_DIV", {31'd0, PSEL_DIV}, 1, moment);
        check_bits("S", {29'd0, S}, 3, moment);
        check_bits("LOCKED", {31'd0, LOCKED}, 1, moment);
        check_bits("IRQ", {31'd0, IRQ}, 1, moment);
    endtask

    // APB read, checked in its access phase
    task automatic read_and_check(input logic [11:0] address, input string moment);
        @(posedge PCLK);
        PSEL  <= 1'b1;
        PADDR <= address;
        @(posedge PCLK);
        PENABLE <= 1'b1;
        #1 check_outputs(moment);
        @(posedge PCLK);
        PSEL    <= 1'b0;
        PENABLE <= 1'b0;
    endtask

    initial begin
        if (!$value$plusargs("scenario=%d", scenario_number)) begin
            $display("error: no +scenario given");
            $finish;
        end
        if (scenario_number == 0) begin
            scenario = "ref-running";
            ref_running = 1'b1;
            REF = 1'b0;
        end else if (scenario_number == 1) begin
            scenario = "ref-still-low";
            ref_running = 1'b0;
            REF = 1'b0;
        end else if (scenario_number == 2) begin
            scenario = "ref-still-high";
            ref_running = 1'b0;
            REF = 1'b1;
        end else begin
            $display("error: unknown scenario %0d", scenario_number);
            $finish;
        end

        // A reset that starts low never fires an asynchronous reset in simulation, so PRESETn
        // falls from high.
        #3 PRESETn = 1'b0;
        counting = 1'b1;

        // during reset
        #40 check_outputs("during reset");

        // after release, idle and then reading every register
        @(negedge PCLK) PRESETn = 1'b1;
        #200 check_outputs("after release");
        read_and_check(12'h000, "reading CTRL");
        read_and_check(12'h004, "reading DIVIDER");
        read_and_check(12'h008, "reading SETTLE");
        read_and_check(12'h00c, "reading STATUS");
        read_and_check(12'h010, "reading MEASURE");
        read_and_check(12'h014, "reading IRQ_ENABLE");
        read_and_check(12'h018, "reading TRIM");
        read_and_check(12'h7f0, "reading an unmapped address");
        #100 check_outputs("at the end");

        $display("ref edges %s, %0d", scenario, ref_edges);
        $display("done %s, %0d checks", scenario, checks);
        $finish;
    end

endmodule
