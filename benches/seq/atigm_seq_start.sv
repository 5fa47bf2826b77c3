// atigm_seq_cosim for d_cosim with its registers started at all zeros (+start_zeros) or all ones (+start_ones)

`timescale 1ns/1ps

module atigm_seq_start (
    input  logic [4:0]  in,
    output logic [15:0] out
);

    atigm_seq_cosim cosim (.in(in), .out(out));

    // The plusargs carry no "=", because ngspice reads one inside sim_args as a parameter. The state
    // is set at time 0, so a reset from the bridges at 0 V clears it at once.
    initial begin
        if ($test$plusargs("start_zeros") == $test$plusargs("start_ones"))
            $fatal(1, "give one of +start_zeros, +start_ones");
        if ($test$plusargs("start_zeros")) begin
            cosim.sequencer.now = '0;
            $display("atigm_seq_start: registers started at zeros");
        end else begin
            cosim.sequencer.now = '1;
            $display("atigm_seq_start: registers started at ones");
        end
    end

endmodule
