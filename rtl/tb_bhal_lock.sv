// -----------------------------------------------------------------------------
// tb_bhal_lock.sv  self-checking testbench of the lock controller
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bhal_lock;

    localparam int  R          = 4;
    localparam int  M          = 4;
    localparam int  S          = 32;
    localparam int  LOCK_COUNT = 16;
    localparam int  SEARCH     = 8;                 // decisions of the binary search
    localparam int  MEASURE    = R + 2 * M + 1;     // periods of a tracking step
    localparam int  STEP       = S + MEASURE;       // periods of a step that settles
    localparam int  LOCK_LIMIT = 2000;              // periods from release to LOCKED
    localparam int  RUN_LIMIT  = 600000;            // periods of the whole run
    localparam int  CASES      = 14;
    localparam real PERIOD     = 1000.0;            // ns, 1 MHz
    localparam real DECIDE     = 50.0;              // ns, comparator delay after STROBE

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
    // Failure count and case log
    // =========================================================================

    string case_name    = "start";
    int    failures     = 0;
    int    case_start   = 0;
    int    cases_run    = 0;
    real   largest_step = 0.0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s at %.1f us", case_name, message, $realtime / 1000.0);
    endtask

    task automatic begin_case(input string name);
        case_name    = name;
        case_start   = failures;
        largest_step = 0.0;
    endtask

    task automatic end_case(input string figures);
        cases_run++;
        $display("case %s: %s, %0d failed", case_name, figures, failures - case_start);
    endtask

    // =========================================================================
    // Clock and run limit
    // =========================================================================

    // The limit counts half periods whether or not CLK toggles, so a case
    // that waits on a stopped clock still ends the run with a count.
    logic clock_on   = 1'b0;
    int   half_ticks = 0;

    always begin
        #(PERIOD / 2);
        half_ticks++;
        if (clock_on) CLK = ~CLK;
        if (half_ticks >= 2 * RUN_LIMIT) begin
            fail($sformatf("run past %0d periods, %0d of %0d cases ended",
                           RUN_LIMIT, cases_run, CASES));
            $display("failures = %0d", failures);
            $finish(0);
        end
    end

    // =========================================================================
    // Master model
    // =========================================================================

    // I_T / IREF set by a code, and one fine step there
    function automatic real current(input logic [7:0] code);
        return (24.0 + code[7:4]) / 31.0 * (1.0 + code[3:0] / 256.0);
    endfunction

    function automatic real fine_step(input logic [7:0] code);
        return (24.0 + code[7:4]) / 31.0 / 256.0;
    endfunction

    function automatic real code_current(input int coarse, input real fine);
        return (24.0 + coarse) / 31.0 * (1.0 + fine / 256.0);
    endfunction

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // The master's Gm follows the current, so COMP = 1 when it lies above
    // the target. The noise moves the threshold by up to noise fine steps.
    real    target = 1.0;
    real    noise  = 0.0;
    integer seed   = 7;

    always @(posedge STROBE) begin
        real dither;
        dither = noise * (2.0 * ($urandom(seed) / 4294967296.0) - 1.0);
        COMP <= #(DECIDE) current(CODE) > target + dither * fine_step(CODE);
    end

    // =========================================================================
    // Monitor
    // =========================================================================

    // The monitor samples every running period at the falling CLK edge. It
    // holds its own model of the phases, the binary search and the tracking
    // rules, and checks each decision against the law of the current.

    wire enabled = RSTN & LOCK;
    int  edges;

    always @(posedge CLK or negedge enabled)
        if (!enabled) edges = 0;
        else          edges++;

    logic       monitor_on   = 1'b0;
    logic       check_target = 1'b0;
    logic       check_fine   = 1'b0;
    int         pos          = -1;
    int         hold_len;
    int         decisions    = 0;
    int         periods;
    int         starts       = 0;
    int         search_period;
    int         lock_decision;
    int         lock_period;
    int         pushes;
    logic [3:0] expected_coarse;
    logic [3:0] expected_fine;
    logic [7:0] last_code;
    logic       last_locked;
    logic       last_strobe  = 1'b0;
    logic       step_failed;
    int         crossed_up[16];
    int         crossed_down[16];

    task automatic expect_idle(input string where);
        if (CODE !== {TRIM, 4'b0000} || HOLD !== 1'b1 || FLIP !== 1'b0 ||
            STROBE !== 1'b0 || LOCKED !== 1'b0)
            fail($sformatf("%s: outputs %h %b%b%b%b, expected %h with HOLD alone",
                           where, CODE, HOLD, FLIP, STROBE, LOCKED, {TRIM, 4'b0000}));
    endtask

    // one fine step of the lower coarse code of two
    function automatic real lower_step(input logic [7:0] a, input logic [7:0] b);
        return a[7:4] < b[7:4] ? fine_step(a) : fine_step(b);
    endfunction

    // expected code of the binary search, and the S wait that follows
    task automatic search_step(output logic settle);
        int  index;
        real start;
        settle = 1'b1;
        if (decisions <= 4) begin
            index = 4 - decisions;
            if (COMP) expected_coarse[index] = 1'b0;
            if (index > 0) expected_coarse[index - 1] = 1'b1;
            else           expected_fine = 4'b1000;
        end else begin
            index = SEARCH - decisions;
            if (COMP) expected_fine[index] = 1'b0;
            if (index > 0) begin
                expected_fine[index - 1] = 1'b1;
            end else if (expected_fine == 4'd0 && expected_coarse != 4'd0) begin
                // a search that ends at F = 0 moves to the coarse code below,
                // at the lowest current not below the one it ended on
                start = current({expected_coarse, 4'd0});
                if (CODE[7:4] != expected_coarse - 4'd1 || current(CODE) < start ||
                    current(CODE) - start >= fine_step(CODE))
                    fail($sformatf("search end %h moved to %h", {expected_coarse, 4'd0}, CODE));
                {expected_coarse, expected_fine} = CODE;
            end else begin
                settle = 1'b0;
            end
        end
        if (CODE !== {expected_coarse, expected_fine})
            fail($sformatf("search decision %0d gave %h, expected %h",
                           decisions, CODE, {expected_coarse, expected_fine}));
        {expected_coarse, expected_fine} = CODE;
    endtask

    // one tracking step: direction, size and the reload across a boundary
    task automatic track_step(output logic settle);
        logic       down;
        logic [7:0] previous;
        real        change;
        real        size;
        down     = COMP;
        previous = last_code;
        change   = current(CODE) - current(previous);
        size     = magnitude(change) / lower_step(previous, CODE);
        settle   = CODE[7:4] != previous[7:4];

        if (CODE == previous) begin
            if (down ? previous != 8'h00 : previous != 8'hff)
                fail($sformatf("code %h held away from a limit", previous));
            pushes++;
            if (LOCKED) fail($sformatf("LOCKED high while pushing at %h", previous));
        end else if (!settle) begin
            if (int'(CODE[3:0]) != int'(previous[3:0]) + (down ? -1 : 1))
                fail($sformatf("step %h to %h, decision %s", previous, CODE, down ? "down" : "up"));
        end else if (down ? previous[3:0] != 4'd0 || int'(CODE[7:4]) != int'(previous[7:4]) - 1
                          : previous[3:0] != 4'd15 || int'(CODE[7:4]) != int'(previous[7:4]) + 1) begin
            fail($sformatf("coarse move %h to %h, decision %s", previous, CODE, down ? "down" : "up"));
        end else begin
            if ((down ? -change : change) <= 0.0)
                fail($sformatf("current moved against the decision, %h to %h", previous, CODE));
            if (down) crossed_down[previous[7:4]]++;
            else      crossed_up[previous[7:4]]++;
        end

        // no step larger than one fine step, reloads included
        if (size > 1.0 + 1e-9)
            fail($sformatf("step %h to %h of %.2f fine steps", previous, CODE, size));
        if (size > largest_step) largest_step = size;
    endtask

    task automatic decide();
        logic settle;
        decisions++;
        if (decisions <= SEARCH) search_step(settle);
        else                     track_step(settle);
        hold_len = settle ? S + R : R;
        if (decisions == SEARCH) search_period = periods;
        if (LOCKED && decisions <= SEARCH) fail("LOCKED high during the search");
        if (LOCKED && !last_locked) begin
            lock_decision = decisions;
            lock_period   = periods;
        end
    endtask

    // one failure a step at most, so that a slip does not flood the log
    task automatic step_fail(input string message);
        if (!step_failed) fail(message);
        step_failed = 1'b1;
    endtask

    always @(negedge CLK) if (monitor_on) begin
        if (!enabled || edges < 2) begin
            expect_idle("held");
            pos = -1;
        end else begin
            if (pos < 0) begin
                starts++;
                pos             = 0;
                periods         = 0;
                decisions       = 0;
                hold_len        = S + R;
                expected_coarse = 4'b1000;
                expected_fine   = 4'b0000;
                lock_decision   = -1;
                lock_period     = -1;
                search_period   = -1;
                pushes          = 0;
                step_failed     = 1'b0;
                if (CODE !== 8'h80) fail($sformatf("search started at %h, not 80", CODE));
            end else begin
                periods++;
                if (last_strobe) begin
                    if (!step_failed && pos + 1 != hold_len + 2 * M + 1)
                        fail($sformatf("step of %0d periods, expected %0d", pos + 1, hold_len + 2 * M + 1));
                    pos         = 0;
                    step_failed = 1'b0;
                    decide();
                end else begin
                    pos++;
                    if (CODE !== last_code)
                        step_fail($sformatf("CODE moved inside a measurement, %h to %h", last_code, CODE));
                    if (LOCKED !== last_locked) step_fail("LOCKED moved inside a measurement");
                end
            end

            // phases of the step
            if ({HOLD, FLIP, STROBE} !== {pos < hold_len, pos >= hold_len + M, pos == hold_len + 2 * M})
                step_fail($sformatf("HOLD FLIP STROBE %b%b%b in period %0d of a step with HOLD %0d",
                                    HOLD, FLIP, STROBE, pos, hold_len));
            if (decisions < 4 && CODE[3:0] !== 4'd0) step_fail("F not 0 in the coarse search");

            // after LOCKED, against the target, once a measurement
            if (check_target && LOCKED === 1'b1 && pos == 0) begin
                if (magnitude(current(CODE) - target) > (1.0 + noise) * fine_step(CODE) * (1.0 + 1e-9))
                    fail($sformatf("code %h is %.2f fine steps from target %.5f",
                                   CODE, (current(CODE) - target) / fine_step(CODE), target));
                if (check_fine && (CODE[3:0] < 4'd1 || CODE[3:0] > 4'd14))
                    fail($sformatf("F ends at %0d, code %h", CODE[3:0], CODE));
            end
        end
        last_code   = CODE;
        last_locked = LOCKED;
        last_strobe = STROBE === 1'b1;
    end

    // =========================================================================
    // Stimulus
    // =========================================================================

    task automatic periods_wait(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // RSTN low over two edges, released a quarter period after an edge
    task automatic restart();
        RSTN = 1'b0;
        periods_wait(2);
        #(PERIOD / 4);
        RSTN = 1'b1;
    endtask

    // periods waited for LOCKED, or -1 past the limit
    task automatic locked_wait(input string where, output int waited);
        waited = 0;
        while (LOCKED !== 1'b1 && waited < LOCK_LIMIT) begin
            @(posedge CLK);
            #1;
            waited++;
        end
        if (LOCKED !== 1'b1) begin
            fail($sformatf("no LOCKED within %0d periods %s, target %.5f, code %h",
                           LOCK_LIMIT, where, target, CODE));
            waited = -1;
        end
        @(negedge CLK);
        #1;
    endtask

    // Locks to a target from a restart, and returns the periods from release
    // to LOCKED, or -1 past the limit.
    task automatic lock_to(input real level, output int lock_time);
        target = level;
        restart();
        locked_wait("after release", lock_time);
    endtask

    // past the decision that ends each measurement
    task automatic measurements_wait(input int count);
        repeat (count) @(negedge STROBE);
        #(PERIOD / 4);
    endtask

    // ------------------------------------------------------------------------
    // released with CLK missing: the trim passes through until the clock runs
    // ------------------------------------------------------------------------

    task automatic no_clock_case();
        int lock_time;
        begin_case("no_clock");
        clock_on   = 1'b0;
        monitor_on = 1'b0;
        RSTN       = 1'b0;
        TRIM       = 4'd5;
        #(5 * PERIOD);
        expect_idle("reset without a clock");
        RSTN = 1'b1;
        #(50 * PERIOD);
        expect_idle("released without a clock");
        TRIM = 4'd9;
        #1;
        expect_idle("TRIM changed without a clock");
        target     = code_current(3, 7.5);
        clock_on   = 1'b1;
        monitor_on = 1'b1;
        periods_wait(2);
        #(PERIOD / 4);
        if (CODE !== 8'h80) fail($sformatf("search did not start on the clock, CODE %h", CODE));
        locked_wait("after a late clock", lock_time);
        if (lock_time >= 0) lock_time += 2;
        measurements_wait(2);
        if (magnitude(current(CODE) - target) > fine_step(CODE))
            fail($sformatf("code %h after a late clock", CODE));
        end_case($sformatf("idle over 55 periods without a clock, LOCKED %0d periods after it started",
                           lock_time));
    endtask

    // ------------------------------------------------------------------------
    // normal sequence
    // ------------------------------------------------------------------------

    task automatic sequence_case();
        int lock_time;
        begin_case("sequence");
        lock_to(code_current(9, 4.5), lock_time);
        measurements_wait(4);
        if (search_period != SEARCH * STEP)
            fail($sformatf("search took %0d periods, expected %0d", search_period, SEARCH * STEP));
        if (lock_decision != SEARCH + LOCK_COUNT)
            fail($sformatf("LOCKED rose at decision %0d", lock_decision));
        if (magnitude(current(CODE) - target) > fine_step(CODE))
            fail($sformatf("code %h after the lock", CODE));
        end_case($sformatf("search %0d periods, LOCKED %0d periods after release, code %h",
                           search_period, lock_time, CODE));
    endtask

    // ------------------------------------------------------------------------
    // targets across every coarse boundary
    // ------------------------------------------------------------------------

    // F must end within 1 to 14 unless the target lies within a fine step
    // of an end of the code range.
    task automatic sweep_case(input string name, input real amplitude, input int per_code);
        int  lock_time;
        int  shortest = LOCK_LIMIT;
        int  longest  = 0;
        int  targets  = 0;
        real level;
        begin_case(name);
        noise        = amplitude;
        check_target = 1'b1;
        for (int coarse = 0; coarse <= 14; coarse++) begin
            for (int k = 0; k < per_code; k++) begin
                level = code_current(coarse, 0.0) + (k + 0.5) / per_code
                        * (code_current(coarse + 1, 0.0) - code_current(coarse, 0.0));
                check_fine = amplitude == 0.0 && level > code_current(0, 1.0)
                             && level < code_current(15, 14.0);
                TRIM = 4'(coarse + k);
                lock_to(level, lock_time);
                if (lock_time >= 0) begin
                    measurements_wait(24);
                    if (lock_time < shortest) shortest = lock_time;
                    if (lock_time > longest)  longest  = lock_time;
                end
                targets++;
            end
        end
        check_target = 1'b0;
        check_fine   = 1'b0;
        noise        = 0.0;
        end_case($sformatf("%0d targets, LOCKED %0d to %0d periods after release, largest step %.2f fine steps",
                           targets, shortest, longest, largest_step));
    endtask

    // ------------------------------------------------------------------------
    // target moved across each coarse boundary, up and then down
    // ------------------------------------------------------------------------

    // a quarter of a fine step a measurement
    task automatic target_move(input real level);
        real rate;
        while (target != level) begin
            @(negedge STROBE);
            rate = 0.25 * fine_step(CODE);
            if (magnitude(level - target) <= rate) target = level;
            else target += level > target ? rate : -rate;
        end
    endtask

    task automatic target_hold(input string where, input logic [3:0] coarse);
        measurements_wait(24);
        if (CODE[7:4] !== coarse || CODE[3:0] < 4'd1 || CODE[3:0] > 4'd14)
            fail($sformatf("code %h %s, expected coarse %0d with F within 1 to 14", CODE, where, coarse));
        if (magnitude(current(CODE) - target) > fine_step(CODE))
            fail($sformatf("code %h is %.2f fine steps from the target %s", CODE,
                           (current(CODE) - target) / fine_step(CODE), where));
        if (LOCKED !== 1'b1) fail($sformatf("LOCKED low %s", where));
    endtask

    // Up, tracking must leave (c, 15) for c + 1, and down it must leave
    // (c + 1, 0) for c, so each target lies three fine steps past the code
    // where the reload happens.
    task automatic sweep_tracking_case();
        int  lock_time;
        int  lowest  = 15;
        int  highest = 0;
        real above;
        real below;
        begin_case("sweep_tracking");
        for (int c = 0; c < 16; c++) begin
            crossed_up[c]   = 0;
            crossed_down[c] = 0;
        end
        for (int c = 0; c <= 14; c++) begin
            TRIM  = 4'(c);
            above = code_current(c, 15.0) + 3.0 * fine_step({4'(c + 1), 4'd0});
            below = code_current(c + 1, 0.0) - 3.0 * fine_step({4'(c), 4'd0});
            lock_to(code_current(c, 5.5), lock_time);
            target_move(above);
            target_hold($sformatf("up across %0d to %0d", c, c + 1), 4'(c + 1));
            if (CODE[3:0] < lowest)  lowest  = CODE[3:0];
            if (CODE[3:0] > highest) highest = CODE[3:0];
            target_move(below);
            target_hold($sformatf("down across %0d to %0d", c + 1, c), 4'(c));
            if (CODE[3:0] < lowest)  lowest  = CODE[3:0];
            if (CODE[3:0] > highest) highest = CODE[3:0];
        end
        for (int c = 0; c <= 14; c++)
            if (crossed_up[c] != 1 || crossed_down[c + 1] != 1)
                fail($sformatf("boundary of codes %0d and %0d crossed %0d times up and %0d down",
                               c, c + 1, crossed_up[c], crossed_down[c + 1]));
        end_case($sformatf("15 boundaries both ways, F ends within %0d to %0d, largest step %.2f fine steps",
                           lowest, highest, largest_step));
    endtask

    // ------------------------------------------------------------------------
    // slow drift through every boundary, up and then down
    // ------------------------------------------------------------------------

    task automatic drift_case();
        int  lock_time;
        int  measurements = 0;
        real rate;
        real error;
        real worst = 0.0;
        begin_case("drift");
        rate = 1.0 + 1.0 / (16.0 * 256.0);
        for (int c = 0; c < 16; c++) begin
            crossed_up[c]   = 0;
            crossed_down[c] = 0;
        end
        lock_to(code_current(0, 5.5), lock_time);
        measurements_wait(2);

        // The target moves a sixteenth of a fine step a measurement, and the
        // code follows within a fine step but for the S wait of a reload.
        for (int direction = 0; direction < 2; direction++) begin
            while (direction == 0 ? target < code_current(15, 10.0) : target > code_current(0, 5.5)) begin
                @(negedge STROBE);
                target = direction == 0 ? target * rate : target / rate;
                #(PERIOD / 4);
                error = magnitude(current(CODE) - target) / fine_step(CODE);
                if (error > worst) worst = error;
                if (error > 1.5)
                    fail($sformatf("code %h is %.2f fine steps from the drifting target", CODE, error));
                measurements++;
            end
        end
        measurements_wait(4);
        for (int c = 0; c <= 14; c++)
            if (crossed_up[c] == 0 || crossed_down[c + 1] == 0)
                fail($sformatf("boundary of codes %0d and %0d not crossed both ways", c, c + 1));
        end_case($sformatf("%0d measurements, 15 boundaries both ways, largest tracking error %.2f and step %.2f fine steps",
                           measurements, worst, largest_step));
    endtask

    // ------------------------------------------------------------------------
    // wander after LOCKED, then a jump that must drop LOCKED
    // ------------------------------------------------------------------------

    task automatic wander_case();
        int  lock_time;
        int  relocked;
        real lowest;
        real highest;
        real reference;
        begin_case("wander");
        noise = 0.4;
        lock_to(code_current(6, 5.2), lock_time);
        reference = current(CODE);
        lowest    = reference;
        highest   = reference;
        for (int k = 0; k < 64; k++) begin
            measurements_wait(1);
            if (current(CODE) < lowest)  lowest  = current(CODE);
            if (current(CODE) > highest) highest = current(CODE);
            if (magnitude(current(CODE) - target) > (1.0 + noise) * fine_step(CODE))
                fail($sformatf("code %h wandered %.2f fine steps from the target", CODE,
                               (current(CODE) - target) / fine_step(CODE)));
        end
        if (highest - lowest > 2.0 * fine_step(CODE) * (1.0 + 1e-9))
            fail($sformatf("wander of %.2f fine steps peak to peak", (highest - lowest) / fine_step(CODE)));
        if (LOCKED !== 1'b1) fail("LOCKED low at the end of the wander");
        noise = 0.0;

        target = code_current(6, 11.5);
        measurements_wait(3);
        if (LOCKED !== 1'b0) fail("LOCKED still high three measurements after a jump of six steps");
        locked_wait("after the jump", relocked);
        measurements_wait(2);
        if (magnitude(current(CODE) - target) > fine_step(CODE))
            fail($sformatf("code %h after the jump", CODE));
        end_case($sformatf("64 measurements after LOCKED, %.2f fine steps (%.2f%%) peak to peak, LOCKED again %0d periods after a jump",
                           (highest - lowest) / fine_step(CODE), 100.0 * (highest - lowest) / reference,
                           relocked));
    endtask

    // ------------------------------------------------------------------------
    // CLK stopped with FLIP high in the third step, then LOCK dropped
    // ------------------------------------------------------------------------

    task automatic clock_stop_case();
        int         lock_time;
        logic [7:0] frozen;
        logic [7:0] dropped;
        begin_case("clock_stop");
        TRIM   = 4'd11;
        target = code_current(10, 3.5);
        restart();
        periods_wait(2 + 2 * STEP + S + R + M + 1);
        #(PERIOD / 4);
        monitor_on = 1'b0;
        clock_on   = 1'b0;
        frozen     = CODE;
        if (FLIP !== 1'b1) fail("FLIP not high where the clock stops");
        #(20 * PERIOD);
        if (CODE !== frozen || FLIP !== 1'b1)
            fail("outputs moved with the clock stopped");
        LOCK = 1'b0;
        #1;
        expect_idle("LOCK dropped with the clock stopped");
        dropped = CODE;
        TRIM = 4'd2;
        #1;
        expect_idle("TRIM changed with the clock stopped");
        #(10 * PERIOD);
        LOCK = 1'b1;
        #(10 * PERIOD);
        expect_idle("LOCK raised with the clock stopped");
        starts     = 0;
        clock_on   = 1'b1;
        monitor_on = 1'b1;
        locked_wait("after the clock restarted", lock_time);
        measurements_wait(2);
        if (starts != 1) fail($sformatf("%0d searches after the clock restarted", starts));
        if (magnitude(current(CODE) - target) > fine_step(CODE))
            fail($sformatf("code %h after the clock restarted", CODE));
        end_case($sformatf("stopped at code %h, CODE %h on LOCK low with no edge, LOCKED %0d periods after the restart",
                           frozen, dropped, lock_time));
    endtask

    // ------------------------------------------------------------------------
    // LOCK low for three periods in the fine search
    // ------------------------------------------------------------------------

    task automatic lock_toggle_case();
        int lock_time;
        begin_case("lock_toggle");
        TRIM   = 4'd4;
        target = code_current(12, 9.5);
        restart();
        periods_wait(2 + 6 * STEP);
        #(PERIOD / 3);
        LOCK = 1'b0;
        #1;
        expect_idle("LOCK dropped in the search");
        periods_wait(3);
        starts = 0;
        #(PERIOD / 4);
        LOCK = 1'b1;
        locked_wait("after LOCK rose", lock_time);
        if (starts != 1) fail($sformatf("%0d searches after LOCK rose", starts));
        if (lock_decision != SEARCH + LOCK_COUNT)
            fail($sformatf("LOCKED at decision %0d after the toggle", lock_decision));
        end_case($sformatf("search restarted once, LOCKED %0d periods after LOCK rose", lock_time));
    endtask

    // ------------------------------------------------------------------------
    // RSTN pulses of 100 ns between edges and 300 ns over a rising edge
    // ------------------------------------------------------------------------

    task automatic rstn_pulse_case();
        int lock_time;
        int relocked;
        int first;
        begin_case("rstn_pulse");
        lock_to(code_current(4, 8.5), lock_time);
        for (int pulse = 0; pulse < 2; pulse++) begin
            @(posedge CLK);
            #(pulse == 0 ? PERIOD / 4 : PERIOD - 150.0);
            starts = 0;
            RSTN   = 1'b0;
            #50;
            expect_idle("in an RSTN pulse");
            #(pulse == 0 ? 50.0 : 250.0);
            RSTN = 1'b1;
            #1;
            expect_idle("after an RSTN pulse");
            locked_wait($sformatf("after pulse %0d", pulse), relocked);
            if (pulse == 0) first = relocked;
            if (starts != 1) fail($sformatf("%0d searches after pulse %0d", starts, pulse));
            if (lock_decision != SEARCH + LOCK_COUNT)
                fail($sformatf("LOCKED at decision %0d after pulse %0d", lock_decision, pulse));
        end
        end_case($sformatf("each pulse restarted the search, LOCKED %0d and %0d periods after them",
                           first, relocked));
    endtask

    // ------------------------------------------------------------------------
    // TRIM moves while locked, and only reaches CODE once LOCK falls
    // ------------------------------------------------------------------------

    task automatic trim_case();
        int         lock_time;
        logic [7:0] previous;
        logic [7:0] held;
        logic [7:0] dropped;
        begin_case("trim_locked");
        TRIM = 4'd3;
        lock_to(code_current(7, 6.5), lock_time);
        held = CODE;
        for (int step = 0; step < 6; step++) begin
            previous = CODE;
            TRIM     = 4'(5 * step + 1);
            #1;
            if (CODE !== previous) fail($sformatf("CODE moved with TRIM while locked, %h", CODE));
            measurements_wait(2);
            if (CODE[7:4] !== 4'd7 || LOCKED !== 1'b1)
                fail($sformatf("code %h, LOCKED %b after TRIM moved", CODE, LOCKED));
        end
        #(PERIOD / 3);
        LOCK = 1'b0;
        #1;
        expect_idle("LOCK dropped after the lock");
        TRIM = 4'd13;
        #1;
        expect_idle("TRIM changed with LOCK low");
        dropped = CODE;
        periods_wait(3);
        expect_idle("LOCK low over three edges");
        #(PERIOD / 4);
        starts = 0;
        LOCK   = 1'b1;
        periods_wait(4);
        if (starts != 1) fail("no search after LOCK rose");
        end_case($sformatf("code %h held over six TRIM values, CODE %h once LOCK fell", held, dropped));
    endtask

    // ------------------------------------------------------------------------
    // targets beyond each code limit, and one just inside the top
    // ------------------------------------------------------------------------

    task automatic limit_case(input string name, input real level, input logic [7:0] limit,
                              input logic locks);
        int lock_time;
        begin_case(name);
        target = level;
        restart();
        periods_wait(2 + SEARCH * STEP + 4);
        while (decisions < SEARCH + 2 * LOCK_COUNT + 8) begin
            @(negedge CLK);
            if (!locks && CODE != limit)
                fail($sformatf("code %h left the limit %h", CODE, limit));
            if (!locks && LOCKED !== 1'b0)
                fail("LOCKED high with the target beyond the limit");
        end
        if (!locks && pushes < 2 * LOCK_COUNT)
            fail($sformatf("%0d pushes at the limit", pushes));
        if (locks && LOCKED !== 1'b1) fail("LOCKED low with the target inside the limit");
        end_case($sformatf("code %h over %0d decisions, %0d pushes, LOCKED %b",
                           CODE, decisions - SEARCH, pushes, LOCKED));
    endtask

    // =========================================================================
    // Run
    // =========================================================================

    initial begin
        RSTN = 1'b0;
        LOCK = 1'b1;
        TRIM = 4'd7;
        COMP = 1'b0;
        #(3 * PERIOD);

        no_clock_case();
        sequence_case();
        sweep_case("sweep", 0.0, 12);
        sweep_case("noise", 0.3, 2);
        sweep_tracking_case();
        drift_case();
        wander_case();
        clock_stop_case();
        lock_toggle_case();
        rstn_pulse_case();
        trim_case();
        limit_case("limit_high", code_current(15, 15.0) * 1.01, 8'hff, 1'b0);
        limit_case("limit_low", code_current(0, 0.0) * 0.99, 8'h00, 1'b0);
        limit_case("limit_inside", code_current(15, 14.5), 8'hff, 1'b1);

        if (cases_run != CASES) fail($sformatf("%0d of %0d cases ended", cases_run, CASES));
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
