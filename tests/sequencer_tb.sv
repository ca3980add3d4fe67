// Sequencer testbench around an ideal, noiseless converter core

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real Period = 976.5625;
    localparam real Vref = 1.2;
    localparam real CoarseLsb = 2.0 * Vref / 256.0;
    localparam real Gain = 16.0 / 3.0;
    localparam real LoopStep = 4.0 * CoarseLsb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b0;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;

    pyras_sequencer dut (
        .clk, .rst_n, .cal(1'b0), .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in,
        .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    always #(Period / 2.0) clk = ~clk;

    // Ideal core
    real vin = 0.0;
    real sampled = 0.0;
    real vo = 0.0;

    function automatic real dac_level(input logic [7:0] code, input int termination);
        return (Vref / 256.0) * (2.0 * code - 255.0 + termination);
    endfunction

    always @(posedge clk) begin
        #1;
        cmp_dsm = vo > 0.0;
        if (sample_in) sampled = vin;
        if (sample_vo) sampled = vo;
    end

    always @(negedge clk) begin
        #2;
        if (integrator_reset) vo = 0.0;
        if (integrate)
            vo = vo + Gain * (sampled - dac_level(dac_code, 1) - (loop_bit ? LoopStep : -LoopStep));
        else
            cmp_sar = sampled > dac_level(dac_code, 0);
    end

    // Checks
    int failures = 0;
    int unknowns = 0;
    int conversions = 0;

    task automatic convert(input real v);
        int expected;
        vin = v;
        @(posedge ready);
        @(posedge ready);
        #1;
        expected = $rtoi($floor(v / (2.0 * Vref / 65536.0) + 32768.5));
        if (expected > 65535) expected = 65535;
        if (expected < 0) expected = 0;
        conversions++;
        if ($isunknown(data) || data > expected + 1 || data + 1 < expected) begin
            failures++;
            $display("miss: v = %f V, code %0d, expected %0d", v, data, expected);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        // Icarus 13's $isunknown misreads some concatenations, so the reduction XOR is used
        if ((^{dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode,
               loop_dac_fixed, data, ready, cal_busy}) === 1'bx) unknowns++;

        convert(0.0);
        convert(0.45 * 2.0 * Vref);
        convert(-0.45 * 2.0 * Vref);
        for (int i = 0; i < 64; i++) convert((($urandom_range(0, 20000) / 10000.0) - 1.0) * 0.98 * Vref);
        convert(CoarseLsb * 0.5);
        convert(-CoarseLsb * 0.5 + 1e-6);
        convert(Vref);
        convert(-Vref);

        $display("conversions = %0d", conversions);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(Period * 64 * 200);
        $display("failures = timeout");
        $finish;
    end

endmodule
