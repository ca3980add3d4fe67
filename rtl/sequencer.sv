// Conversion sequencer of the Pyras converter.
//
// One conversion takes 64 clock cycles: the input is sampled, an 8-bit coarse SAR finds D_c,
// 32 integration cycles run the residue through a first-order loop whose bits E_j come from the
// loop comparator, the integrator output is sampled back onto the array and an 8-bit fine SAR
// converts it. The output sum applies the design weights in quarter LSB and is rounded once, and
// READY is high for one cycle. All outputs change on the rising clock edge, except the loop bit,
// which is taken from the loop comparator on the falling edge so that it steers the capacitor C_E
// in the same cycle's phase 2.

`timescale 1ns / 1ps

module pyras_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cal,
    input  logic        cmp_sar,
    input  logic        cmp_dsm,
    output logic [7:0]  dac_code,
    output logic        termination,
    output logic        loop_bit,
    output logic        sample_in,
    output logic        sample_vo,
    output logic        integrate,
    output logic        integrator_reset,
    output logic        cal_mode,
    output logic        loop_dac_fixed,
    output logic [15:0] data,
    output logic        ready,
    output logic        cal_busy
);

    // Cycle plan
    localparam int unsigned SampleFirst = 0;
    localparam int unsigned CoarseFirst = 2;
    localparam int unsigned IntegrateFirst = 10;
    localparam int unsigned IntegrateLast = 41;
    localparam int unsigned VoSampleFirst = 42;
    localparam int unsigned FineFirst = 44;
    localparam int unsigned OutputCycle = 52;

    // Design weights of the output sum, in quarter LSB
    // Integration subtracts the coarse level half a coarse LSB above the SAR threshold, so the
    // residue is centred on zero and the coarse code counts from 127. The fine code weighs
    // 256 / (32 G) = 1.5 LSB with G = 16/3.
    localparam int signed ZeroCode = 4 * 32768;
    localparam int signed CoarseWeight = 4 * 256;
    localparam int signed LoopWeight = 4 * 32;
    localparam int signed FineWeight = 6;
    localparam int signed CodeCentre = 127;

    logic [5:0] cycle;
    logic [7:0] sar_code;
    logic [7:0] trial_bit;
    logic [7:0] coarse_code;
    logic signed [6:0] loop_sum;
    logic loop_first;

    // The code returns to 0x80 on the falling edge of the first cycle of each sampling step. The
    // top plates are then held at VCM and the DAC is off, so no bottom plate moves while the top
    // plates float, and the V_o transfer starts from a near-balanced array.
    logic centre_hold;

    wire in_coarse = cycle >= CoarseFirst && cycle < IntegrateFirst;
    wire in_integration = cycle >= IntegrateFirst && cycle <= IntegrateLast;
    wire in_vo_sample = cycle == VoSampleFirst || cycle == VoSampleFirst + 1;
    wire in_fine = cycle >= FineFirst && cycle < OutputCycle;

    // Cycle counter
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) cycle <= '0;
        else cycle <= cycle + 6'd1;

    // SAR register, shared by the coarse and the fine step
    wire [7:0] decided_code = cmp_sar ? sar_code : (sar_code & ~trial_bit);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sar_code <= 8'h80;
            trial_bit <= 8'h80;
            coarse_code <= 8'h80;
        end else if (cycle == SampleFirst || cycle == VoSampleFirst) begin
            sar_code <= 8'h80;
            trial_bit <= 8'h80;
        end else if (in_coarse || in_fine) begin
            sar_code <= decided_code | (trial_bit >> 1);
            trial_bit <= trial_bit >> 1;
            if (cycle == IntegrateFirst - 1) coarse_code <= decided_code;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) centre_hold <= 1'b0;
        else centre_hold <= cycle == SampleFirst || cycle == VoSampleFirst;

    // Loop bits, E_1 forced to +1
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            loop_bit <= 1'b1;
            loop_sum <= '0;
            loop_first <= 1'b1;
        end else if (in_integration) begin
            loop_bit <= loop_first ? 1'b1 : cmp_dsm;
            loop_sum <= loop_sum + ((loop_first || cmp_dsm) ? 7'sd1 : -7'sd1);
            loop_first <= 1'b0;
        end else begin
            loop_bit <= 1'b1;
            if (cycle < IntegrateFirst) loop_sum <= '0;
            loop_first <= 1'b1;
        end

    // Output sum with design weights
    logic signed [20:0] quarter_sum;
    logic signed [18:0] rounded_sum;
    always_comb begin
        quarter_sum = 21'(ZeroCode)
            + 21'(CoarseWeight) * ($signed({13'd0, coarse_code}) - 21'(CodeCentre))
            + 21'(LoopWeight) * 21'(loop_sum)
            + 21'(FineWeight) * ($signed({13'd0, decided_code}) - 21'(CodeCentre));
        rounded_sum = 19'((quarter_sum + 21'sd2) >>> 2);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data <= '0;
            ready <= 1'b0;
        end else begin
            ready <= cycle == OutputCycle - 1;
            if (cycle == OutputCycle - 1)
                data <= rounded_sum < 0 ? 16'd0 : (rounded_sum > 19'sd65535 ? 16'hffff : rounded_sum[15:0]);
        end

    // Switch controls
    always_comb begin
        dac_code = centre_hold ? 8'h80 : (in_integration ? coarse_code : sar_code);
        termination = 1'b1;
        sample_in = cycle < CoarseFirst || in_integration;
        sample_vo = in_vo_sample;
        integrate = in_integration;
        integrator_reset = cycle < IntegrateFirst || cycle >= OutputCycle;
    end

    // Calibration is not built yet
    assign cal_mode = 1'b0;
    assign loop_dac_fixed = 1'b0;
    assign cal_busy = 1'b0;

endmodule
