// Real-number model of the Pyras analog core (adc_core), for chip simulations and the model bench.
//
// Each side is solved from charge conservation at every clock edge. The top plate and the LSB node
// are floating nodes tied by the bridge, each with its own parasitic, and every unit capacitor has
// its own value. In phase 2 of an integration cycle the top plate joins the integrator's summing
// node, and the OTA's finite gain, offset, noise and output swing set V_o. The bus is decoded as the
// drivers decode it, 5 ns after each clock edge, once the sequencer's outputs have settled.
// Parameters come from the file named by +pyras_model=FILE, the mismatch seed from +pyras_seed=N.

`timescale 1ns / 1ps

module pyras_core_model (
    input  real  VINP,
    input  real  VINN,
    input  real  VREFP,
    input  real  VREFN,
    input  real  VCM,
    /* verilator lint_off UNUSEDSIGNAL */
    input  real  VDDA,
    input  real  VDDD,
    input  real  VSS,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic CLK,
    input  logic D7,
    input  logic D6,
    input  logic D5,
    input  logic D4,
    input  logic D3,
    input  logic D2,
    input  logic D1,
    input  logic D0,
    input  logic T,
    input  logic E,
    input  logic SAMPIN,
    input  logic SAMPVO,
    input  logic INT,
    input  logic RST,
    input  logic CAL,
    input  logic ECAL,
    output logic CMP_SAR,
    output logic CMP_DSM
);

    // Delay from a clock edge to the bus read: past the sequencer's 3 ns, and before the drivers'
    // middle tap, where the plates take their new levels
    localparam real SettleNs = 5.0;

    localparam real Boltzmann = 1.380649e-23;
    localparam real Femto = 1e-15;

    // Parameters from the file
    real unit_cap_f, bridge_cap_f, lsb_parasitic_f, top_parasitic_f, feedback_cap_f, sum_parasitic_f;
    real ota_gain, ota_gain_swing, ota_swing_v, vo_limit_v, ota_offset_v, ota_noise_v;
    real sar_offset_v, sar_noise_v, loop_offset_v, loop_noise_v;
    real matching_pct_um, unit_area_um2, bridge_area_um2, temperature_c;
    integer mismatch, noise;

    localparam int Keys = 22;

    function automatic int key_index(input logic [8*64-1:0] name);
        case (name)
            "unit_cap_f": key_index = 0;
            "bridge_cap_f": key_index = 1;
            "lsb_parasitic_f": key_index = 2;
            "top_parasitic_f": key_index = 3;
            "feedback_cap_f": key_index = 4;
            "sum_parasitic_f": key_index = 5;
            "ota_gain": key_index = 6;
            "ota_gain_swing": key_index = 7;
            "ota_swing_v": key_index = 8;
            "vo_limit_v": key_index = 9;
            "ota_offset_v": key_index = 10;
            "ota_noise_v": key_index = 11;
            "sar_offset_v": key_index = 12;
            "sar_noise_v": key_index = 13;
            "loop_offset_v": key_index = 14;
            "loop_noise_v": key_index = 15;
            "matching_pct_um": key_index = 16;
            "unit_area_um2": key_index = 17;
            "bridge_area_um2": key_index = 18;
            "temperature_c": key_index = 19;
            "mismatch": key_index = 20;
            "noise": key_index = 21;
            default: key_index = -1;
        endcase
    endfunction

    function automatic string key_text(input int index);
        case (index)
            0: key_text = "unit_cap_f";
            1: key_text = "bridge_cap_f";
            2: key_text = "lsb_parasitic_f";
            3: key_text = "top_parasitic_f";
            4: key_text = "feedback_cap_f";
            5: key_text = "sum_parasitic_f";
            6: key_text = "ota_gain";
            7: key_text = "ota_gain_swing";
            8: key_text = "ota_swing_v";
            9: key_text = "vo_limit_v";
            10: key_text = "ota_offset_v";
            11: key_text = "ota_noise_v";
            12: key_text = "sar_offset_v";
            13: key_text = "sar_noise_v";
            14: key_text = "loop_offset_v";
            15: key_text = "loop_noise_v";
            16: key_text = "matching_pct_um";
            17: key_text = "unit_area_um2";
            18: key_text = "bridge_area_um2";
            19: key_text = "temperature_c";
            20: key_text = "mismatch";
            21: key_text = "noise";
            default: key_text = "?";
        endcase
    endfunction

    // Icarus scans %s into vectors only, and mishandles string arrays, so the key is read into a
    // vector and the values are kept by index
    string file_name, line;
    logic [8*64-1:0] key_word;
    real key_value;
    real values [0:Keys-1];
    logic [Keys-1:0] seen;
    integer file, count, index;

    task read_parameters();
        seen = '0;
        if (!$value$plusargs("pyras_model=%s", file_name))
            $fatal(1, "pyras_core_model: no parameter file, give +pyras_model=FILE");
        file = $fopen(file_name, "r");
        if (file == 0) $fatal(1, "pyras_core_model: cannot open the parameter file %s", file_name);
        while ($fgets(line, file) != 0) begin
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0) line = "";
                    else line = line.substr(0, i - 1);
                    break;
                end
            count = $sscanf(line, "%s = %f", key_word, key_value);
            if (count <= 0) continue;
            if (count != 2) $fatal(1, "pyras_core_model: %s: cannot read the line '%s'", file_name, line);
            index = key_index(key_word);
            if (index < 0) $fatal(1, "pyras_core_model: %s: unknown key '%0s'", file_name, key_word);
            values[index] = key_value;
            seen[index] = 1'b1;
        end
        $fclose(file);
        for (int k = 0; k < Keys; k++)
            if (!seen[k]) $fatal(1, "pyras_core_model: %s: the key '%s' is missing", file_name, key_text(k));
        unit_cap_f = values[0];
        bridge_cap_f = values[1];
        lsb_parasitic_f = values[2];
        top_parasitic_f = values[3];
        feedback_cap_f = values[4];
        sum_parasitic_f = values[5];
        ota_gain = values[6];
        ota_gain_swing = values[7];
        ota_swing_v = values[8];
        vo_limit_v = values[9];
        ota_offset_v = values[10];
        ota_noise_v = values[11];
        sar_offset_v = values[12];
        sar_noise_v = values[13];
        loop_offset_v = values[14];
        loop_noise_v = values[15];
        matching_pct_um = values[16];
        unit_area_um2 = values[17];
        bridge_area_um2 = values[18];
        temperature_c = values[19];
        mismatch = integer'(values[20]);
        noise = integer'(values[21]);
        if (unit_cap_f <= 0 || bridge_cap_f <= 0 || feedback_cap_f <= 0 || ota_gain <= 1 || ota_gain_swing <= 1
            || ota_swing_v <= 0 || vo_limit_v <= 0 || unit_area_um2 <= 0 || bridge_area_um2 <= 0
            || lsb_parasitic_f < 0 || top_parasitic_f < 0 || sum_parasitic_f < 0)
            $fatal(1, "pyras_core_model: %s: a capacitor, gain or swing is not positive", file_name);
        if ((mismatch != 0 && mismatch != 1) || (noise != 0 && noise != 1))
            $fatal(1, "pyras_core_model: %s: mismatch and noise must be 0 or 1", file_name);
    endtask

    // Capacitors

    // Units of one side in drawing order: bit 7 (8), bit 6 (4), bit 5 (2), bit 4 (1), the fifth unit,
    // bit 3 (8), bit 2 (4), bit 1 (2), bit 0 (1), the termination unit, C_E (8). Group 8 is the
    // termination, 9 is C_E and 10 the fifth unit.
    localparam int Units = 40;
    localparam int Groups = 11;

    function automatic int unit_group(input int unit);
        if (unit < 8) unit_group = 7;
        else if (unit < 12) unit_group = 6;
        else if (unit < 14) unit_group = 5;
        else if (unit < 15) unit_group = 4;
        else if (unit < 16) unit_group = 10;
        else if (unit < 24) unit_group = 3;
        else if (unit < 28) unit_group = 2;
        else if (unit < 30) unit_group = 1;
        else if (unit < 31) unit_group = 0;
        else if (unit < 32) unit_group = 8;
        else unit_group = 9;
    endfunction

    real unit_p [0:Units-1];
    real unit_n [0:Units-1];
    real group_p [0:Groups-1];
    real group_n [0:Groups-1];
    real feedback_unit_p [0:2];
    real feedback_unit_n [0:2];

    // Per side: bridge, C_F, the MSB side's 16 units, the fifth unit, bits 3 to 0, the termination,
    // C_E, and the total capacitance of the top plate and of the LSB node
    real bridge_p, bridge_n, feedback_p, feedback_n, msb_p, msb_n, fifth_p, fifth_n;
    real lsb_bits_p, lsb_bits_n, termination_p, termination_n, loop_dac_p, loop_dac_n;
    real top_cap_p, top_cap_n, lsb_cap_p, lsb_cap_n, top_parasitic, lsb_parasitic, sum_parasitic;

    // C times the reference level of each 4-bit half of the code
    real msb_level_p [0:15];
    real msb_level_n [0:15];
    real lsb_level_p [0:15];
    real lsb_level_n [0:15];

    // Full-swing weights in output LSB, the termination unit at exactly 256, read by testbenches
    /* verilator lint_off UNUSEDSIGNAL */
    real true_weight_lsb [0:9];
    /* verilator lint_on UNUSEDSIGNAL */

    integer mismatch_seed;
    /* verilator lint_off UNUSEDSIGNAL */
    integer noise_seed;
    /* verilator lint_on UNUSEDSIGNAL */

    // $dist_normal returns an integer, so the draws are in millionths
    function automatic real mismatch_draw(input real sigma);
        mismatch_draw = sigma * real'($dist_normal(mismatch_seed, 0, 1000000)) / 1.0e6;
    endfunction

    function automatic real noise_draw(input real sigma);
        noise_draw = noise != 0 ? sigma * real'($dist_normal(noise_seed, 0, 1000000)) / 1.0e6 : 0.0;
    endfunction

    function automatic real ktc_voltage(input real capacitance);
        ktc_voltage = noise_draw($sqrt(Boltzmann * (temperature_c + 273.15) / capacitance));
    endfunction

    task automatic draw_capacitors();
        real unit_sigma, bridge_sigma, charge_p, charge_n, termination_charge;
        logic [3:0] group;
        unit_sigma = mismatch != 0 ? 0.01 * matching_pct_um / $sqrt(unit_area_um2) : 0.0;
        bridge_sigma = mismatch != 0 ? 0.01 * matching_pct_um / $sqrt(bridge_area_um2) : 0.0;
        for (int g = 0; g < Groups; g++) begin
            group_p[g] = 0.0;
            group_n[g] = 0.0;
        end
        for (int u = 0; u < Units; u++) begin
            group = 4'(unit_group(u));
            unit_p[u] = unit_cap_f * Femto * (1.0 + mismatch_draw(unit_sigma));
            group_p[group] += unit_p[u];
        end
        for (int u = 0; u < Units; u++) begin
            group = 4'(unit_group(u));
            unit_n[u] = unit_cap_f * Femto * (1.0 + mismatch_draw(unit_sigma));
            group_n[group] += unit_n[u];
        end
        bridge_p = bridge_cap_f * Femto * (1.0 + mismatch_draw(bridge_sigma));
        bridge_n = bridge_cap_f * Femto * (1.0 + mismatch_draw(bridge_sigma));
        feedback_p = 0.0;
        feedback_n = 0.0;
        for (int u = 0; u < 3; u++) begin
            feedback_unit_p[u] = feedback_cap_f / 3.0 * Femto * (1.0 + mismatch_draw(unit_sigma));
            feedback_unit_n[u] = feedback_cap_f / 3.0 * Femto * (1.0 + mismatch_draw(unit_sigma));
            feedback_p += feedback_unit_p[u];
            feedback_n += feedback_unit_n[u];
        end
        top_parasitic = top_parasitic_f * Femto;
        lsb_parasitic = lsb_parasitic_f * Femto;
        sum_parasitic = sum_parasitic_f * Femto;

        fifth_p = group_p[10];
        fifth_n = group_n[10];
        msb_p = group_p[7] + group_p[6] + group_p[5] + group_p[4] + fifth_p;
        msb_n = group_n[7] + group_n[6] + group_n[5] + group_n[4] + fifth_n;
        lsb_bits_p = group_p[3] + group_p[2] + group_p[1] + group_p[0];
        lsb_bits_n = group_n[3] + group_n[2] + group_n[1] + group_n[0];
        termination_p = group_p[8];
        termination_n = group_n[8];
        loop_dac_p = group_p[9];
        loop_dac_n = group_n[9];
        top_cap_p = msb_p + bridge_p + top_parasitic;
        top_cap_n = msb_n + bridge_n + top_parasitic;
        lsb_cap_p = lsb_bits_p + termination_p + loop_dac_p + bridge_p + lsb_parasitic;
        lsb_cap_n = lsb_bits_n + termination_n + loop_dac_n + bridge_n + lsb_parasitic;

        // Charge into a held top plate for a full swing of each group, both sides
        termination_charge = (termination_p * bridge_p / lsb_cap_p + termination_n * bridge_n / lsb_cap_n);
        for (int g = 0; g < 10; g++) begin
            charge_p = g <= 3 || g >= 8 ? group_p[g] * bridge_p / lsb_cap_p : group_p[g];
            charge_n = g <= 3 || g >= 8 ? group_n[g] * bridge_n / lsb_cap_n : group_n[g];
            true_weight_lsb[g] = 256.0 * (charge_p + charge_n) / termination_charge;
        end
    endtask

    // Reference levels of every half code, again whenever a reference has moved
    real table_vrefp, table_vrefn;

    task automatic level_tables();
        real high, low;
        table_vrefp = VREFP;
        table_vrefn = VREFN;
        for (int half = 0; half < 16; half++) begin
            msb_level_p[half] = 0.0;
            msb_level_n[half] = 0.0;
            lsb_level_p[half] = 0.0;
            lsb_level_n[half] = 0.0;
            for (int k = 0; k < 4; k++) begin
                high = VREFP;
                low = VREFN;
                if (half[k] == 1'b0) begin
                    high = VREFN;
                    low = VREFP;
                end
                msb_level_p[half] += group_p[k + 4] * high;
                msb_level_n[half] += group_n[k + 4] * low;
                lsb_level_p[half] += group_p[k] * high;
                lsb_level_n[half] += group_n[k] * low;
            end
        end
    endtask

    // Node state: bottom-plate sums (C times V on each side of the bridge), node voltages and the
    // charges of the floating nodes
    real top_bottoms_p, top_bottoms_n, lsb_bottoms_p, lsb_bottoms_n, bit_bottoms_p, bit_bottoms_n;
    real top_p, top_n, lsb_p, lsb_n, summing_p, summing_n, out_p, out_n;
    real top_charge_p, top_charge_n, lsb_charge_p, lsb_charge_n, sum_charge_p, sum_charge_n;
    logic top_held, lsb_held, joined, integrator_reset, vo_late, vo_second, vo_hold;

    // Extremes for the bench
    real lsb_max_v, lsb_min_v, vo_peak_v;

    // Bus decoding

    task automatic apply_bus(input logic phase1);
        logic sampling, dac_on, termination_high, termination_driven, loop_dac_driven;
        logic [7:0] code;
        real in_p, in_n, termination_level_p, termination_level_n, loop_dac_level_p, loop_dac_level_n;
        if (VREFP != table_vrefp || VREFN != table_vrefn) level_tables();
        code = {D7, D6, D5, D4, D3, D2, D1, D0};
        sampling = SAMPIN || SAMPVO;
        top_held = phase1 && (sampling || (CAL && INT));
        lsb_held = phase1 && sampling;
        // The drivers' latches count the V_o sampling cycles off SAMPVO: the VO switches close from
        // the second cycle, and the DAC stays off from its phase 2 until SAMPVO falls
        if (phase1) begin
            vo_second = vo_late;
        end else begin
            vo_hold = vo_second;
            vo_late = SAMPVO;
        end
        dac_on = !(phase1 && sampling) && !(vo_hold && SAMPVO);
        joined = !phase1 && INT;

        // MSB side: the code, or the input or V_o while sampling; bits 3 to 0 sample VCM. Plates
        // that neither the DAC nor a sampling switch drives float on what they had.
        if (dac_on) begin
            top_bottoms_p = msb_level_p[code[7:4]] + fifth_p * VCM;
            top_bottoms_n = msb_level_n[code[7:4]] + fifth_n * VCM;
            bit_bottoms_p = lsb_level_p[code[3:0]];
            bit_bottoms_n = lsb_level_n[code[3:0]];
        end else if (phase1 && sampling) begin
            if (SAMPIN || vo_second) begin
                in_p = SAMPIN ? VINP : out_p;
                in_n = SAMPIN ? VINN : out_n;
                top_bottoms_p = msb_p * in_p;
                top_bottoms_n = msb_n * in_n;
            end
            bit_bottoms_p = lsb_bits_p * VCM;
            bit_bottoms_n = lsb_bits_n * VCM;
        end
        lsb_bottoms_p = bit_bottoms_p;
        lsb_bottoms_n = bit_bottoms_n;

        // Termination: the high level in phase 2 of integration, or T in both phases of a
        // calibration integration; C_E: E in phase 2 of integration, or in both phases with ECAL
        termination_driven = INT && (CAL || !phase1);
        termination_high = T || !CAL;
        termination_level_p = termination_driven ? (termination_high ? VREFP : VREFN) : VCM;
        termination_level_n = termination_driven ? (termination_high ? VREFN : VREFP) : VCM;
        loop_dac_driven = INT && (ECAL || !phase1);
        loop_dac_level_p = loop_dac_driven ? (E ? VREFP : VREFN) : VCM;
        loop_dac_level_n = loop_dac_driven ? (E ? VREFN : VREFP) : VCM;
        lsb_bottoms_p += termination_p * termination_level_p + loop_dac_p * loop_dac_level_p;
        lsb_bottoms_n += termination_n * termination_level_n + loop_dac_n * loop_dac_level_n;
    endtask

    // Charge equations

    // Top plate: Q = C_top·V_top − C_b·V_lsb − Σ C·V_bottom; LSB node likewise with C_lsb
    task automatic store_top_charges();
        top_charge_p = top_cap_p * top_p - bridge_p * lsb_p - top_bottoms_p;
        top_charge_n = top_cap_n * top_n - bridge_n * lsb_n - top_bottoms_n;
    endtask

    task automatic store_lsb_charges();
        lsb_charge_p = lsb_cap_p * lsb_p - bridge_p * top_p - lsb_bottoms_p;
        lsb_charge_n = lsb_cap_n * lsb_n - bridge_n * top_n - lsb_bottoms_n;
    endtask

    // A floating top plate and LSB node, or either one beside a held one
    task automatic solve_side(input real top_charge, input real lsb_charge, input real top_bottoms,
                              input real lsb_bottoms, input real top_cap, input real lsb_cap,
                              input real bridge, output real top, output real lsb);
        real top_known, lsb_known;
        top_known = top_charge + top_bottoms;
        lsb_known = lsb_charge + lsb_bottoms;
        if (top_held && lsb_held) begin
            top = VCM;
            lsb = VCM;
        end else if (top_held) begin
            top = VCM;
            lsb = (lsb_known + bridge * VCM) / lsb_cap;
        end else if (lsb_held) begin
            lsb = VCM;
            top = (top_known + bridge * VCM) / top_cap;
        end else begin
            top = (top_known * lsb_cap + bridge * lsb_known) / (top_cap * lsb_cap - bridge * bridge);
            lsb = (lsb_known + bridge * top) / lsb_cap;
        end
    endtask

    task automatic solve_floating();
        solve_side(top_charge_p, lsb_charge_p, top_bottoms_p, lsb_bottoms_p, top_cap_p, lsb_cap_p, bridge_p,
                   top_p, lsb_p);
        solve_side(top_charge_n, lsb_charge_n, top_bottoms_n, lsb_bottoms_n, top_cap_n, lsb_cap_n, bridge_n,
                   top_n, lsb_n);
    endtask

    // OTA gain against the output swing a side: ota_gain at zero, ota_gain_swing at ota_swing_v
    real gain_curve;

    function automatic real gain_at(input real swing);
        gain_at = ota_gain / (1.0 + gain_curve * swing * swing);
    endfunction

    // Phase 2 of integration. With the LSB node eliminated, each summing node obeys
    // C_joined·V = K + C_F·V_out, and the OTA sets V_out,p − V_out,n = −A·(V_p − V_n − V_os) with the
    // output common mode at VCM.
    real joined_p, joined_n, slope;

    task automatic integrator_constants();
        gain_curve = (ota_gain / ota_gain_swing - 1.0) / (ota_swing_v * ota_swing_v);
        if (gain_curve < 0.0) gain_curve = 0.0;
        joined_p = top_cap_p + feedback_p + sum_parasitic - bridge_p * bridge_p / lsb_cap_p;
        joined_n = top_cap_n + feedback_n + sum_parasitic - bridge_n * bridge_n / lsb_cap_n;
        slope = feedback_p / (2.0 * joined_p) + feedback_n / (2.0 * joined_n);
    endtask

    task automatic solve_integrator();
        real known_p, known_n, error, difference, gain;
        known_p = top_charge_p + sum_charge_p + top_bottoms_p + bridge_p * (lsb_charge_p + lsb_bottoms_p) / lsb_cap_p;
        known_n = top_charge_n + sum_charge_n + top_bottoms_n + bridge_n * (lsb_charge_n + lsb_bottoms_n) / lsb_cap_n;
        error = (known_p + feedback_p * VCM) / joined_p - (known_n + feedback_n * VCM) / joined_n
            - ota_offset_v - noise_draw(ota_noise_v);

        // The gain falls with the swing, so the solution at full gain is refined once
        difference = -ota_gain * error / (1.0 + ota_gain * slope);
        gain = gain_at(difference / 2.0);
        difference = -gain * error / (1.0 + gain * slope);
        if (difference > 2.0 * vo_limit_v) difference = 2.0 * vo_limit_v;
        if (difference < -2.0 * vo_limit_v) difference = -2.0 * vo_limit_v;

        out_p = VCM + difference / 2.0;
        out_n = VCM - difference / 2.0;
        top_p = (known_p + feedback_p * out_p) / joined_p;
        top_n = (known_n + feedback_n * out_n) / joined_n;
        summing_p = top_p;
        summing_n = top_n;
        lsb_p = (lsb_charge_p + lsb_bottoms_p + bridge_p * top_p) / lsb_cap_p;
        lsb_n = (lsb_charge_n + lsb_bottoms_n + bridge_n * top_n) / lsb_cap_n;
        if (difference > vo_peak_v) vo_peak_v = difference;
        if (-difference > vo_peak_v) vo_peak_v = -difference;
    endtask

    // Integrator reset: both plates of C_F on VCM. The charge left at release carries its kT/C.
    task automatic integrator_reset_step();
        real sigma;
        if (RST) begin
            out_p = VCM;
            out_n = VCM;
            summing_p = VCM;
            summing_n = VCM;
            sum_charge_p = sum_parasitic * VCM;
            sum_charge_n = sum_parasitic * VCM;
        end else if (integrator_reset) begin
            sigma = $sqrt(Boltzmann * (temperature_c + 273.15) * (feedback_p + sum_parasitic));
            sum_charge_p += noise_draw(sigma);
            sum_charge_n += noise_draw(sigma);
        end
        integrator_reset = RST;
    endtask

    task automatic track_lsb();
        if (lsb_p > lsb_max_v) lsb_max_v = lsb_p;
        if (lsb_n > lsb_max_v) lsb_max_v = lsb_n;
        if (lsb_p < lsb_min_v) lsb_min_v = lsb_p;
        if (lsb_n < lsb_min_v) lsb_min_v = lsb_n;
    endtask

    // Clock edges

    // Start of phase 1: the summing nodes let go of the top plates, the loop comparator decides on
    // V_o, then the resets close and the plates take their new levels
    task automatic rising_edge();
        if (joined) begin
            sum_charge_p = (feedback_p + sum_parasitic) * summing_p - feedback_p * out_p;
            sum_charge_n = (feedback_n + sum_parasitic) * summing_n - feedback_n * out_n;
            store_top_charges();
        end
        integrator_reset_step();
        CMP_DSM = out_p - out_n - loop_offset_v + noise_draw(loop_noise_v) > 0.0;
        apply_bus(1'b1);
        solve_floating();
        track_lsb();
    endtask

    // Start of phase 2: the held nodes are released with their kT/C, then the plates take their
    // new levels, and outside integration the SAR comparator decides on the top plates
    task automatic falling_edge();
        if (top_held) begin
            top_p = VCM + ktc_voltage(top_cap_p - (lsb_held ? 0.0 : bridge_p * bridge_p / lsb_cap_p));
            top_n = VCM + ktc_voltage(top_cap_n - (lsb_held ? 0.0 : bridge_n * bridge_n / lsb_cap_n));
        end
        if (lsb_held) begin
            lsb_p = VCM + ktc_voltage(lsb_cap_p);
            lsb_n = VCM + ktc_voltage(lsb_cap_n);
            store_lsb_charges();
        end else begin
            lsb_p = (lsb_charge_p + lsb_bottoms_p + bridge_p * top_p) / lsb_cap_p;
            lsb_n = (lsb_charge_n + lsb_bottoms_n + bridge_n * top_n) / lsb_cap_n;
        end
        if (top_held) store_top_charges();
        integrator_reset_step();
        apply_bus(1'b0);
        if (joined) solve_integrator();
        else solve_floating();
        if (!INT) CMP_SAR = top_n - top_p - sar_offset_v + noise_draw(sar_noise_v) > 0.0;
        track_lsb();
    endtask

    // Start-up

    initial begin
        CMP_SAR = 1'b0;
        CMP_DSM = 1'b0;
        read_parameters();
        if (mismatch != 0 && !$value$plusargs("pyras_seed=%d", mismatch_seed))
            $fatal(1, "pyras_core_model: mismatch is on, give +pyras_seed=N");
        if (mismatch == 0) mismatch_seed = 1;
        noise_seed = 7919 * mismatch_seed + 17;
        draw_capacitors();
        integrator_constants();
        table_vrefp = 0.0;
        table_vrefn = 0.0;
        top_held = 1'b0;
        lsb_held = 1'b0;
        joined = 1'b0;
        vo_late = 1'b0;
        vo_second = 1'b0;
        vo_hold = 1'b0;
        integrator_reset = 1'b1;
        lsb_max_v = -1.0e9;
        lsb_min_v = 1.0e9;
        vo_peak_v = 0.0;
        top_bottoms_p = 0.0;
        top_bottoms_n = 0.0;
        lsb_bottoms_p = 0.0;
        lsb_bottoms_n = 0.0;
        bit_bottoms_p = 0.0;
        bit_bottoms_n = 0.0;
        top_charge_p = 0.0;
        top_charge_n = 0.0;
        lsb_charge_p = 0.0;
        lsb_charge_n = 0.0;
        sum_charge_p = 0.0;
        sum_charge_n = 0.0;
        out_p = 0.0;
        out_n = 0.0;
    end

    always @(posedge CLK) begin
        #(SettleNs);
        rising_edge();
    end

    always @(negedge CLK) begin
        #(SettleNs);
        falling_edge();
    end

endmodule
