// d_cosim wrapper that starts the sequencer at one calibration step, WEIGHT and PASS given with -D

`timescale 1ns / 1ps

`ifndef WEIGHT
`define WEIGHT 0
`endif
`ifndef PASS
`define PASS 0
`endif

// The outputs take two ports, because d_cosim's Icarus shim hangs on a port wider than 32 bits. The
// deck's node list runs across both, most significant bit first.
module calibration_cosim (
    input  logic [4:0]  in,
    output logic [17:0] out,
    output logic [15:0] reading
);

    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;
    logic [15:0] data;

    pyras_sequencer sequencer (
        .clk(in[4]), .rst_n(in[3]), .cal(in[2]), .cmp_sar(in[1]), .cmp_dsm(in[0]),
        .dac_code, .termination, .loop_bit, .sample_in, .sample_vo, .integrate, .integrator_reset,
        .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    // Step start
    // The release of reset falls in cycle 0, before any clock edge, so the calibration begins in the
    // first conversion and cycle 0 keeps its conversion controls, which the reset of cycle 1 overrides.
    always @(posedge in[3]) begin
        sequencer.weight_index = 4'(`WEIGHT);
        sequencer.pass_index = 2'(`PASS);
        sequencer.calibrating = 1'b1;
    end

    assign out = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode,
                  loop_dac_fixed, ready, cal_busy};

    // DATA carries the sequencer's own reading, in quarter LSB, because READY stays low in calibration
    assign reading = 16'(sequencer.reading_q);

`ifdef RECORD_DECISIONS
    decision_recorder recorder (
        .clk(in[4]), .cmp_sar(in[1]), .cmp_dsm(in[0]), .calibrating(sequencer.calibrating),
        .weight_index(sequencer.weight_index), .pass_index(sequencer.pass_index), .cycle(sequencer.cycle)
    );
`endif

endmodule
