// Compares the sequencer's outputs in calibration steps (w, p) and (w, q), each started as the
// calibration wrapper starts it, over the window of a calibration conversion's transistor run. Both
// take the same comparator decisions. Plusargs: +weight=W +pass=P +other=Q.

`timescale 1ns / 1ps

module calibration_pass_repeat;

    localparam real Period = 976.5625;
    // The conversion deck's run ends 54.4 periods after the start
    localparam real Window = 54.4 * Period;
    localparam int Seed = 7;

    integer weight = 0;
    integer pass = 0;
    integer other = 0;
    integer seed = Seed;
    integer mismatches = 0;
    integer compared = 0;
    logic started = 1'b0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic cal = 1'b1;
    logic cmp_sar = 1'b0;
    logic cmp_dsm = 1'b0;

    logic [7:0] dac_code_a, dac_code_b;
    logic [15:0] data_a, data_b;
    logic [10:0] controls_a, controls_b;

    pyras_sequencer first (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code(dac_code_a), .termination(controls_a[10]),
        .loop_bit(controls_a[9]), .sample_in(controls_a[8]), .sample_vo(controls_a[7]), .integrate(controls_a[6]),
        .integrator_reset(controls_a[5]), .cal_mode(controls_a[4]), .loop_dac_fixed(controls_a[3]),
        .data(data_a), .ready(controls_a[2]), .cal_busy(controls_a[1])
    );

    pyras_sequencer repeated (
        .clk, .rst_n, .cal, .cmp_sar, .cmp_dsm, .dac_code(dac_code_b), .termination(controls_b[10]),
        .loop_bit(controls_b[9]), .sample_in(controls_b[8]), .sample_vo(controls_b[7]), .integrate(controls_b[6]),
        .integrator_reset(controls_b[5]), .cal_mode(controls_b[4]), .loop_dac_fixed(controls_b[3]),
        .data(data_b), .ready(controls_b[2]), .cal_busy(controls_b[1])
    );

    assign controls_a[0] = 1'b0;
    assign controls_b[0] = 1'b0;

    // What reaches the deck: the bus, DATA and the reading that the wrapper puts out
    wire [50:0] seen_a = {dac_code_a, controls_a, data_a, first.reading_q};
    wire [50:0] seen_b = {dac_code_b, controls_b, data_b, repeated.reading_q};

    // Step start, as in the calibration wrapper
    always @(posedge rst_n) begin
        first.weight_index = 4'(weight);
        first.pass_index = 2'(pass);
        first.calibrating = 1'b1;
        repeated.weight_index = 4'(weight);
        repeated.pass_index = 2'(other);
        repeated.calibrating = 1'b1;
    end

    // Clock and reset as in the conversion deck
    initial begin
        #(Period / 2);
        forever begin
            clk = 1'b1;
            #(Period / 2);
            clk = 1'b0;
            #(Period / 2);
        end
    end

    // Decisions settle well after each edge, as the comparators' do
    always @(posedge clk) #100 cmp_sar = $random(seed);
    always @(negedge clk) #100 cmp_dsm = $random(seed);

    always @(seen_a or seen_b) begin
        #0.01;
        if (started && $realtime <= Window) begin
            compared = compared + 1;
            // An unknown output counts as a difference, since it says nothing of the deck
            if (seen_a !== seen_b || ^seen_a === 1'bx) begin
                if (mismatches < 5)
                    $display("differs at %0.1f ns: %h against %h", $realtime, seen_a, seen_b);
                mismatches = mismatches + 1;
            end
        end
    end

    initial begin
        if (!$value$plusargs("weight=%d", weight) || !$value$plusargs("pass=%d", pass)
                || !$value$plusargs("other=%d", other)) begin
            $display("FATAL: give +weight=W +pass=P +other=Q");
            $finish;
        end
        if (weight < 0 || weight > 8 || pass < 0 || pass > 3 || other < 0 || other > 3) begin
            $display("FATAL: weight %0d with passes %0d and %0d is no pair of calibration steps", weight, pass, other);
            $finish;
        end
        // Reset falls at once and rises a quarter period in, before the first clock edge
        #0.5;
        rst_n = 1'b0;
        #0.5;
        started = 1'b1;
        #(Period / 4 - 0.5);
        rst_n = 1'b1;
        #(Window - Period / 4 - 1);
        $display("compared = %0d", compared);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
