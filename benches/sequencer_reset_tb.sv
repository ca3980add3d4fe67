// Reset test of the sequencer: every output must be known during and after reset

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real Period = 976.5625;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b1;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;

    pyras_sequencer dut (
        .clk, .rst_n, .cal(1'b0), .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in,
        .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    wire [33:0] outputs = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset,
                           cal_mode, loop_dac_fixed, ready, cal_busy, data};

    int unknown_outputs = 0;
    int checks = 0;

    task automatic check(input string when);
        checks++;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", bit_index, when);
            end
    endtask

    always #(Period / 2.0) clk = ~clk;

    // Comparators toggle with a fixed pattern
    always @(posedge clk) cmp_sar <= ~cmp_sar;
    int seed = 7;
    always @(negedge clk) cmp_dsm <= $urandom(seed) & 1;

    // Power-up: reset goes from unknown to asserted
    initial begin
        #1 rst_n = 1'b0;
        #(Period / 4.0);
        check("in reset");
        repeat (2) @(posedge clk);
        #1 check("in reset, clocked");
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 3 * 64; cycle++) begin
            @(posedge clk);
            #1 check("after reset");
        end

        // Reset in the middle of a conversion
        repeat (23) @(posedge clk);
        #(Period / 3.0) rst_n = 1'b0;
        #1 check("in a second reset");
        #(Period) rst_n = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(negedge clk);
            #1 check("after the second reset");
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
