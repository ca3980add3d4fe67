// Conversion and calibration sequencer of the Pyras converter.
//
// A conversion takes 64 clock cycles: the input is sampled, an 8-bit coarse SAR finds D_c, 32
// integration cycles run the residue through a first-order loop whose bits E_j come from the loop
// comparator, the integrator output is sampled back onto the array and an 8-bit fine SAR converts
// it, and the stored weights sum the three parts, rounded once. A rising edge of CAL runs a
// foreground calibration of 36 conversions that measure bits 0 to 7 and C_E from the LSB up, each
// four times with its two code sets exchanged in every other conversion, so that offsets cancel. The
// new weights are loaded when the last one ends, and reset restores the design weights.
//
// A bench wrapper starts a calibration at step (w, p) by holding CAL high through reset and
// assigning weight_index = w and pass_index = p after reset. The calibration then begins at cycle 0
// of the second conversion, 64 cycles after reset, and moves on from that step. To skip the plain
// first conversion, the wrapper can also set calibrating = 1 during cycle 0 after reset, before the
// falling edge; that cycle then keeps its conversion controls (SAMPIN high, CAL low), which the
// reset through SAMPVO in cycle 1 overrides.

`timescale 1ns / 1ps

// The module keeps the name that the benches and the d_cosim wrapper instantiate
/* verilator lint_off DECLFILENAME */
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
    localparam logic [5:0] SampleFirst = 6'd0;
    localparam logic [5:0] CoarseFirst = 6'd2;
    localparam logic [5:0] IntegrateFirst = 6'd10;
    localparam logic [5:0] LoopDacFirst = 6'd34;
    localparam logic [5:0] IntegrateLast = 6'd41;
    localparam logic [5:0] VoSampleFirst = 6'd42;
    localparam logic [5:0] FineFirst = 6'd46;
    localparam logic [5:0] OutputCycle = 6'd54;
    localparam logic [5:0] LastCycle = 6'd63;

    // Calibration steps
    localparam logic [3:0] LoopDacIndex = 4'd8;
    localparam logic [1:0] LastPass = 2'd3;

    // Weights in quarter LSB
    // The termination unit is the reference of the calibration and is never measured. The design
    // values give the plain sum 256·(D_c − 127) + 32·ΣE + 1.5·(D_f − 127).
    localparam int WeightBits = 20;
    localparam logic signed [WeightBits-1:0] TerminationWeight = 20'sd1024;
    localparam logic signed [WeightBits-1:0] LoopDacWeight = 20'sd8192;
    localparam logic signed [31:0] ZeroCode = 32'sd32768;
    localparam logic signed [31:0] FineWeight = 32'sd6;
    localparam logic signed [31:0] CodeCentre = 32'sd127;

    logic [5:0] cycle;
    logic [7:0] sar_code;
    logic [7:0] trial_bit;
    logic [7:0] coarse_code;
    logic signed [6:0] loop_sum;
    logic loop_first;

    logic cal_previous;
    logic cal_request;
    logic calibrating;
    logic [3:0] weight_index;
    logic [1:0] pass_index;
    // Read by benches through the hierarchy
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [15:0] reading_q;
    /* verilator lint_on UNUSEDSIGNAL */
    logic signed [17:0] exchange_sum_q;
    logic signed [WeightBits-1:0] weight_base_q;
    logic signed [WeightBits-1:0] calibrated_q [0:7];
    logic signed [WeightBits-1:0] calibrated_loop_dac_q;
    logic signed [WeightBits-1:0] weight_q [0:7];
    logic signed [WeightBits-1:0] loop_dac_weight_q;

    function automatic logic in_integration_at(input logic [5:0] at, input logic loop_dac_step);
        return at >= (loop_dac_step ? LoopDacFirst : IntegrateFirst) && at <= IntegrateLast;
    endfunction

    // Switch controls at a given cycle: {SAMPIN, SAMPVO, INT, RST, CAL, ECAL}
    function automatic logic [5:0] controls_at(input logic [5:0] at, input logic calibration,
                                               input logic loop_dac_step);
        logic integration;
        integration = in_integration_at(at, calibration && loop_dac_step);
        return {!calibration && (at < CoarseFirst || integration),
                (at >= VoSampleFirst && at < FineFirst) || (calibration && at < CoarseFirst),
                integration,
                !integration && (at < VoSampleFirst || at >= OutputCycle),
                calibration,
                calibration && loop_dac_step && integration};
    endfunction

    // Code sets of one weight, {D7..D0, T, E}
    // Bits above the measured one hold the centre code 0x80. Set A has the measured bit high and
    // every unit below it low; set B is the opposite, so both have the same nominal value. For C_E
    // the sets are C_E against bit 3, T low.
    function automatic logic [9:0] code_set(input logic [3:0] weight, input logic set_b);
        logic [7:0] measured;
        logic [7:0] above;
        if (weight >= LoopDacIndex)
            return set_b ? {8'h88, 1'b0, 1'b0} : {8'h80, 1'b0, 1'b1};
        measured = 8'd1 << weight[2:0];
        above = 8'h80 & ~((measured << 1) - 8'd1);
        return set_b ? {above | (measured - 8'd1), 1'b1, 1'b1} : {above | measured, 1'b0, 1'b1};
    endfunction

    wire loop_dac_step = weight_index == LoopDacIndex;
    logic [7:0] phase1_code, phase2_code;
    logic phase1_termination, phase2_termination, phase1_loop_bit, phase2_loop_bit;
    assign {phase1_code, phase1_termination, phase1_loop_bit} = code_set(weight_index, pass_index[0]);
    assign {phase2_code, phase2_termination, phase2_loop_bit} = code_set(weight_index, !pass_index[0]);

    wire in_coarse = cycle >= CoarseFirst && cycle < IntegrateFirst && !calibrating;
    wire in_integration = in_integration_at(cycle, calibrating && loop_dac_step);
    wire in_fine = cycle >= FineFirst && cycle < OutputCycle;

    // Next cycle and calibration step
    wire [5:0] cycle_next = cycle + 6'd1;
    wire cal_rise = cal && !cal_previous;
    wire last_step = loop_dac_step && pass_index == LastPass;
    wire cal_start = cycle == LastCycle && !calibrating && (cal_request || cal_rise);
    wire cal_end = cycle == LastCycle && calibrating && last_step;

    logic calibrating_next;
    logic [3:0] weight_index_next;
    logic [1:0] pass_index_next;

    always_comb begin
        calibrating_next = calibrating;
        weight_index_next = weight_index;
        pass_index_next = pass_index;
        if (cal_start) begin
            calibrating_next = 1'b1;
        end else if (cal_end) begin
            calibrating_next = 1'b0;
            weight_index_next = '0;
            pass_index_next = '0;
        end else if (cycle == LastCycle && calibrating) begin
            pass_index_next = pass_index + 2'd1;
            if (pass_index == LastPass) weight_index_next = weight_index + 4'd1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cycle <= '0;
            cal_previous <= 1'b0;
            cal_request <= 1'b0;
            calibrating <= 1'b0;
            weight_index <= '0;
            pass_index <= '0;
        end else begin
            cycle <= cycle_next;
            cal_previous <= cal;
            if (cal_start) cal_request <= 1'b0;
            else if (cal_rise && !calibrating) cal_request <= 1'b1;
            calibrating <= calibrating_next;
            weight_index <= weight_index_next;
            pass_index <= pass_index_next;
        end

    // SAR register, shared by the coarse and the fine step
    wire [7:0] decided_code = cmp_sar ? sar_code : (sar_code & ~trial_bit);
    logic [7:0] sar_code_next;
    logic [7:0] trial_bit_next;

    always_comb begin
        sar_code_next = sar_code;
        trial_bit_next = trial_bit;
        if (cycle == SampleFirst || cycle == VoSampleFirst) begin
            sar_code_next = 8'h80;
            trial_bit_next = 8'h80;
        end else if (in_coarse || in_fine) begin
            sar_code_next = decided_code | (trial_bit >> 1);
            trial_bit_next = trial_bit >> 1;
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sar_code <= 8'h80;
            trial_bit <= 8'h80;
            coarse_code <= 8'h80;
        end else begin
            sar_code <= sar_code_next;
            trial_bit <= trial_bit_next;
            if (in_coarse && cycle == IntegrateFirst - 6'd1) coarse_code <= decided_code;
        end

    // Loop bits, E_1 forced to +1
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            loop_sum <= '0;
            loop_first <= 1'b1;
        end else if (in_integration) begin
            loop_sum <= loop_sum + ((loop_first || cmp_dsm) ? 7'sd1 : -7'sd1);
            loop_first <= 1'b0;
        end else begin
            if (cycle < IntegrateFirst) loop_sum <= '0;
            loop_first <= 1'b1;
        end

    // Bus levels on both edges
    // Each level bit is the XOR of a rising-edge and a falling-edge flop, and each edge toggles only
    // its own flop, so a bit moves once at the edge that changes it and never glitches. The rising
    // edge applies the phase-1 set, the falling edge the phase-2 set, the return to 0x80 in cycles 0
    // and 42, and the loop bit.
    logic [7:0] code_rise, code_fall, code_after_rise, code_after_fall;
    logic termination_rise, termination_fall, termination_after_rise, termination_after_fall;
    logic loop_bit_rise, loop_bit_fall, loop_bit_after_rise, loop_bit_after_fall;

    assign dac_code = code_rise ^ code_fall;
    assign termination = termination_rise ^ termination_fall;
    assign loop_bit = loop_bit_rise ^ loop_bit_fall;

    wire phase1_next = calibrating_next && cycle_next >= SampleFirst + 6'd1 && cycle_next <= IntegrateLast;
    wire hold_next = calibrating_next && cycle_next == VoSampleFirst;

    always_comb begin
        code_after_rise = phase1_next ? phase1_code : (hold_next ? dac_code : sar_code_next);
        termination_after_rise = phase1_next ? phase1_termination : termination;
        loop_bit_after_rise = loop_bit;
        if (calibrating_next && weight_index_next == LoopDacIndex && in_integration_at(cycle_next, 1'b1))
            loop_bit_after_rise = phase1_loop_bit;
    end

    always_comb begin
        code_after_fall = dac_code;
        termination_after_fall = termination;
        if (cycle == SampleFirst && calibrating) begin
            code_after_fall = phase1_code;
            termination_after_fall = phase1_termination;
        end else if (cycle == SampleFirst || cycle == VoSampleFirst) begin
            code_after_fall = 8'h80;
            termination_after_fall = 1'b1;
        end else if (calibrating && in_integration) begin
            code_after_fall = phase2_code;
            termination_after_fall = phase2_termination;
        end

        if (!in_integration) loop_bit_after_fall = 1'b1;
        else if (calibrating && loop_dac_step) loop_bit_after_fall = phase2_loop_bit;
        else loop_bit_after_fall = loop_first || cmp_dsm;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_rise <= 8'h80;
            termination_rise <= 1'b1;
            loop_bit_rise <= 1'b1;
        end else begin
            code_rise <= code_after_rise ^ code_fall;
            termination_rise <= termination_after_rise ^ termination_fall;
            loop_bit_rise <= loop_bit_after_rise ^ loop_bit_fall;
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            code_fall <= '0;
            termination_fall <= 1'b0;
            loop_bit_fall <= 1'b0;
        end else begin
            code_fall <= code_after_fall ^ code_rise;
            termination_fall <= termination_after_fall ^ termination_rise;
            loop_bit_fall <= loop_bit_after_fall ^ loop_bit_rise;
        end

    // Switch controls, registered from the next cycle
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            {sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed}
                <= controls_at(SampleFirst, 1'b0, 1'b0);
        else
            {sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed}
                <= controls_at(cycle_next, calibrating_next, weight_index_next == LoopDacIndex);

    // Calibration readings and weights
    // A reading is taken at the end of the fine step. Passes 1 and 3 apply the sets exchanged, so
    // their readings are subtracted, and δ is a quarter of the sum of four.
    wire signed [31:0] fine_part = 32'($signed({1'b0, decided_code})) - CodeCentre;
    wire signed [15:0] reading = 16'(loop_dac_step ? 32'sd4 * FineWeight * fine_part
                                                   : 32'sd128 * 32'(loop_sum) + FineWeight * fine_part);
    wire signed [17:0] exchange_total = (pass_index == 2'd0 ? 18'sd0 : exchange_sum_q)
                                        + (pass_index[0] ? -18'(reading) : 18'(reading));
    wire signed [WeightBits-1:0] delta_q = (WeightBits'(exchange_total) + 20'sd2) >>> 2;
    wire signed [WeightBits-1:0] measured_weight = (loop_dac_step ? calibrated_q[3] : weight_base_q) + delta_q;
    wire take_reading = calibrating && cycle == OutputCycle - 6'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reading_q <= '0;
            exchange_sum_q <= '0;
            weight_base_q <= TerminationWeight;
            for (int k = 0; k < 8; k++) begin
                calibrated_q[k] <= TerminationWeight <<< k;
                weight_q[k] <= TerminationWeight <<< k;
            end
            calibrated_loop_dac_q <= LoopDacWeight;
            loop_dac_weight_q <= LoopDacWeight;
        end else begin
            if (cal_start) weight_base_q <= TerminationWeight;

            if (take_reading) begin
                reading_q <= reading;
                exchange_sum_q <= exchange_total;
                if (pass_index == LastPass) begin
                    if (loop_dac_step) begin
                        calibrated_loop_dac_q <= measured_weight;
                    end else begin
                        calibrated_q[weight_index[2:0]] <= measured_weight;
                        weight_base_q <= weight_base_q + measured_weight;
                    end
                end
            end

            if (cal_end) begin
                for (int k = 0; k < 8; k++) weight_q[k] <= calibrated_q[k];
                loop_dac_weight_q <= calibrated_loop_dac_q;
            end
        end

    // Output sum
    // Kept in 1/256 LSB, so that a loop bit's w_E/64 in quarter LSB is exact, and rounded once.
    logic signed [31:0] fine_sum;
    logic signed [31:0] rounded_sum;
    wire signed [26:0] loop_dac_part = 27'(loop_dac_weight_q) * 27'(loop_sum);

    always_comb begin
        fine_sum = 32'sd256 * ZeroCode + 32'sd64 * FineWeight * fine_part
                   + 32'(loop_dac_part);
        for (int k = 0; k < 8; k++)
            if (k == 7 && coarse_code[k]) fine_sum = fine_sum + 32'sd64 * 32'(weight_q[k]);
            else if (k < 7 && !coarse_code[k]) fine_sum = fine_sum - 32'sd64 * 32'(weight_q[k]);
        rounded_sum = (fine_sum + 32'sd128) >>> 8;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            data <= '0;
            ready <= 1'b0;
        end else begin
            ready <= cycle == OutputCycle - 6'd1 && !calibrating;
            if (cycle == OutputCycle - 6'd1 && !calibrating)
                data <= rounded_sum < 0 ? 16'd0 : (rounded_sum > 32'sd65535 ? 16'hffff : rounded_sum[15:0]);
        end

    assign cal_busy = calibrating;

endmodule
