// Comparator decisions as the sequencer takes them, one line an edge, for a replay in Icarus

`timescale 1ns / 1ps

module decision_recorder (
    input logic       clk,
    input logic       cmp_sar,
    input logic       cmp_dsm,
    input logic       calibrating,
    input logic [3:0] weight_index,
    input logic [1:0] pass_index,
    input logic [5:0] cycle
);

    integer file;

    initial file = $fopen("decisions.txt", "w");

    // Read before the sequencer's own flops move, so each line has the cycle that took the decision.
    // ngspice may end the run without closing the file, hence the flush.
    always @(posedge clk) begin
        $fwrite(file, "%b %0d %0d %0d rise %b\n", calibrating, weight_index, pass_index, cycle, cmp_sar);
        $fflush(file);
    end

    always @(negedge clk) begin
        $fwrite(file, "%b %0d %0d %0d fall %b\n", calibrating, weight_index, pass_index, cycle, cmp_dsm);
        $fflush(file);
    end

endmodule
