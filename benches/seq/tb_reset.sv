// Reset test of atigm_seq: every output in reset, at release and after the first clock

`timescale 1ns/1ps

module tb_reset;

    localparam int CASES = 9;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b1;
    logic rng = 1'b0;
    logic cmp = 1'b0;
    logic [15:0] out;

    atigm_seq_cosim dut (.in({clk, rst_n, cal, rng, cmp}), .out(out));

    int cases = 0;
    int failures = 0;
    int unknowns = 0;

    // outputs that are x, z or not the expected value
    task automatic check(input string name, input logic [15:0] expected);
        int bad = 0;
        for (int index = 0; index < 16; index++)
            if (out[index] !== expected[index]) bad++;
        cases++;
        unknowns += bad;
        if (bad != 0) failures++;
        $display("%s %s: %0d bad of 16 outputs, %b against %b", bad ? "FAIL" : "PASS", name, bad, out, expected);
    endtask

    task automatic start(input string state);
        if (state == "x") dut.sequencer.now = 'x;
        else if (state == "zeros") dut.sequencer.now = '0;
        else if (state == "ones") dut.sequencer.now = '1;
        else $fatal(1, "no start state %s", state);
    endtask

    // run, then srng, scode 15 of the first trial
    localparam logic [15:0] RELEASED = 16'b1000_0000_0000_0000;
    localparam logic [15:0] FIRST_TRIAL = {1'b1, 6'b0, 1'b0, 5'd15, 3'b0};

    string states[3] = '{"x", "zeros", "ones"};

    initial begin
        $display("declared reset %0d", CASES);
        foreach (states[index]) begin
            // registers and inputs unknown ahead of the reset, and a clock during it
            rst_n = 1'bx;
            cal = 1'bx;
            rng = 1'bx;
            cmp = 1'bx;
            #10;
            start(states[index]);
            #10;
            $display("start %s: %b", states[index], out);
            rst_n = 1'b0;
            #10;
            repeat (3) begin
                clk = 1'b1;
                #10;
                clk = 1'b0;
                #10;
            end
            check({"reset_", states[index], "_in_reset"}, 16'h0);

            cal = 1'b1;
            rng = 1'b0;
            cmp = 1'b0;
            #10;
            rst_n = 1'b1;
            #10;
            check({"reset_", states[index], "_released"}, RELEASED);

            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
            clk = 1'b1;
            #10;
            clk = 1'b0;
            #10;
            check({"reset_", states[index], "_first_trial"}, FIRST_TRIAL);
        end

        $display("total reset cases %0d failures %0d unknowns %0d", cases, failures, unknowns);
        $finish;
    end

endmodule
