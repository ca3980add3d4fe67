// Replays recorded comparator decisions through the sequencer: three conversions with the design
// weights, a full calibration of 36 conversions, and the same three conversions with the new weights

`timescale 1ns / 1ps

module calibration_replay;

    localparam int CalibrationSteps = 36;
    localparam int Tests = 3;
    localparam int Steps = CalibrationSteps + Tests;
    localparam int Conversions = 2 * Tests + CalibrationSteps;

    // Each entry is {known, decision}; the index is (step·64 + cycle)·2, plus 1 for the falling edge.
    // Steps 0 to 35 are weight·4 + pass, 36 to 38 the test conversions.
    logic [1:0] decisions [0:Steps*128-1];
    logic [15:0] readings [0:CalibrationSteps-1];
    logic [15:0] design_codes [0:Tests-1];

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b0;
    logic cmp_sar, cmp_dsm;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic [15:0] data;
    logic ready, cal_busy;

    pyras_sequencer sequencer (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in, .sample_vo,
        .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    integer conversion = 0;
    integer missing = 0;
    integer mismatches = 0;
    integer step;
    integer reading_step = -1;

    always_comb begin
        if (sequencer.calibrating) step = 4 * sequencer.weight_index + sequencer.pass_index;
        else if (conversion < Tests) step = CalibrationSteps + conversion;
        else step = CalibrationSteps + conversion - Tests - CalibrationSteps;
    end

    wire [1:0] rise_entry = decisions[(64 * step + sequencer.cycle) * 2];
    wire [1:0] fall_entry = decisions[(64 * step + sequencer.cycle) * 2 + 1];
    assign cmp_sar = rise_entry[0] === 1'b1;
    assign cmp_dsm = fall_entry[0] === 1'b1;

    always #500 clk = !clk;

    // Decisions the sequencer takes must have been recorded
    always @(posedge clk) begin
        if ((sequencer.in_coarse || sequencer.in_fine) && rise_entry[1] !== 1'b1) begin
            $display("missing: step %0d, cycle %0d, rising edge", step, sequencer.cycle);
            missing = missing + 1;
        end
        if (sequencer.take_reading) reading_step = step;
        if (sequencer.cycle == 6'd63) conversion <= conversion + 1;
    end

    always @(negedge clk)
        if (sequencer.in_integration && fall_entry[1] !== 1'b1) begin
            $display("missing: step %0d, cycle %0d, falling edge", step, sequencer.cycle);
            missing = missing + 1;
        end

    // Readings and codes against the transistor runs
    always @(negedge clk) begin
        if (reading_step >= 0) begin
            if (sequencer.reading_q !== $signed(readings[reading_step])) begin
                $display("reading of step %0d: %0d quarter LSB, the run gave %0d", reading_step,
                         sequencer.reading_q, $signed(readings[reading_step]));
                mismatches = mismatches + 1;
            end
            reading_step = -1;
        end
        if (ready) begin
            if (conversion < Tests) begin
                $display("design_code_%0d = %0d", conversion, data);
                if (data !== design_codes[conversion]) begin
                    $display("code of test %0d: %0d, the run gave %0d", conversion, data, design_codes[conversion]);
                    mismatches = mismatches + 1;
                end
            end else begin
                $display("calibrated_code_%0d = %0d", conversion - Tests - CalibrationSteps, data);
            end
        end
    end

    initial begin
        $readmemb("decisions.mem", decisions);
        $readmemh("readings.mem", readings);
        $readmemh("codes.mem", design_codes);
        #10 rst_n = 1'b0;
        #240 rst_n = 1'b1;

        wait (conversion == Tests - 1 && sequencer.cycle == 6'd10);
        cal = 1'b1;
        wait (conversion == Tests);
        #1;
        if (!sequencer.calibrating) begin
            $display("the calibration did not start after the test conversions");
            $fatal(1);
        end

        wait (conversion == Tests + CalibrationSteps);
        #1;
        if (sequencer.calibrating) begin
            $display("the calibration did not end after %0d conversions", CalibrationSteps);
            $fatal(1);
        end

        wait (conversion == Conversions);
        for (int k = 0; k < 8; k++) $display("weight_%0d_q = %0d", k, sequencer.weight_q[k]);
        $display("weight_e_q = %0d", sequencer.loop_dac_weight_q);
        $display("missing = %0d", missing);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

    // A replay that stalls ends by cycle count
    initial begin
        repeat ((Conversions + 2) * 64) @(posedge clk);
        $display("the replay did not finish in %0d cycles", (Conversions + 2) * 64);
        $fatal(1);
    end

endmodule
