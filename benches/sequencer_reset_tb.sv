// Reset test of the sequencer: every output must be known during and after reset

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real Period = 976.5625;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b1;
    logic cal = 1'b0;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;

    pyras_sequencer dut (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in,
        .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    wire [33:0] outputs = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset,
                           cal_mode, loop_dac_fixed, ready, cal_busy, data};

    int unknown_outputs = 0;
    int checks = 0;
    int design_weight_misses = 0;

    task automatic check(input string when);
        checks++;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", bit_index, when);
            end
    endtask

    always #(Period / 2.0) clk = ~clk;

    // Conversions must resume after the last reset
    bit ready_seen = 1'b0;
    always @(posedge ready) ready_seen = 1'b1;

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

        // Reset in the middle of a calibration
        // A first calibration on the random comparators leaves weights far from the design values,
        // and a second one is cut off while bit 4 is measured.
        @(negedge clk) cal = 1'b1;
        do begin
            @(posedge clk);
            #1 check("in a calibration");
        end while (cal_busy !== 1'b1);
        cal = 1'b0;
        while (cal_busy === 1'b1) begin
            @(posedge clk);
            #1 check("in a calibration");
        end
        if (dut.weight_q[0] === 20'sd1024 || dut.weight_q[7] === 20'sd131072) begin
            design_weight_misses++;
            $display("the first calibration left a design weight, so the reset would not show");
        end
        @(negedge clk) cal = 1'b1;
        do begin
            @(posedge clk);
            #1 check("in a second calibration");
        end while (!(dut.weight_index == 4'd4 && dut.pass_index == 2'd2 && dut.cycle == 6'd20));
        ready_seen = 1'b0;
        #(Period / 3.0) rst_n = 1'b0;
        #1 check("in a reset during a calibration");
        for (int k = 0; k < 8; k++)
            if (dut.weight_q[k] !== 20'(1024 << k)) design_weight_misses++;
        if (dut.loop_dac_weight_q !== 20'sd8192) design_weight_misses++;
        if (cal_busy !== 1'b0 || dut.weight_index !== 4'd0 || dut.pass_index !== 2'd0) design_weight_misses++;
        cal = 1'b0;
        #(Period) rst_n = 1'b1;
        for (int cycle = 0; cycle < 2 * 64; cycle++) begin
            @(negedge clk);
            #1 check("after a reset during a calibration");
        end
        if (!ready_seen) design_weight_misses++;

        $display("checks = %0d", checks);
        $display("design_weight_misses = %0d", design_weight_misses);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
