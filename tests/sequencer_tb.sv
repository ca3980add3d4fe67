// Sequencer testbench around an ideal, noiseless converter core

`timescale 1ns / 1ps

module sequencer_tb;

    import calibration_bound::code_error_bound;

    localparam real Period = 976.5625;
    localparam real Vref = 1.2;
    localparam real Lsb = 2.0 * Vref / 65536.0;
    localparam real Gain = 16.0 / 3.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal = 1'b0;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b0;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;

    pyras_sequencer dut (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in,
        .sample_vo, .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    always #(Period / 2.0) clk = ~clk;

    int failures = 0;
    int unknowns = 0;
    int conversions = 0;

    task automatic fail(input string message);
        failures++;
        $display("miss: %s", message);
    endtask

    // Ideal core
    // Full-swing weights in LSB of bits 0 to 7, the termination unit [8] and C_E [9]. A plate on
    // VREFP adds half its weight, on VREFN takes half off, on VCM nothing. The input and the
    // integrator output are kept in LSB.
    real weight [0:9];
    real ota_offset = 0.0;
    real vin = 0.0;
    real sampled = 0.0;
    real vo = 0.0;
    real phase1_level = 0.0;
    bit scripted = 1'b0;

    function automatic real plate_level(input logic [7:0] code, input int termination_side,
                                        input int loop_dac_side);
        real level = 0.5 * (weight[8] * termination_side + weight[9] * loop_dac_side);
        for (int k = 0; k < 8; k++) level += weight[k] * (code[k] ? 0.5 : -0.5);
        return level;
    endfunction

    function automatic int side(input logic level);
        return level ? 1 : -1;
    endfunction

    task automatic set_design_weights();
        for (int k = 0; k < 8; k++) weight[k] = 256.0 * (2 ** k);
        weight[8] = 256.0;
        weight[9] = 2048.0;
    endtask

    always @(posedge clk) begin
        #1;
        if (!scripted) cmp_dsm = vo > 0.0;
        if (sample_in) sampled = vin;
        if (sample_vo) sampled = vo;
        phase1_level = cal_mode ? plate_level(dac_code, side(termination), loop_dac_fixed ? side(loop_bit) : 0)
                                : sampled;
    end

    always @(negedge clk) begin
        #2;
        if (integrator_reset) vo = 0.0;
        if (integrate)
            vo = vo + Gain * (phase1_level + ota_offset
                              - plate_level(dac_code, cal_mode ? side(termination) : 1, side(loop_bit)));
        else if (!scripted)
            cmp_sar = sampled > plate_level(dac_code, 0, 0);
    end

    // Output of the core's true weights for the codes of the last conversion
    function automatic real true_code();
        real code = 32768.0 + weight[9] / 64.0 * dut.loop_sum + 1.5 * (int'(dut.sar_code) - 127);
        for (int k = 0; k < 8; k++) code += weight[k] * (int'(dut.coarse_code[k]) - (k == 7 ? 0 : 1));
        return code;
    endfunction

    // Conversions on design weights
    task automatic convert(input real v);
        int expected;
        vin = v / Lsb;
        @(posedge ready);
        @(posedge ready);
        #1;
        expected = $rtoi($floor(v / Lsb + 32768.5));
        if (expected > 65535) expected = 65535;
        if (expected < 0) expected = 0;
        conversions++;
        if ((^data) === 1'bx || data > expected + 1 || data + 1 < expected)
            fail($sformatf("v = %f V, code %0d, expected %0d", v, data, expected));
    endtask

    // Conversions on calibrated weights, against the code of the true weights
    real bit_resolution;
    real loop_dac_resolution;
    real worst_code_error = 0.0;

    task automatic convert_calibrated(input real v);
        real expected;
        real bound;
        real error;
        vin = v / Lsb;
        @(posedge ready);
        @(posedge ready);
        #1;
        conversions++;
        expected = true_code();
        if (expected > 65535.0) expected = 65535.0;
        if (expected < 0.0) expected = 0.0;
        bound = code_error_bound(dut.coarse_code, dut.loop_sum, bit_resolution, loop_dac_resolution) + 0.5;
        error = data - expected;
        if (error < 0.0) error = -error;
        if (error > worst_code_error) worst_code_error = error;
        if ((^data) === 1'bx || error > bound)
            fail($sformatf("calibrated v = %f V, code %0d, true-weight code %.2f, bound %.2f",
                           v, data, expected, bound));
    endtask

    task automatic wait_cycle(input int cycle);
        do begin
            @(posedge clk);
            #1;
        end while (dut.cycle != 6'(cycle));
    endtask

    // Scripted comparators give one conversion a chosen D_c, ΣE and D_f
    // The SAR keeps a trial bit when CMP_SAR is high at the rising edge that ends its cycle. E_1 is
    // forced to +1 and the other 31 loop bits follow CMP_DSM, so ΣE is even, from −30 to +32.
    task automatic scripted_conversion(input logic [7:0] coarse, input int loop_sum, input logic [7:0] fine,
                                       input int expected, input string name);
        int ones = (loop_sum + 30) / 2;
        scripted = 1'b1;
        @(posedge ready);
        wait_cycle(2);
        for (int cycle = 2; cycle < 54; cycle++) begin
            if (cycle < 10) cmp_sar = coarse[9 - cycle];
            else if (cycle >= 46) cmp_sar = fine[53 - cycle];
            cmp_dsm = cycle >= 11 && cycle <= 41 && cycle - 11 < ones;
            @(posedge clk);
            #1;
        end
        scripted = 1'b0;
        conversions++;
        if (dut.coarse_code !== coarse || dut.loop_sum !== 7'(loop_sum) || dut.sar_code !== fine)
            fail($sformatf("%s: script gave D_c %0d, sum %0d, D_f %0d", name, dut.coarse_code, dut.loop_sum,
                           dut.sar_code));
        if (data !== 16'(expected))
            fail($sformatf("%s: code %0d, worked by hand %0d", name, data, expected));
    endtask

    // Stored weights for the worked vectors, in quarter LSB
    int design_quarter [0:7] = '{1024, 2048, 4096, 8192, 16384, 32768, 65536, 131072};
    int uneven_quarter [0:7] = '{1027, 2043, 4106, 8179, 16404, 32738, 65581, 131002};

    task automatic load_weights(input bit uneven, input int loop_dac_quarter);
        for (int k = 0; k < 8; k++) dut.weight_q[k] = 20'(uneven ? uneven_quarter[k] : design_quarter[k]);
        dut.loop_dac_weight_q = 20'(loop_dac_quarter);
    endtask

    task automatic check_design_weights(input string when);
        for (int k = 0; k < 8; k++)
            if (dut.weight_q[k] !== 20'(1024 << k)) fail($sformatf("%s: w_%0d = %0d", when, k, dut.weight_q[k]));
        if (dut.loop_dac_weight_q !== 20'sd8192) fail($sformatf("%s: w_E = %0d", when, dut.loop_dac_weight_q));
    endtask

    // Bus during a calibration, against the README's tables
    function automatic logic [9:0] expected_set(input int step, input bit set_b);
        case (step)
            0: return set_b ? {8'h80, 2'b11} : {8'h81, 2'b01};
            1: return set_b ? {8'h81, 2'b11} : {8'h82, 2'b01};
            2: return set_b ? {8'h83, 2'b11} : {8'h84, 2'b01};
            3: return set_b ? {8'h87, 2'b11} : {8'h88, 2'b01};
            4: return set_b ? {8'h8f, 2'b11} : {8'h90, 2'b01};
            5: return set_b ? {8'h9f, 2'b11} : {8'ha0, 2'b01};
            6: return set_b ? {8'hbf, 2'b11} : {8'hc0, 2'b01};
            7: return set_b ? {8'h7f, 2'b11} : {8'h80, 2'b01};
            default: return set_b ? {8'h88, 2'b00} : {8'h80, 2'b01};
        endcase
    endfunction

    int bus_errors = 0;
    int cal_cycles = 0;

    task automatic check_bus(input int cycle, input bit phase2);
        int step = dut.weight_index;
        bit exchanged = dut.pass_index[0];
        int first = step == 8 ? 34 : 10;
        bit integrating = cycle >= first && cycle <= 41;
        logic [9:0] phase1 = expected_set(step, exchanged);
        logic [9:0] phase2_set = expected_set(step, !exchanged);
        logic [9:0] expected;
        logic [9:0] seen = {dac_code, termination, loop_bit};
        logic [9:0] mask = {9'h1ff, step == 8 && integrating};
        logic [5:0] controls = {sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed};
        logic [5:0] expected_controls = {1'b0, cycle < 2 || cycle >= 42 && cycle <= 45, integrating,
                                         cycle < first || cycle >= 54, 1'b1, step == 8 && integrating};

        if (cycle == 0 && !phase2 || cycle >= 43) mask[9:1] = '0;
        if (cycle == 42 && phase2) expected = {8'h80, 2'b11};
        else if (cycle == 42 || integrating && phase2) expected = phase2_set;
        else expected = phase1;
        if (((seen ^ expected) & mask) != '0 || controls !== expected_controls) begin
            bus_errors++;
            if (bus_errors <= 5)
                $display("bus: step %0d pass %0d cycle %0d phase %0d, levels %b (expected %b), controls %b (expected %b)",
                         step, dut.pass_index, cycle, phase2 + 1, seen, expected, controls, expected_controls);
        end
    endtask

    always @(posedge clk) begin
        #(Period / 4.0);
        if (cal_busy) begin
            cal_cycles++;
            check_bus(dut.cycle, 1'b0);
            if (ready) fail("READY during a calibration");
        end
    end

    always @(negedge clk) begin
        #(Period / 4.0);
        if (cal_busy) check_bus(dut.cycle, 1'b1);
    end

    // D, T and E must change at most once at a time step
    realtime level_change = -1.0;
    int glitches = 0;
    always @(dac_code or termination or loop_bit) begin
        if ($realtime == level_change) glitches++;
        level_change = $realtime;
    end

    // The fine thresholds lie on the core's own uneven array, off by at most half the sum of the
    // bit errors, which moves a reading by 1.5/256 LSB per LSB
    function automatic real fine_threshold_error();
        real error;
        real total = 0.0;
        for (int k = 0; k < 8; k++) begin
            error = weight[k] - 256.0 * (2 ** k);
            total += 0.5 * (error < 0.0 ? -error : error) * 1.5 / 256.0;
        end
        return total;
    endfunction

    // Calibration from a CAL edge, checked weight by weight
    task automatic calibrate_and_check(input string name);
        real base;
        real error;
        real stored [0:9];

        // Resolution of a δ
        // A reading is the fine step's result, within half a fine LSB (0.75 LSB, C_E 3 LSB) of its
        // charge, and δ averages two exchanged pairs and is stored in quarter LSB.
        bit_resolution = 0.75 + fine_threshold_error() + 0.125;
        loop_dac_resolution = 3.0 + 4.0 * fine_threshold_error() + 0.125;

        @(negedge clk);
        cal = 1'b1;
        @(posedge cal_busy);
        #1;
        if (dut.cycle !== 6'd0) fail($sformatf("%s: CAL_BUSY rose in cycle %0d", name, dut.cycle));
        cal_cycles = 0;
        @(negedge clk);
        cal = 1'b0;
        @(negedge cal_busy);
        if (cal_cycles != 36 * 64) fail($sformatf("%s: calibration took %0d cycles", name, cal_cycles));

        for (int k = 0; k < 8; k++) stored[k] = dut.weight_q[k] / 4.0;
        stored[8] = 256.0;
        stored[9] = dut.loop_dac_weight_q / 4.0;

        // Each δ against the core's, on the weights stored below it
        base = stored[8];
        for (int k = 0; k < 8; k++) begin
            real delta_true = weight[k] - weight[8];
            for (int j = 0; j < k; j++) delta_true -= weight[j];
            error = stored[k] - base - delta_true;
            $display("%s: w_%0d = %.2f, true %.2f, delta error %.3f LSB", name, k, stored[k], weight[k], error);
            if (error > bit_resolution || error < -bit_resolution)
                fail($sformatf("%s: delta_%0d off by %.3f LSB", name, k, error));
            base += stored[k];
        end
        error = stored[9] - stored[3] - (weight[9] - weight[3]);
        $display("%s: w_E = %.2f, true %.2f, delta error %.3f LSB", name, stored[9], weight[9], error);
        if (error > loop_dac_resolution || error < -loop_dac_resolution)
            fail($sformatf("%s: delta_E off by %.3f LSB", name, error));
    endtask

    // Known weights with unequal errors in both directions, among them a C_E error
    task automatic set_uneven_weights();
        real error [0:7] = '{1.5, -2.75, 4.0, -6.5, 9.25, -14.0, 23.5, -37.0};
        for (int k = 0; k < 8; k++) weight[k] = 256.0 * (2 ** k) + error[k];
        weight[8] = 256.0;
        weight[9] = 2048.0 + 13.0;
    endtask

    initial begin
        set_design_weights();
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
        convert(Vref / 256.0);
        convert(-Vref / 256.0 + 1e-6);
        convert(Vref);
        convert(-Vref);

        // Calibrated sum worked by hand
        // Design weights: 32768 + 256·73 + 32·(−6) + 1.5·(−94) = 51123
        scripted_conversion(8'd200, -6, 8'd33, 51123, "design weights");
        // C_E 16 LSB heavy, a loop bit 2064/64 = 32.25 LSB: 32768 + 8·32.25 = 33026
        load_weights(1'b0, 8256);
        scripted_conversion(8'd127, 8, 8'd127, 33026, "C_E heavy, sum +8");
        // 32768 − 30·32.25 = 31800.5, rounded up
        scripted_conversion(8'd127, -30, 8'd127, 31801, "C_E heavy, sum -30");
        // w_0..w_7 = 256.75, 510.75, 1026.5, 2044.75, 4101, 8184.5, 16395.25, 32750.5 and w_E = 2051.25
        // (a loop bit 32.05078125). Bits 0 to 6 sum to 32519.5.
        load_weights(1'b1, 8205);
        // 0x80: 32768 + 32750.5 − 32519.5 = 32999
        scripted_conversion(8'h80, 0, 8'd127, 32999, "uneven, 0x80");
        // 0xc3: bits 5..2 off, 32750.5 − (8184.5 + 4101 + 2044.75 + 1026.5) = 17393.75;
        // 32768 + 17393.75 + 12·32.05078125 + 1.5·73 = 50655.86
        scripted_conversion(8'hc3, 12, 8'd200, 50656, "uneven, 0xc3");
        // 0x10: bits 6, 5, 3..0 off, −28418.5; 32768 − 28418.5 − 14·32.05078125 − 1.5·37 = 3845.29
        scripted_conversion(8'h10, -14, 8'd90, 3845, "uneven, 0x10");
        // 0x00: 32768 − 32519.5 − 30·32.05078125 − 1.5·127 = −903.5, clamped
        scripted_conversion(8'h00, -30, 8'd0, 0, "uneven, clamped");

        // Reset restores the design weights
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        check_design_weights("reset");
        rst_n = 1'b1;

        // Calibration of an uneven core with an OTA offset of 4.22 mV
        set_uneven_weights();
        ota_offset = 4.22e-3 / Lsb;
        calibrate_and_check("uneven");
        for (int i = 0; i < 48; i++) convert_calibrated((($urandom_range(0, 20000) / 10000.0) - 1.0) * 0.95 * Vref);
        convert_calibrated(0.0);
        convert_calibrated(0.45 * 2.0 * Vref);
        convert_calibrated(-0.45 * 2.0 * Vref);
        $display("worst calibrated code error = %.2f LSB", worst_code_error);

        // A second calibration on design weights gives them back within the resolution
        set_design_weights();
        ota_offset = -4.22e-3 / Lsb;
        calibrate_and_check("design");

        // Start at a given step as a wrapper would: C_E, third pass, A before B
        set_uneven_weights();
        ota_offset = 0.0;
        cal = 1'b1;
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        #1;
        dut.weight_index = 4'd8;
        dut.pass_index = 2'd2;
        @(posedge cal_busy);
        if (dut.weight_index !== 4'd8 || dut.pass_index !== 2'd2) fail("wrapper start: step lost");
        wait_cycle(54);
        begin
            real reading, expected, tolerance;
            reading = dut.reading_q / 4.0;
            expected = weight[9] - weight[3];
            tolerance = 3.0 + 4.0 * fine_threshold_error();
            $display("wrapper start: C_E reading %.2f LSB, expected %.2f", reading, expected);
            if (reading - expected > tolerance || expected - reading > tolerance)
                fail("wrapper start: C_E reading");
        end
        @(negedge cal_busy);
        cal = 1'b0;

        if (bus_errors != 0) fail($sformatf("%0d bus levels off the calibration tables", bus_errors));
        if (glitches != 0) fail($sformatf("%0d glitches on D, T or E", glitches));

        $display("conversions = %0d", conversions);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(Period * 64 * 400);
        $display("failures = timeout");
        $finish;
    end

endmodule
