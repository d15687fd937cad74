// -----------------------------------------------------------------------------
// tb_bhal_lock_reset.sv  reset and unknown-output test of the lock controller
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bhal_lock_reset;

    localparam int  R          = 4;
    localparam int  M          = 4;
    localparam int  S          = 32;
    localparam int  LOCK_COUNT = 16;
    localparam int  STEP       = S + R + 2 * M + 1;
    localparam int  LOCK_LIMIT = 2000;
    localparam int  RUN_LIMIT  = 20000;
    localparam real PERIOD     = 1000.0;
    localparam real DECIDE     = 50.0;

    logic       CLK = 1'b0;
    logic       RSTN;
    logic       LOCK;
    logic [3:0] TRIM;
    logic       COMP;
    logic [7:0] CODE;
    logic       HOLD;
    logic       FLIP;
    logic       STROBE;
    logic       LOCKED;

    bhal_lock #(.R(R), .M(M), .S(S), .LOCK_COUNT(LOCK_COUNT)) dut (.*);

    // =========================================================================
    // Counts
    // =========================================================================

    string step_name = "start";
    int    failures  = 0;
    int    unknowns  = 0;
    int    samples   = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s at %.3f us", step_name, message, $realtime / 1000.0);
    endtask

    task automatic expect_idle(input string where);
        if (CODE !== {TRIM, 4'b0000} || HOLD !== 1'b1 || FLIP !== 1'b0 ||
            STROBE !== 1'b0 || LOCKED !== 1'b0)
            fail($sformatf("%s: outputs %h %b%b%b%b, expected %h with HOLD alone",
                           where, CODE, HOLD, FLIP, STROBE, LOCKED, {TRIM, 4'b0000}));
    endtask

    // =========================================================================
    // Clock, run limit and master model
    // =========================================================================

    logic clock_on   = 1'b0;
    int   half_ticks = 0;

    always begin
        #(PERIOD / 2);
        half_ticks++;
        if (clock_on) CLK = ~CLK;
        if (half_ticks >= 2 * RUN_LIMIT) begin
            fail($sformatf("run past %0d periods", RUN_LIMIT));
            $display("unknowns = %0d", unknowns);
            $display("failures = %0d", failures);
            $finish(0);
        end
    end

    // COMP is left floating until the first strobe, as a comparator that
    // has not yet decided would leave it.
    real target = 1.0;

    always @(posedge STROBE)
        COMP <= #(DECIDE) (24.0 + CODE[7:4]) * (256.0 + CODE[3:0]) / (31.0 * 256.0) > target;

    // =========================================================================
    // Unknown outputs
    // =========================================================================

    // Icarus 13.0 finds a concatenation unknown under $isunknown even when
    // every bit is known, so the outputs are gathered on a wire first.
    wire [11:0] outputs = {CODE, HOLD, FLIP, STROBE, LOCKED};

    // Every output is sampled on a grid of an eighth of a period, offset
    // from the clock edges, and at every change of an output.
    task automatic sample(input string when);
        samples++;
        if ($isunknown(outputs)) begin
            unknowns++;
            if (unknowns <= 20)
                $display("UNKNOWN %s: %s outputs %h %b%b%b%b at %.3f us", step_name, when,
                         CODE, HOLD, FLIP, STROBE, LOCKED, $realtime / 1000.0);
        end
    endtask

    initial begin
        #1;
        forever begin
            sample("grid");
            #(PERIOD / 8);
        end
    end

    always @(outputs)
        if ($realtime > 0.0) sample("change");

    // =========================================================================
    // Steps
    // =========================================================================

    task automatic edges_wait(input int count);
        repeat (count) @(posedge CLK);
        #(PERIOD / 4);
    endtask

    // The search starts on the second edge after a release and not before.
    task automatic expect_start(input string where);
        edges_wait(1);
        expect_idle($sformatf("one edge after %s", where));
        edges_wait(1);
        if (CODE !== 8'h80 || HOLD !== 1'b1 || LOCKED !== 1'b0)
            fail($sformatf("two edges after %s: CODE %h HOLD %b LOCKED %b, expected 80, 1, 0",
                           where, CODE, HOLD, LOCKED));
    endtask

    task automatic locked_wait();
        int waited = 0;
        while (LOCKED !== 1'b1 && waited < LOCK_LIMIT) begin
            @(posedge CLK);
            #1;
            waited++;
        end
        if (LOCKED !== 1'b1) fail($sformatf("no LOCKED within %0d periods", LOCK_LIMIT));
    endtask

    initial begin
        logic [7:0] frozen;
        logic [3:0] phases;

        // reset from time zero with no clock
        step_name = "power_up";
        RSTN   = 1'b0;
        LOCK   = 1'b1;
        TRIM   = 4'd6;
        COMP   = 1'bz;
        target = (24.0 + 9) * (256.0 + 6.5) / (31.0 * 256.0);
        #1;
        expect_idle("RSTN low from time zero");
        #(2 * PERIOD);
        LOCK = 1'b0;
        #(PERIOD / 2);
        LOCK = 1'b1;
        TRIM = 4'd3;
        #1;
        expect_idle("TRIM and LOCK moved with RSTN low");
        #(2 * PERIOD);
        RSTN = 1'b1;
        #(10 * PERIOD);
        expect_idle("released with no clock");
        $display("step %s: CODE %h over 14 periods with no clock", step_name, CODE);

        // clock late, then stopped in the first half of the third step
        step_name  = "clock_stop";
        clock_on   = 1'b1;
        expect_start("the clock started");
        edges_wait(2 * STEP + S + R + 1);
        clock_on = 1'b0;
        frozen   = CODE;
        phases   = {HOLD, FLIP, STROBE, LOCKED};
        if (phases !== 4'b0000) fail($sformatf("HOLD FLIP STROBE LOCKED %b where the clock stops", phases));
        #(20 * PERIOD);
        if (CODE !== frozen || {HOLD, FLIP, STROBE, LOCKED} !== phases)
            fail("outputs moved with the clock stopped");

        // LOCK low with no further edge
        LOCK = 1'b0;
        #1;
        expect_idle("LOCK dropped with the clock stopped");
        #(10 * PERIOD);
        expect_idle("ten periods later with the clock stopped");
        TRIM = 4'd12;
        #1;
        expect_idle("TRIM changed with the clock stopped");
        LOCK = 1'b1;
        #(10 * PERIOD);
        expect_idle("LOCK raised with the clock stopped");
        $display("step %s: stopped at %h, CODE %h on LOCK low with no edge", step_name, frozen, CODE);

        // the clock runs again and the loop locks
        step_name = "restart";
        clock_on  = 1'b1;
        expect_start("the clock restarted");
        locked_wait();
        $display("step %s: LOCKED at code %h", step_name, CODE);

        // RSTN pulses: 100 ns between edges, 300 ns over a rising edge and
        // 1 ns, each restarting the search
        step_name = "rstn_pulse";
        for (int pulse = 0; pulse < 3; pulse++) begin
            @(posedge CLK);
            #(pulse == 1 ? PERIOD - 150.0 : PERIOD / 4);
            RSTN = 1'b0;
            #(pulse == 2 ? 0.5 : 50.0);
            expect_idle($sformatf("in pulse %0d", pulse));
            #(pulse == 0 ? 50.0 : pulse == 1 ? 250.0 : 0.5);
            RSTN = 1'b1;
            #1;
            expect_idle($sformatf("after pulse %0d", pulse));
            expect_start($sformatf("pulse %0d", pulse));
            edges_wait(3 * STEP);
        end

        // RSTN pulse with the clock stopped, the outputs staying idle after it
        clock_on = 1'b0;
        #(5 * PERIOD);
        RSTN = 1'b0;
        #(PERIOD / 2);
        expect_idle("in a pulse with the clock stopped");
        RSTN = 1'b1;
        #(10 * PERIOD);
        expect_idle("after a pulse with the clock stopped");
        clock_on = 1'b1;
        expect_start("the clock restarted after a pulse");
        $display("step %s: four pulses, each restarting the search", step_name);

        // LOCK dropped inside the strobe period
        step_name = "strobe";
        @(posedge STROBE);
        #(PERIOD / 4);
        LOCK = 1'b0;
        #1;
        expect_idle("LOCK dropped with STROBE high");
        edges_wait(2);
        expect_idle("two edges with LOCK low");
        LOCK = 1'b1;
        expect_start("LOCK rose");
        edges_wait(STEP);
        $display("step %s: STROBE fell with LOCK", step_name);

        $display("%0d samples", samples);
        $display("unknowns = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
