// Vector ports for ngspice's d_cosim, which takes one input and one output vector

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [4:0]  in,
    output logic [33:0] out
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

    assign out = {dac_code, termination, loop_bit, sample_in, sample_vo, integrate, integrator_reset, cal_mode,
                  loop_dac_fixed, ready, cal_busy, data};

endmodule
