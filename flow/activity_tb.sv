// Switching activity and output signature of the sequencer over plain conversions
`timescale 1ns / 1ps

module sequencer_activity_tb;
    localparam real HalfPeriod = 488.28125;
    localparam int Conversions = 8;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b0;
    logic [15:0] lfsr = 16'hace1;
    logic [7:0] dac_code;
    logic [15:0] data;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset;
    logic cal_mode, loop_dac_fixed, ready, cal_busy;
    logic [63:0] signature = '0;
    string vcd;

    pyras_sequencer dut (
        .clk, .rst_n, .cal(1'b0), .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit,
        .sample_in, .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed,
        .data, .ready, .cal_busy
    );

    always #(HalfPeriod) clk = !clk;

    // Comparators
    // Each decides once a cycle on a pseudo-random bit: the loop comparator just after the
    // rising edge, the SAR comparator just after the falling edge.
    always @(posedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        #20 cmp_dsm = lfsr[0];
    end
    always @(negedge clk) #20 cmp_sar = lfsr[7];

    // Output signature
    // Every output is folded in 100 ns after each edge, so a run of the RTL and one of the routed
    // netlist can be compared.
    wire [33:0] outputs = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate,
                           integrator_reset, cal_mode, loop_dac_fixed, data, ready, cal_busy};
    always @(clk) if (rst_n) begin
        #100;
        if ((^outputs) === 1'bx) $fatal(1, "unknown output at %0t ns", $time);
        signature = signature * 64'd33 ^ 64'(outputs);
    end

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Record whole conversions from the first cycle 0
        repeat (64) @(posedge clk);
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(1, dut);
        end
        repeat (64 * Conversions) @(posedge clk);
        $dumpflush;
        #200 $display("signature = %h", signature);
        $finish;
    end
endmodule
