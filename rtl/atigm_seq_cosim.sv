// Vector ports of atigm_seq for ngspice's d_cosim, whose first node of a vector is its MSB

`timescale 1ns/1ps

module atigm_seq_cosim #(
    parameter int SETTLE = 12,
    parameter int APPLY = 24,
    parameter int STATE_A = 4,
    parameter int STATE_B = 4
) (
    input  logic [4:0]  in,
    output logic [15:0] out
);

    atigm_seq #(.SETTLE(SETTLE), .APPLY(APPLY), .STATE_A(STATE_A), .STATE_B(STATE_B)) sequencer (
        .clk(in[4]),
        .rst_n(in[3]),
        .cal(in[2]),
        .rng(in[1]),
        .cmp(in[0]),
        .run(out[15]),
        .open(out[14]),
        .steer(out[13]),
        .zero(out[12]),
        .strobe(out[11]),
        .chkopen(out[10]),
        .chkshort(out[9]),
        .srng(out[8]),
        .scode(out[7:3]),
        .usepins(out[2]),
        .done(out[1]),
        .err(out[0])
    );

endmodule
