// Self-trim sequencer of Atigm. Once the always-on side releases reset with cal = 1, it searches the
// trim code of both ranges from code 31 down, each trial clearing one more bit and keeping it cleared
// when the search block finds gm at or above the threshold. A search that ends at code 0 or 31 adds
// the open and shorted checks of rext, and a range that fails them uses the trim pins. The code of the
// pin's range is then applied and settled over APPLY cycles, longer than a trial's settling since it may
// change the range, done is raised and run stops the clock until rng changes,
// while with cal = 0 only the settling and done remain.

`timescale 1ns/1ps

module atigm_seq #(
    parameter int SETTLE = 12,
    // the final code's settling before done: a change of range steps the loop current by up to 3.4 times,
    // which took 3.2 us to come within 1 % at tt, 85 C, where 12 cycles were 3 us
    parameter int APPLY = 24,
    parameter int STATE_A = 4,
    parameter int STATE_B = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       rng,
    input  logic       cmp,
    output logic       run,
    output logic       open,
    output logic       steer,
    output logic       zero,
    output logic       strobe,
    output logic       chkopen,
    output logic       chkshort,
    output logic       srng,
    output logic [4:0] scode,
    output logic       usepins,
    output logic       done,
    output logic       err
);

    localparam int LONG_SETTLE = (APPLY > SETTLE) ? APPLY : SETTLE;
    localparam int LONG_STATE = (STATE_A > STATE_B) ? STATE_A : STATE_B;
    localparam int LONGEST = (LONG_SETTLE > LONG_STATE) ? LONG_SETTLE : LONG_STATE;
    localparam int COUNT_BITS = $clog2(LONGEST + 1);

    // phases of one step
    localparam logic [2:0] PHASE_START  = 3'd0;
    localparam logic [2:0] PHASE_SETTLE = 3'd1;
    localparam logic [2:0] PHASE_ZERO   = 3'd2;
    localparam logic [2:0] PHASE_HOLD   = 3'd3;
    localparam logic [2:0] PHASE_STEER  = 3'd4;
    localparam logic [2:0] PHASE_STROBE = 3'd5;
    localparam logic [2:0] PHASE_DONE   = 3'd6;

    // steps
    localparam logic [1:0] STEP_SEARCH = 2'd0;
    localparam logic [1:0] STEP_OPEN   = 2'd1;
    localparam logic [1:0] STEP_SHORT  = 2'd2;
    localparam logic [1:0] STEP_APPLY  = 2'd3;

    // Every flop of the sequencer is in this one record, and its reset value is all zeros, so a
    // bench can start the whole state by one hierarchical assignment to now.
    typedef struct packed {
        logic                  rng_meta;
        logic                  rng_sync;
        logic                  cal_mode;
        logic [2:0]            phase;
        logic [1:0]            step;
        logic [COUNT_BITS-1:0] count;
        logic                  range;
        logic [2:0]            position;
        logic [4:0]            code_low;
        logic [4:0]            code_high;
        logic                  err_low;
        logic                  err_high;
        logic                  open;
        logic                  steer;
        logic                  zero;
        logic                  strobe;
        logic                  chkopen;
        logic                  chkshort;
        logic                  srng;
        logic [4:0]            scode;
        logic                  usepins;
        logic                  done;
        logic                  err;
    } state_t;

    state_t now, next;

    function automatic logic [4:0] cleared(input logic [4:0] code, input logic [2:0] position);
        cleared = code & ~(5'd1 << position);
    endfunction

    function automatic logic [COUNT_BITS-1:0] cycles(input int length);
        cycles = COUNT_BITS'(length - 1);
    endfunction

    // settle the selected range's code, then done
    function automatic state_t apply(input state_t state, input logic mode);
        state_t result;
        result = state;
        result.step = STEP_APPLY;
        result.phase = PHASE_SETTLE;
        result.count = cycles(APPLY);
        result.srng = state.rng_sync;
        result.scode = state.rng_sync ? state.code_high : state.code_low;
        result.usepins = !mode || (state.rng_sync ? state.err_high : state.err_low);
        result.done = 1'b0;
        result.err = 1'b0;
        result.chkopen = 1'b0;
        result.chkshort = 1'b0;
        return result;
    endfunction

    // first trial of a range: code 31 with its top bit cleared
    function automatic state_t search(input state_t state, input logic range);
        state_t result;
        result = state;
        result.step = STEP_SEARCH;
        result.phase = PHASE_SETTLE;
        result.count = cycles(SETTLE);
        result.range = range;
        result.position = 3'd4;
        if (range) result.code_high = 5'd31;
        else result.code_low = 5'd31;
        result.srng = range;
        result.scode = cleared(5'd31, 3'd4);
        return result;
    endfunction

    function automatic state_t finish_range(input state_t state);
        return state.range ? apply(state, state.cal_mode) : search(state, 1'b1);
    endfunction

    logic [4:0] code, kept;
    logic rail;

    always @(*) begin
        code = now.range ? now.code_high : now.code_low;
        kept = cmp ? now.scode : code;
        rail = (kept == 5'd0) || (kept == 5'd31);

        next = now;
        next.rng_meta = rng;
        next.rng_sync = now.rng_meta;
        if (now.count != '0) next.count = now.count - 1'b1;

        case (now.phase)
            PHASE_START: begin
                next.cal_mode = cal;
                next = cal ? search(next, 1'b0) : apply(next, 1'b0);
            end

            PHASE_SETTLE: begin
                // An rng change while the final code settles applies the other range at once.
                if (now.step == STEP_APPLY && now.rng_sync != now.srng) begin
                    next = apply(next, now.cal_mode);
                end else if (now.count == '0) begin
                    if (now.step == STEP_APPLY) begin
                        next.phase = PHASE_DONE;
                        next.done = 1'b1;
                        next.err = now.srng ? now.err_high : now.err_low;
                    end else begin
                        next.phase = PHASE_ZERO;
                        next.count = cycles(STATE_A);
                        next.open = 1'b1;
                        next.zero = 1'b1;
                    end
                end
            end

            // state A, comparator zeroed
            PHASE_ZERO: if (now.count == '0) begin
                next.phase = PHASE_HOLD;
                next.zero = 1'b0;
            end

            PHASE_HOLD: begin
                next.phase = PHASE_STEER;
                next.count = cycles(STATE_B);
                next.steer = 1'b1;
            end

            // state B
            PHASE_STEER: if (now.count == '0) begin
                next.phase = PHASE_STROBE;
                next.strobe = 1'b1;
            end

            // cmp holds the latch's decision at the edge that ends strobe
            PHASE_STROBE: begin
                next.open = 1'b0;
                next.steer = 1'b0;
                next.strobe = 1'b0;
                next.phase = PHASE_SETTLE;
                next.count = cycles(SETTLE);
                case (now.step)
                    STEP_SEARCH: begin
                        if (now.range) next.code_high = kept;
                        else next.code_low = kept;
                        if (now.position != 3'd0) begin
                            next.position = now.position - 1'b1;
                            next.scode = cleared(kept, now.position - 1'b1);
                        end else if (rail) begin
                            next.step = STEP_OPEN;
                            next.scode = kept;
                            next.chkopen = 1'b1;
                        end else begin
                            next = finish_range(next);
                        end
                    end

                    STEP_OPEN: begin
                        if (now.range) next.err_high = cmp;
                        else next.err_low = cmp;
                        next.step = STEP_SHORT;
                        next.chkopen = 1'b0;
                        next.chkshort = 1'b1;
                    end

                    default: begin
                        if (now.range) next.err_high = now.err_high || !cmp;
                        else next.err_low = now.err_low || !cmp;
                        next.chkshort = 1'b0;
                        next = finish_range(next);
                    end
                endcase
            end

            PHASE_DONE: if (now.rng_sync != now.srng) next = apply(next, now.cal_mode);

            default: next = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) now <= '0;
        else now <= next;
    end

    // idle only in a true done state with the pin's range applied, so any other start state clocks
    logic idle;
    assign idle = now.done && now.phase == PHASE_DONE && now.srng == rng;

    assign run = rst_n && !idle;
    assign done = idle;
    assign err = idle && now.err;
    assign open = now.open;
    assign steer = now.steer;
    assign zero = now.zero;
    assign strobe = now.strobe;
    assign chkopen = now.chkopen;
    assign chkshort = now.chkshort;
    assign srng = now.srng;
    assign scode = now.scode;
    assign usepins = now.usepins;

endmodule
