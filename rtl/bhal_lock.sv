// -----------------------------------------------------------------------------
// bhal_lock.sv  f0 lock controller: search, tracking and phases
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module bhal_lock #(
    parameter int R          = 4,
    parameter int M          = 4,
    parameter int S          = 32,
    parameter int LOCK_COUNT = 16
) (
    input  logic       CLK,
    input  logic       RSTN,
    input  logic       LOCK,
    input  logic [3:0] TRIM,
    input  logic       COMP,
    output logic [7:0] CODE,
    output logic       HOLD,
    output logic       FLIP,
    output logic       STROBE,
    output logic       LOCKED
);

    // A step is S settling periods and one measurement: R periods with HOLD,
    // M with FLIP low, M with FLIP high and the strobe period. FLIP stays high
    // through the strobe period, so that no switch of the master moves at the
    // edge where the comparator decides. A step with no code change to settle
    // starts its count at S.
    localparam int STEP        = S + R + 2 * M + 1;
    localparam int HOLD_END    = S + R;
    localparam int FLIP_START  = HOLD_END + M;
    localparam int TICK_WIDTH  = $clog2(STEP);
    localparam int COUNT_WIDTH = $clog2(LOCK_COUNT);

    // =========================================================================
    // Enable and its synchroniser
    // =========================================================================

    logic       enable;
    logic [1:0] sync;
    logic       run;
    logic       active;

    assign enable = RSTN & LOCK;

    always_ff @(posedge CLK or negedge enable)
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    assign run = sync[1];

    // The raw enable gates the outputs as well, so that they are known while
    // RSTN or LOCK is low even where a simulator has seen no edge on the
    // clear (inputs held low from time zero).
    assign active = run & enable;

    // =========================================================================
    // F reload tables
    // =========================================================================

    // Up from (c, 15), F is the lowest on c + 1 whose current lies above;
    // down from (c, 0), F is the highest on c - 1 whose current lies below.
    // I_T is proportional to (24 + c)(256 + F), and either move changes it by
    // at most one fine step of the lower coarse code. Entry 15 of the up
    // table and entry 0 of the down table are never used.

    function automatic logic [3:0] fine_up(input logic [3:0] c);
        case (c)
            4'd0, 4'd1, 4'd2:                  fine_up = 4'd5;
            4'd3, 4'd4, 4'd5:                  fine_up = 4'd6;
            4'd6, 4'd7, 4'd8:                  fine_up = 4'd7;
            4'd9, 4'd10, 4'd11, 4'd12, 4'd13:  fine_up = 4'd8;
            default:                           fine_up = 4'd9;
        endcase
    endfunction

    function automatic logic [3:0] fine_down(input logic [3:0] c);
        case (c)
            4'd0, 4'd1, 4'd2:                  fine_down = 4'd10;
            4'd3, 4'd4, 4'd5:                  fine_down = 4'd9;
            4'd6, 4'd7, 4'd8:                  fine_down = 4'd8;
            4'd9, 4'd10, 4'd11, 4'd12, 4'd13:  fine_down = 4'd7;
            default:                           fine_down = 4'd6;
        endcase
    endfunction

    // =========================================================================
    // Search, tracking and lock window
    // =========================================================================

    typedef enum logic [1:0] {COARSE, FINE, TRACK} mode_t;

    mode_t                  mode, mode_next;
    logic [1:0]             bit_index, bit_next;
    logic [3:0]             coarse, coarse_next;
    logic [3:0]             fine, fine_next;
    logic [TICK_WIDTH-1:0]  tick, tick_next;
    logic signed [1:0]      offset, offset_next;
    logic [COUNT_WIDTH-1:0] count, count_next;
    logic                   locked, locked_next;
    logic                   hold_q, flip_q, strobe_q;

    logic              decide;
    logic              settle;
    logic              pinned;
    logic [3:0]        trial;
    logic [3:0]        kept;
    logic signed [2:0] moved;

    // COMP is read only at the edge that ends the strobe period, a whole
    // period after the comparator latched, so it needs no synchroniser.
    assign decide = tick == TICK_WIDTH'(STEP - 1);
    assign trial  = 4'b0001 << bit_index;

    always_comb begin
        mode_next   = mode;
        bit_next    = bit_index;
        coarse_next = coarse;
        fine_next   = fine;
        offset_next = offset;
        count_next  = count;
        locked_next = locked;
        settle      = 1'b0;
        pinned      = 1'b0;
        kept        = 4'b0000;
        moved       = 3'sd0;

        if (decide) begin
            case (mode)

                // binary search of c with F at 0
                COARSE: begin
                    kept        = COMP ? coarse & ~trial : coarse;
                    coarse_next = kept | (trial >> 1);
                    settle      = 1'b1;
                    if (bit_index != 2'd0) begin
                        bit_next = bit_index - 2'd1;
                    end else begin
                        mode_next = FINE;
                        bit_next  = 2'd3;
                        fine_next = 4'b1000;
                    end
                end

                // binary search of F with c held
                FINE: begin
                    kept      = COMP ? fine & ~trial : fine;
                    fine_next = kept | (trial >> 1);
                    if (bit_index != 2'd0) begin
                        bit_next = bit_index - 2'd1;
                        settle   = 1'b1;
                    end else begin
                        mode_next = TRACK;
                        // A search that ends at F = 0 moves to the lowest
                        // current on the coarse code below that is not below
                        // (c, 0), so that F ends clear of its limits.
                        if (kept == 4'd0 && coarse != 4'd0) begin
                            coarse_next = coarse - 4'd1;
                            fine_next   = fine_down(coarse) + 4'd1;
                            settle      = 1'b1;
                        end
                    end
                end

                // one fine step a measurement
                default: begin
                    if (COMP) begin
                        if (fine != 4'd0) begin
                            fine_next = fine - 4'd1;
                        end else if (coarse != 4'd0) begin
                            coarse_next = coarse - 4'd1;
                            fine_next   = fine_down(coarse);
                            settle      = 1'b1;
                        end else begin
                            pinned = 1'b1;
                        end
                    end else begin
                        if (fine != 4'd15) begin
                            fine_next = fine + 4'd1;
                        end else if (coarse != 4'd15) begin
                            coarse_next = coarse + 4'd1;
                            fine_next   = fine_up(coarse);
                            settle      = 1'b1;
                        end else begin
                            pinned = 1'b1;
                        end
                    end

                    // The window counts tracking steps from its reference
                    // code. No step moves the current by more than one fine
                    // step, the reloads included, so the count holds across a
                    // coarse boundary. A step to two from the reference makes
                    // the code it left the new reference, which keeps a
                    // dither over three codes inside the window. A push
                    // against a code limit restarts the window, so LOCKED
                    // stays low while it lasts.
                    moved = offset + (COMP ? -3'sd1 : 3'sd1);
                    if (pinned) begin
                        offset_next = 2'sd0;
                        count_next  = '0;
                        locked_next = 1'b0;
                    end else if (moved > 3'sd1 || moved < -3'sd1) begin
                        offset_next = COMP ? -2'sd1 : 2'sd1;
                        count_next  = '0;
                        locked_next = 1'b0;
                    end else begin
                        offset_next = 2'(moved);
                        if (count == COUNT_WIDTH'(LOCK_COUNT - 1))
                            locked_next = 1'b1;
                        else
                            count_next = count + 1'b1;
                    end
                end

            endcase
        end

        if (!decide)
            tick_next = tick + 1'b1;
        else if (settle)
            tick_next = '0;
        else
            tick_next = TICK_WIDTH'(S);
    end

    always_ff @(posedge CLK or negedge run)
        if (!run) begin
            mode      <= COARSE;
            bit_index <= 2'd3;
            coarse    <= 4'b1000;
            fine      <= 4'b0000;
            tick      <= '0;
            offset    <= 2'sd0;
            count     <= '0;
            locked    <= 1'b0;
            hold_q    <= 1'b1;
            flip_q    <= 1'b0;
            strobe_q  <= 1'b0;
        end else begin
            mode      <= mode_next;
            bit_index <= bit_next;
            coarse    <= coarse_next;
            fine      <= fine_next;
            tick      <= tick_next;
            offset    <= offset_next;
            count     <= count_next;
            locked    <= locked_next;
            hold_q    <= tick_next < TICK_WIDTH'(HOLD_END);
            flip_q    <= tick_next >= TICK_WIDTH'(FLIP_START);
            strobe_q  <= tick_next == TICK_WIDTH'(STEP - 1);
        end

    // =========================================================================
    // Outputs
    // =========================================================================

    // With the enable low, CODE passes TRIM through without a clock edge.
    assign CODE   = active ? {coarse, fine} : {TRIM, 4'b0000};
    assign HOLD   = hold_q | ~active;
    assign FLIP   = flip_q & active;
    assign STROBE = strobe_q & active;
    assign LOCKED = locked & active;

endmodule
