// Sequencer bench around the real-number model: a full calibration, then conversions over the range

`timescale 1ns / 1ps

module logic_tb;

    import calibration_bound::code_error_bound;

    localparam real Period = 976.5625;
    localparam real Vdd = 1.2;
    localparam real Lsb = 2.0 * Vdd / 65536.0;
    localparam int Points = 96;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal = 1'b0;
    logic cmp_sar, cmp_dsm;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;
    real vin = 0.0;

    pyras_sequencer sequencer (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in,
        .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    pyras_core_model core (
        .VINP(Vdd / 2.0 + vin / 2.0), .VINN(Vdd / 2.0 - vin / 2.0), .VREFP(Vdd), .VREFN(0.0), .VCM(Vdd / 2.0),
        .VDDA(Vdd), .VDDD(Vdd), .VSS(0.0), .CLK(clk),
        .D7(dac_code[7]), .D6(dac_code[6]), .D5(dac_code[5]), .D4(dac_code[4]),
        .D3(dac_code[3]), .D2(dac_code[2]), .D1(dac_code[1]), .D0(dac_code[0]),
        .T(termination), .E(loop_bit), .SAMPIN(sample_in), .SAMPVO(sample_vo), .INT(integrate),
        .RST(integrator_reset), .CAL(cal_mode), .ECAL(loop_dac_fixed), .CMP_SAR(cmp_sar), .CMP_DSM(cmp_dsm)
    );

    always #(Period / 2.0) clk = ~clk;

    int failures = 0;
    int conversions = 0;

    // Codes of each conversion, read from the bus
    // D_c is the code in phase 1 of integration, the loop bits are E in phase 2, and D_f is the code
    // while READY is high.
    logic [7:0] coarse_code;
    int loop_sum;
    logic integrating = 1'b0;

    always @(posedge clk) begin
        #(Period / 4.0);
        if (integrate && !cal_mode) begin
            if (!integrating) loop_sum = 0;
            coarse_code = dac_code;
        end
        integrating = integrate;
    end

    always @(negedge clk) begin
        #(Period / 4.0);
        if (integrate && !cal_mode) loop_sum += loop_bit ? 1 : -1;
    end

    // Tolerance of a calibrated code
    // A calibration reading is the fine step's result, within half a fine LSB of its charge: 0.75 LSB
    // for a bit, 3 LSB for C_E, whose reading is scaled by 4. The fine thresholds lie on the model's
    // own array, off by at most half the sum of its bit errors, and move a reading by 1.5/256 LSB per
    // LSB of threshold (four times that for C_E). δ averages two exchanged pairs, which leaves the
    // bound of one reading, and is stored in quarter LSB (0.125 LSB). Every δ reaches the weights
    // above it, and code_error_bound() adds up how an error of each δ reaches the code of a given
    // D_c and ΣE. The code is rounded once (0.5 LSB). An OTA offset adds the same charge to both
    // readings of a pair and cancels.
    real bit_resolution;
    real loop_dac_resolution;
    real worst_error = 0.0;
    real worst_margin = 1.0e9;
    real worst_design_error = 0.0;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real fine_threshold_error();
        real total = 0.0;
        for (int k = 0; k < 8; k++) total += 0.5 * magnitude(core.true_weight_lsb[k] - 256.0 * (2 ** k));
        return total * 1.5 / 256.0;
    endfunction

    function automatic real clamped(input real code);
        return code < 0.0 ? 0.0 : (code > 65535.0 ? 65535.0 : code);
    endfunction

    // Output sum of the given full-swing weights
    function automatic real weighted_code(input logic [7:0] coarse, input int loop_total, input logic [7:0] fine,
                                          input bit nominal);
        real code = 32768.0 + 1.5 * (int'(fine) - 127)
                    + (nominal ? 2048.0 : core.true_weight_lsb[9]) / 64.0 * loop_total;
        for (int k = 0; k < 8; k++)
            code += (nominal ? 256.0 * (2 ** k) : core.true_weight_lsb[k]) * (int'(coarse[k]) - (k == 7 ? 0 : 1));
        return code;
    endfunction

    // Stored weights, and the error of each δ on the weights stored below it
    task automatic report_weights();
        real base = 256.0;
        real delta_true;
        for (int k = 0; k < 8; k++) begin
            delta_true = core.true_weight_lsb[k] - 256.0;
            for (int j = 0; j < k; j++) delta_true -= core.true_weight_lsb[j];
            $display("w_%0d = %.2f LSB, true %.2f, delta error %.3f LSB", k, sequencer.weight_q[k] / 4.0,
                     core.true_weight_lsb[k], sequencer.weight_q[k] / 4.0 - base - delta_true);
            base += sequencer.weight_q[k] / 4.0;
        end
        $display("w_E = %.2f LSB, true %.2f, delta error %.3f LSB", sequencer.loop_dac_weight_q / 4.0,
                 core.true_weight_lsb[9], (sequencer.loop_dac_weight_q - sequencer.weight_q[3]) / 4.0
                 - (core.true_weight_lsb[9] - core.true_weight_lsb[3]));
    endtask

    task automatic convert(input real v);
        real expected, bound, error;
        vin = v;
        @(posedge ready);
        #1;
        conversions++;
        expected = clamped(weighted_code(coarse_code, loop_sum, dac_code, 1'b0));
        bound = code_error_bound(coarse_code, loop_sum, bit_resolution, loop_dac_resolution) + 0.5;
        error = magnitude(data - expected);
        if (error > worst_error) worst_error = error;
        if (bound - error < worst_margin) worst_margin = bound - error;
        if (magnitude(clamped(weighted_code(coarse_code, loop_sum, dac_code, 1'b1)) - expected) > worst_design_error)
            worst_design_error = magnitude(clamped(weighted_code(coarse_code, loop_sum, dac_code, 1'b1)) - expected);
        if ((^data) === 1'bx || error > bound) begin
            failures++;
            $display("miss: %.6f V, D_c %0d, sum %0d, D_f %0d: code %0d, true-weight code %.2f, bound %.2f",
                     v, coarse_code, loop_sum, dac_code, data, expected, bound);
        end
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // Full calibration
        @(negedge clk);
        cal = 1'b1;
        @(posedge cal_busy);
        @(negedge clk);
        cal = 1'b0;
        @(negedge cal_busy);
        report_weights();
        $display("calibration: LSB node from %.3f to %.3f V, peak V_o %.3f V differential",
                 core.lsb_min_v, core.lsb_max_v, core.vo_peak_v);
        core.lsb_min_v = 1.0e9;
        core.lsb_max_v = -1.0e9;
        core.vo_peak_v = 0.0;

        bit_resolution = 0.75 + fine_threshold_error() + 0.125;
        loop_dac_resolution = 3.0 + 4.0 * fine_threshold_error() + 0.125;
        $display("delta resolution %.3f LSB, C_E %.3f LSB", bit_resolution, loop_dac_resolution);

        // Conversions over the range, the first one discarded
        vin = 0.0;
        @(posedge ready);
        for (int i = 0; i < Points; i++) convert(Vdd * (-0.98 + 1.96 * (i + 0.5) / Points));

        // Every coarse code within 16 of the centre, where a bridge or thermocouple input sits and
        // where the bound is tightest
        for (int i = -16; i < 16; i++) convert(2.0 * Vdd / 256.0 * (i + 0.3));
        convert(0.0);
        convert(0.45 * 2.0 * Vdd);
        convert(-0.45 * 2.0 * Vdd);

        $display("conversions: LSB node from %.3f to %.3f V, peak V_o %.3f V differential",
                 core.lsb_min_v, core.lsb_max_v, core.vo_peak_v);
        $display("conversions = %0d", conversions);
        $display("worst code error = %.2f LSB, least margin %.2f LSB", worst_error, worst_margin);
        $display("worst code error with design weights = %.2f LSB", worst_design_error);
        $display("failures = %0d", failures);
        $finish;
    end

    // A run that stalls prints no figure
    initial begin
        #(Period * 64 * 200);
        $display("stalled after %0d conversions", conversions);
        $fatal(1, "the bench did not finish");
    end

endmodule
