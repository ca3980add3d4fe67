// Sequencer around the real-number core model: DC inputs, or a calibration and a coherent sine

`timescale 1ns / 1ps

module model_tb;

    localparam real ClockPeriodNs = 976.5625;
    localparam int CyclesPerConversion = 64;

    real vref, vinp, vinn, vrefp, vrefn, vcm;
    real amplitude, frequency_hz, input_fraction, phase, step_start, step_stop;
    logic clk, rst_n, cal;
    logic cmp_sar, cmp_dsm;
    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic [15:0] data;
    logic ready, cal_busy;

    pyras_sequencer sequencer (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code, .termination, .loop_bit, .sample_in, .sample_vo,
        .integrate, .integrator_reset, .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    pyras_core_model core (
        .VINP(vinp), .VINN(vinn), .VREFP(vrefp), .VREFN(vrefn), .VCM(vcm), .VDDA(vref), .VDDD(vref), .VSS(0.0),
        .CLK(clk), .D7(dac_code[7]), .D6(dac_code[6]), .D5(dac_code[5]), .D4(dac_code[4]), .D3(dac_code[3]),
        .D2(dac_code[2]), .D1(dac_code[1]), .D0(dac_code[0]), .T(termination), .E(loop_bit), .SAMPIN(sample_in),
        .SAMPVO(sample_vo), .INT(integrate), .RST(integrator_reset), .CAL(cal_mode), .ECAL(loop_dac_fixed),
        .CMP_SAR(cmp_sar), .CMP_DSM(cmp_dsm)
    );

    // Clock
    initial clk = 1'b0;
    always #(ClockPeriodNs / 2.0) clk = ~clk;

    // Input, set at each clock edge for the instant the core reads it
    always @(clk) begin
        if (amplitude != 0.0)
            input_fraction = amplitude * $sin(2.0 * 3.14159265358979323846 * frequency_hz * ($realtime + 5.0) * 1e-9 + phase);
        vinp = vcm + input_fraction * vref;
        vinn = vcm - input_fraction * vref;
    end

    // Codes read from the bus: coarse code during integration, loop bits, fine code from the last
    // fine decision
    logic [7:0] coarse_code, fine_code;
    integer loop_sum, fine_step;
    always @(posedge clk) begin
        if (sample_in && !integrate) loop_sum <= 0;
        else if (integrate && !cal_mode) loop_sum <= loop_sum + (loop_bit ? 1 : -1);
        if (integrate && !cal_mode) coarse_code <= dac_code;
        if (sample_vo) fine_step <= 0;
        else if (fine_step < 8) begin
            if (fine_step == 7) fine_code <= cmp_sar ? dac_code : (dac_code & 8'hfe);
            fine_step <= fine_step + 1;
        end
    end

    integer record, conversions, recorded, limit, cycles, calibrate, warmup;
    logic stepping;
    string record_name, mode;

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic record_conversions(input int count);
        recorded = 0;
        cycles = 0;
        while (recorded < count) begin
            @(posedge clk);
            cycles++;
            if (cycles > (count + 2) * CyclesPerConversion)
                $fatal(1, "model_tb: %0d of %0d conversions in %0d cycles", recorded, count, cycles);
            if (ready) begin
                $fdisplay(record, "code %0d coarse %0d loop %0d fine %0d", data, coarse_code, loop_sum, fine_code);
                recorded++;

                // Next step of a staircase, set in the idle cycles before the next sampling
                if (stepping && count > 1)
                    input_fraction = step_start + (step_stop - step_start) * recorded / (count - 1);
            end
        end
    endtask

    initial begin
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "model_tb: give +vref=V");
        if (!$value$plusargs("record=%s", record_name)) $fatal(1, "model_tb: give +record=FILE");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_tb: give +mode=dc, +mode=sine or +mode=steps");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: give +conversions=N");
        if (!$value$plusargs("calibrate=%d", calibrate)) calibrate = 0;
        vrefp = vref;
        vrefn = 0.0;
        vcm = vref / 2.0;
        amplitude = 0.0;
        phase = 0.0;
        frequency_hz = 0.0;
        input_fraction = 0.0;
        stepping = 1'b0;
        if (mode == "dc") begin
            if (!$value$plusargs("input=%f", input_fraction)) $fatal(1, "model_tb: give +input=FRACTION");
        end else if (mode == "sine") begin
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: give +amplitude=FRACTION");
            if (!$value$plusargs("frequency=%f", frequency_hz)) $fatal(1, "model_tb: give +frequency=HZ");
            if (!$value$plusargs("phase=%f", phase)) phase = 0.0;
        end else if (mode == "steps") begin
            if (!$value$plusargs("start=%f", step_start)) $fatal(1, "model_tb: give +start=FRACTION");
            if (!$value$plusargs("stop=%f", step_stop)) $fatal(1, "model_tb: give +stop=FRACTION");
            input_fraction = step_start;
        end else $fatal(1, "model_tb: unknown mode %s", mode);
        if (!$value$plusargs("warmup=%d", warmup)) warmup = 0;

        record = $fopen(record_name, "w");
        if (record == 0) $fatal(1, "model_tb: cannot write %s", record_name);
        rst_n = 1'b0;
        cal = 1'b0;
        loop_sum = 0;
        fine_step = 8;
        coarse_code = '0;
        fine_code = '0;
        wait_cycles(2);
        @(negedge clk) rst_n = 1'b1;

        // Conversions with design weights, then the calibration
        if (warmup > 0) begin
            $fdisplay(record, "design");
            record_conversions(warmup);
        end
        if (calibrate != 0) begin
            @(negedge clk) cal = 1'b1;
            cycles = 0;
            limit = 40 * CyclesPerConversion;
            while (!cal_busy && cycles < limit) begin
                @(posedge clk);
                cycles++;
            end
            if (!cal_busy) $fatal(1, "model_tb: CAL_BUSY did not rise within %0d cycles", limit);
            @(negedge clk) cal = 1'b0;
            cycles = 0;
            limit = 40 * CyclesPerConversion;
            while (cal_busy && cycles < limit) begin
                @(posedge clk);
                if (ready) $fatal(1, "model_tb: READY during the calibration");
                cycles++;
            end
            if (cal_busy) $fatal(1, "model_tb: the calibration did not end within %0d cycles", limit);
            $fdisplay(record, "calibrated after %0d cycles", cycles);
            record_conversions(1);
        end

        $fdisplay(record, "record");
        stepping = mode == "steps";
        record_conversions(conversions);
        $fdisplay(record, "extremes lsb_min %.6f lsb_max %.6f vo_peak %.6f", core.lsb_min_v, core.lsb_max_v,
                  core.vo_peak_v);
        $fdisplay(record, "end");
        $fclose(record);
        $finish;
    end

endmodule
