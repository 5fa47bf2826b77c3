// Loop, search block, oscillator and always-on side around atigm_seq, with a protocol checker

`timescale 1ns/1ps

module atigm_seq_model #(
    parameter int SETTLE = 12,
    parameter int STATE_A = 4,
    parameter int STATE_B = 4
) (
    input  logic        en,
    input  logic        cal,
    input  logic        rng,
    input  logic [4:0]  pins,
    input  logic [15:0] out,
    output logic [4:0]  in,
    output logic        rst_n,
    output logic        done_pin,
    output logic        err_pin,
    output logic [4:0]  code_pin
);

    // sequencer lines, in the d_cosim vector's order
    logic run, open, steer, zero, strobe, chkopen, chkshort, srng, usepins, done, err;
    logic [4:0] scode;
    assign {run, open, steer, zero, strobe, chkopen, chkshort, srng, scode, usepins, done, err} = out;

    logic clk, cmp;
    assign in = {clk, rst_n, cal, rng, cmp};

    // trim array and loop term at 27 C, the behavioural model's defaults (fit on the extracted core)
    localparam real UNIT_A = 72.758 + 56.642 * 1.68;
    localparam real UNIT_B = 72.758 + 56.642 * 1.15;
    localparam real SWITCH_A = 755.25 / 78.40;
    localparam real SWITCH_B = 755.25 / 95.52;
    localparam int FIXED = 40;
    localparam real SHIM = 10.0;
    localparam real F0_LOW = 0.92509;
    localparam real F0_HIGH = 0.83006;
    localparam real POWER_LOW = 0.12192;
    localparam real POWER_HIGH = 0.13929;

    // search block
    localparam real CHORD = 0.0035;            // chord below the point gm
    localparam real THRESHOLD_SHARE = 0.0116;  // threshold resistor over R_ext
    localparam real CHORD_LOW = 1.75e-6;       // about I_ref/4 in each range
    localparam real CHORD_HIGH = 5.5e-6;
    localparam real OPEN_VOLTS = 1.7;          // an open rext in state A, near vdd
    localparam real OPEN_LIMIT = 0.9;          // chkopen: rxi above this in state A
    localparam real SHORT_OHMS = 2.0e3;        // chkshort: rext above this
    localparam real RESOLVE = 40.0;            // latch decision after strobe rises, ns

    // loop and always-on side, ns
    localparam real LOOP_SETTLE = 1800.0;
    localparam real KICK = 2000.0;
    localparam real ENABLE_DELAY = 20.0;
    localparam real OSC_START = 50.0;

    // the part
    real r_ext = 10.0e3;
    real process[2] = '{1.0, 1.0};
    bit rext_open = 0;
    bit open_held = 0;       // an open rext stays near vdd in state B too
    bit rext_short = 0;
    real period = 250.0;

    // what the checker saw
    int edges = 0;
    int decisions = 0;
    int rail_checks = 0;
    int violations = 0;
    string violation = "";
    real released = 0.0;
    real finished = 0.0;       // the first done after the reset

    function automatic real segment(input int weight, input real unit, input real on_ohms, input bit on);
        real conductance;
        conductance = 1.0 / (weight * unit + unit / SHIM);
        if (on) conductance += 1.0 / on_ohms;
        return 1.0 / conductance;
    endfunction

    function automatic real string_ohms(input int code, input real unit, input real on_ohms);
        string_ohms = FIXED * unit;
        for (int bit_index = 0; bit_index < 5; bit_index++)
            string_ohms += segment(1 << bit_index, unit, on_ohms, code[bit_index]);
    endfunction

    function automatic real rb(input int code, input int range);
        real string_a;
        string_a = string_ohms(code, UNIT_A, SWITCH_A);
        if (range == 0) return string_a;
        return 1.0 / (1.0 / string_a + 1.0 / (string_ohms(code, UNIT_B, SWITCH_B) + SWITCH_B));
    endfunction

    // gm R_B rises with R_B as the loop's inversion level falls
    function automatic real gm(input int code, input int range);
        real ratio;
        ratio = rb(code, range) / rb(16, range);
        if (range) gm = process[1] * F0_HIGH * (ratio ** POWER_HIGH) / rb(code, 1);
        else gm = process[0] * F0_LOW * (ratio ** POWER_LOW) / rb(code, 0);
    endfunction

    function automatic real target(input int range);
        target = (range ? 2.0 : 1.0) / r_ext;
    endfunction

    function automatic int nearest(input int range);
        real best, miss;
        nearest = 0;
        best = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            miss = gm(code, range) - target(range);
            if (miss < 0.0) miss = -miss;
            if (miss < best) begin
                best = miss;
                nearest = code;
            end
        end
    endfunction

    // the lowest code that the comparator passes, 31 if none
    function automatic int passing(input int range);
        passing = 31;
        for (int code = 31; code >= 0; code--)
            if (decide(code, range, 0, 0)) passing = code;
    endfunction

    function automatic real error_pct(input int code, input int range);
        error_pct = 100.0 * (gm(code, range) / target(range) - 1.0);
    endfunction

    // The threshold resistor scales with R_ext here, so a sweep of R_ext stands for parts whose gm
    // sits anywhere against a 10 kOhm resistor with its 116 Ohm.
    function automatic real rxi_ohms();
        rxi_ohms = (rext_short ? 0.0 : r_ext) + THRESHOLD_SHARE * r_ext;
    endfunction

    // chord current into nb, and into rext in state A
    function automatic real chord_amps(input int range);
        chord_amps = range ? CHORD_HIGH : CHORD_LOW;
    endfunction

    function automatic real rext_amps(input int range);
        rext_amps = range ? CHORD_HIGH / 2.0 : CHORD_LOW;
    endfunction

    // rxi in state A, and its step from state A to state B
    function automatic real rxi_volts(input int range);
        if (rext_open) return OPEN_VOLTS;
        rxi_volts = rext_amps(range) * rxi_ohms();
        if (rxi_volts > OPEN_VOLTS) rxi_volts = OPEN_VOLTS;
    endfunction

    function automatic real rxi_step(input int range);
        if (rext_open) return open_held ? 0.0 : OPEN_VOLTS;
        return rxi_volts(range);
    endfunction

    function automatic bit decide(input int code, input int range, input bit open_check, input bit short_check);
        real nb_step;
        if (open_check) return rxi_volts(range) > OPEN_LIMIT;
        if (short_check) return rxi_volts(range) > rext_amps(range) * SHORT_OHMS;
        nb_step = chord_amps(range) / (gm(code, range) * (1.0 - CHORD));
        decide = nb_step <= rxi_step(range);
    endfunction

    task automatic flag(input string text);
        violations++;
        if (violation == "") violation = $sformatf("%s at %0.3f us", text, $realtime / 1000.0);
    endtask

    task automatic clear();
        violations = 0;
        violation = "";
    endtask

    // always-on side: en buffer, start-up kick, reset, gates and code mux
    logic enbuf;
    logic kick_vcp;
    logic buffered;
    int wake = 0;
    int kick_end;
    always @(en) buffered <= #(ENABLE_DELAY) en;

    // the always-on side comes up unknown and settles to the pin, which gives the reset its edge
    initial begin
        #1;
        buffered = en;
    end

    // kick rises ahead of enbuf and falls after it, so rst_n never glitches
    always @(buffered) begin
        if (buffered) begin
            wake++;
            kick_vcp = 1'b1;
            enbuf = 1'b1;
            kick_end <= #(KICK) wake;
        end else begin
            enbuf = 1'b0;
            kick_vcp = 1'b0;
        end
    end
    always @(kick_end) if (kick_end == wake && enbuf) kick_vcp = 1'b0;
    assign rst_n = enbuf && !kick_vcp;

    logic pinned;
    logic loop_rng;
    logic [4:0] loop_code;
    assign pinned = !cal || !rst_n || usepins;
    assign loop_rng = pinned ? rng : srng;
    assign loop_code = pinned ? pins : scode;
    assign done_pin = rst_n && done;
    assign err_pin = rst_n && err;
    assign code_pin = rst_n ? loop_code : 5'd0;

    real changed = 0.0;
    always @(loop_rng or loop_code) changed = $realtime;

    bit searching = 0;
    always @(posedge rst_n) begin
        released = $realtime;
        searching = 1;
        decisions = 0;
        rail_checks = 0;
    end
    always @(posedge done_pin) begin
        if (searching) finished = $realtime;
        searching = 0;
        if ($realtime - changed < LOOP_SETTLE)
            flag($sformatf("done %0.0f ns after a code change", $realtime - changed));
        if ($realtime - released < LOOP_SETTLE)
            flag($sformatf("done %0.0f ns after the reset", $realtime - released));
    end

    // oscillator, off and low with run low
    initial clk = 1'b0;
    always begin
        wait (run === 1'b1);
        #(OSC_START);
        while (run === 1'b1) begin
            #(period / 2.0);
            if (run === 1'b1) begin
                clk = 1'b1;
                edges++;
            end
            #(period / 2.0);
            clk = 1'b0;
        end
    end
    always @(negedge run) clk = 1'b0;

    // comparator latch on pg's frozen code
    logic held_rng;
    logic [4:0] held_code;
    always @(posedge open) begin
        held_rng = loop_rng;
        held_code = loop_code;
        if ($realtime - changed < LOOP_SETTLE)
            flag($sformatf("switch opened %0.0f ns after a code change", $realtime - changed));
    end

    initial cmp = 1'b0;
    always @(posedge strobe) begin
        cmp = 1'bx;
        if (usepins !== 1'b0 || !cal) flag("decision with the trim pins in use");
        if ((chkopen || chkshort) && held_code != 5'd0 && held_code != 5'd31) flag("rail check off a rail code");
        decisions++;
        if (chkopen || chkshort) rail_checks++;
        #(RESOLVE);
        cmp = decide(held_code, held_rng, chkopen, chkshort);
    end

    // protocol, from the values of each cycle at the edge that ends it
    localparam int WINDOW = STATE_A + 1 + STATE_B + 1;
    logic [6:0] checks, held_checks;
    logic was_open = 1'b0;
    int position = 0;

    assign checks = {chkopen, chkshort, loop_rng, loop_code};

    always @(posedge clk) begin
        if (done === 1'b1) flag("clock running while done");
        if (chkopen && chkshort) flag("both rail checks at once");
        if (open) begin
            if (!was_open) begin
                position = 0;
                held_checks = checks;
            end
            position++;
            if (checks !== held_checks) flag("code or check changed with the switch open");
            if (position <= STATE_A) begin
                if (!(zero && !steer && !strobe)) flag($sformatf("state A cycle %0d wrong", position));
            end else if (position == STATE_A + 1) begin
                if (zero || steer || strobe) flag("cycle between the states wrong");
            end else if (position <= STATE_A + 1 + STATE_B) begin
                if (zero || !steer || strobe) flag($sformatf("state B cycle %0d wrong", position - STATE_A - 1));
            end else if (position == WINDOW) begin
                if (zero || !steer || !strobe) flag("strobe cycle wrong");
            end else begin
                flag("switch open too long");
            end
        end else begin
            if (was_open && position != WINDOW) flag($sformatf("decision of %0d cycles", position));
            if (steer || zero || strobe) flag("chord or comparator active with the switch closed");
        end
        was_open = open;
    end

    // the sequencer's own outputs in reset, ahead of the gates
    always @(negedge rst_n) begin
        #0.001;
        if (out !== 16'h0) flag($sformatf("outputs %b in reset", out));
        was_open = 1'b0;
    end

    always @(done or run) #0.001 if (done === 1'b1 && run === 1'b1) flag("run high while done");

endmodule
