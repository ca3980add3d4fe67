// Vector ports for ngspice's d_cosim

`timescale 1ns / 1ps

// The outputs take two ports, because d_cosim's Icarus shim hangs on a port wider than 32 bits. The
// deck's node list runs across both, most significant bit first.
module sequencer_cosim (
    input  logic [4:0]  in,
    output logic [17:0] out,
    output logic [15:0] data
);

    logic [7:0] dac_code;
    logic termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode, loop_dac_fixed;
    logic ready, cal_busy;

    pyras_sequencer sequencer (
        .clk(in[4]), .rst_n(in[3]), .cal(in[2]), .cmp_sar(in[1]), .cmp_dsm(in[0]),
        .dac_code, .termination, .loop_bit, .sample_in, .sample_vo, .integrate, .integrator_reset,
        .cal_mode, .loop_dac_fixed, .data, .ready, .cal_busy
    );

    assign out = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode,
                  loop_dac_fixed, ready, cal_busy};

`ifdef RECORD_DECISIONS
    decision_recorder recorder (
        .clk(in[4]), .cmp_sar(in[1]), .cmp_dsm(in[0]), .calibrating(sequencer.calibrating),
        .weight_index(sequencer.weight_index), .pass_index(sequencer.pass_index), .cycle(sequencer.cycle)
    );
`endif

endmodule
