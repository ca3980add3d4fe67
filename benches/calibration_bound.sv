// Bound on a calibrated code's error from the resolution of each measured δ

`timescale 1ns / 1ps

package calibration_bound;

    // Each stored weight is w_T + Σ w_j + δ_k (C_E: w_3 + δ_E), so an error ε_j of one δ reaches
    // every weight above it. Weight k's error is written as coefficients of ε_0..ε_7 and ε_E, and
    // the code error of (D_c, ΣE) as Σ_k (d_k − c_k)·e_k + (ΣE/64)·e_E. The bound is the sum of
    // the coefficients' magnitudes, each times the resolution of its δ.
    function automatic real code_error_bound(input logic [7:0] coarse_code, input int loop_sum,
                                             input real bit_resolution, input real loop_dac_resolution);
        real coefficient [0:8][0:8];
        real code_coefficient [0:8];
        real bound;

        for (int k = 0; k <= 8; k++)
            for (int j = 0; j <= 8; j++) coefficient[k][j] = (k == j) ? 1.0 : 0.0;
        for (int k = 1; k < 8; k++)
            for (int lower = 0; lower < k; lower++)
                for (int j = 0; j <= 8; j++) coefficient[k][j] += coefficient[lower][j];
        for (int j = 0; j < 8; j++) coefficient[8][j] = coefficient[3][j];

        for (int j = 0; j <= 8; j++) begin
            code_coefficient[j] = coefficient[8][j] * loop_sum / 64.0;
            for (int k = 0; k < 8; k++)
                code_coefficient[j] += (int'(coarse_code[k]) - (k == 7 ? 0 : 1)) * coefficient[k][j];
        end

        bound = 0.0;
        for (int j = 0; j < 8; j++)
            bound += (code_coefficient[j] < 0.0 ? -code_coefficient[j] : code_coefficient[j]) * bit_resolution;
        bound += (code_coefficient[8] < 0.0 ? -code_coefficient[8] : code_coefficient[8]) * loop_dac_resolution;
        return bound;
    endfunction

endpackage
