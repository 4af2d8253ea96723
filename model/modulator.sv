// Behavioural model of the second-order modulator
`timescale 1ns / 1fs

`define STANDARD_NORMAL(seed) ($dist_normal(seed, 0, 1000000) * 1.0e-6)

// Real-number model of the modulator with one update at each rising clock edge. The update
// walks through one period of the circuit in order: Cs1 samples the input on ph1 with its kT/C
// noise and the charge that S1 leaves as it turns off, Cs2 samples the first integrator on ph1d,
// both integrators take their charge on ph2 with the OTAs' gain, settling and swing, and the
// comparator decides at the strobe. Every block effect is switched in the parameter file named
// by +params=PATH, and +ideal runs the quantisation-only loop without a file. With chop_en high
// ota1's offset and noise change sign every period, as the chopper in the circuit turns them over.
module modulator_model (
    input  logic clk,
    input  logic rst_n,
    input  logic chop_en,
    input  real  vin,
    output logic bit_out
);

    localparam real PI = 3.14159265358979323846;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real SAMPLING_FREQUENCY = 2.56e6;

    // flicker generator: first-order sections with corners from 1 Hz up in steps of 4
    localparam integer FLICKER_SECTIONS = 10;
    localparam real FLICKER_LOWEST_CORNER = 1.0;
    localparam real FLICKER_CORNER_RATIO = 4.0;

    // parameter file line, newline included
    localparam integer LINE_LENGTH = 1024;

    // effect switches
    integer ota1_gain_enable, ota1_swing_enable, ota1_settling_enable, ota1_noise_enable, ota1_offset_enable;
    integer ota2_gain_enable, ota2_swing_enable;
    integer ktc_noise_enable, injection_enable, comparator_enable;

    // capacitors, references and conditions
    real cs1, cint1, cs2, cd2, cint2, hold_capacitance;
    real reference_voltage, input_common_mode, vocm, temperature, ph2_length;
    integer noise_seed;

    // ota1
    real ota1_dc_gain_db, ota1_input_capacitance, ota1_ugf, ota1_slew_rate;
    real ota1_output_low, ota1_output_high;
    real ota1_noise_white_density_est, ota1_noise_flicker_coefficient_est;
    real ota1_offset, chop_residual_charge;

    // ota2
    real ota2_dc_gain_db, ota2_input_capacitance, ota2_output_low, ota2_output_high;

    // comparator
    real comparator_offset, comparator_hysteresis;

    // S1 injection
    string injection_form;
    bit injection_from_table;
    real s1_threshold, s1_body_factor, s1_surface_potential, s1_beta;
    real s1_gate_capacitance, s1_overlap_capacitance, s1_gate_high, s1_gate_low, s1_fall_rate;
    real injection_table_input [$];
    real injection_table_error [$];

    // derived per-period constants
    real integrator1_leak, integrator1_gain, integrator1_tau;
    real integrator2_leak, integrator2_signal_gain, integrator2_dac_gain;
    real sample_sigma, hold_sigma, dac_sigma, cs2_sigma, cd2_sigma;
    real ota1_white_sigma, ota1_offset_voltage, chop_residual_step;
    real flicker_pole [0:FLICKER_SECTIONS-1];
    real flicker_drive [0:FLICKER_SECTIONS-1];

    // state
    real integrator1, integrator2, chop_sign;
    real flicker_state [0:FLICKER_SECTIONS-1];
    bit latched_bit;
    integer seed_sample, seed_hold, seed_dac, seed_cs2, seed_cd2, seed_white, seed_flicker;
    bit parameters_ready = 0;

    // Parameter file

    string seen_names [$];

    function automatic real number(input string text, input string where);
        real value;
        string rest;
        if ($sscanf(text, "%g%s", value, rest) != 1)
            $fatal(1, "modulator_model: %s: '%s' is not a number", where, text);
        return value;
    endfunction

    function automatic integer switch_value(input string text, input string where);
        real value;
        value = number(text, where);
        if (value != 0.0 && value != 1.0)
            $fatal(1, "modulator_model: %s: an effect switch takes 0 or 1, not %s", where, text);
        return integer'(value);
    endfunction

    function automatic bit was_seen(input string name);
        foreach (seen_names[i])
            if (seen_names[i] == name) return 1;
        return 0;
    endfunction

    task automatic set_parameter(input string name, input string text, input string where);
        real value;
        if (was_seen(name))
            $fatal(1, "modulator_model: %s: %s is given twice", where, name);
        seen_names.push_back(name);

        if (name == "injection_form") begin
            if (text != "erf" && text != "table")
                $fatal(1, "modulator_model: %s: injection_form is erf or table, not %s", where, text);
            injection_form = text;
        end else if (name == "noise_seed") begin
            value = number(text, where);
            if (value != real'(integer'(value)))
                $fatal(1, "modulator_model: %s: noise_seed must be an integer", where);
            noise_seed = integer'(value);
        end else if (name == "ota1_gain_enable")     ota1_gain_enable = switch_value(text, where);
        else if (name == "ota1_swing_enable")    ota1_swing_enable = switch_value(text, where);
        else if (name == "ota1_settling_enable") ota1_settling_enable = switch_value(text, where);
        else if (name == "ota1_noise_enable")    ota1_noise_enable = switch_value(text, where);
        else if (name == "ota1_offset_enable")   ota1_offset_enable = switch_value(text, where);
        else if (name == "ota2_gain_enable")     ota2_gain_enable = switch_value(text, where);
        else if (name == "ota2_swing_enable")    ota2_swing_enable = switch_value(text, where);
        else if (name == "ktc_noise_enable")     ktc_noise_enable = switch_value(text, where);
        else if (name == "injection_enable")     injection_enable = switch_value(text, where);
        else if (name == "comparator_enable")    comparator_enable = switch_value(text, where);
        else begin
            value = number(text, where);
            if      (name == "cs1")                    cs1 = value;
            else if (name == "cint1")                  cint1 = value;
            else if (name == "cs2")                    cs2 = value;
            else if (name == "cd2")                    cd2 = value;
            else if (name == "cint2")                  cint2 = value;
            else if (name == "hold_capacitance")       hold_capacitance = value;
            else if (name == "reference_voltage")      reference_voltage = value;
            else if (name == "input_common_mode")      input_common_mode = value;
            else if (name == "vocm")                   vocm = value;
            else if (name == "temperature")            temperature = value;
            else if (name == "ph2_length")             ph2_length = value;
            else if (name == "ota1_dc_gain_db")        ota1_dc_gain_db = value;
            else if (name == "ota1_input_capacitance") ota1_input_capacitance = value;
            else if (name == "ota1_ugf")               ota1_ugf = value;
            else if (name == "ota1_slew_rate")         ota1_slew_rate = value;
            else if (name == "ota1_output_low")        ota1_output_low = value;
            else if (name == "ota1_output_high")       ota1_output_high = value;
            else if (name == "ota1_noise_white_density_est")       ota1_noise_white_density_est = value;
            else if (name == "ota1_noise_flicker_coefficient_est") ota1_noise_flicker_coefficient_est = value;
            else if (name == "ota1_offset")            ota1_offset = value;
            else if (name == "chop_residual_charge")   chop_residual_charge = value;
            else if (name == "ota2_dc_gain_db")        ota2_dc_gain_db = value;
            else if (name == "ota2_input_capacitance") ota2_input_capacitance = value;
            else if (name == "ota2_output_low")        ota2_output_low = value;
            else if (name == "ota2_output_high")       ota2_output_high = value;
            else if (name == "comparator_offset")      comparator_offset = value;
            else if (name == "comparator_hysteresis")  comparator_hysteresis = value;
            else if (name == "s1_threshold")           s1_threshold = value;
            else if (name == "s1_body_factor")         s1_body_factor = value;
            else if (name == "s1_surface_potential")   s1_surface_potential = value;
            else if (name == "s1_beta")                s1_beta = value;
            else if (name == "s1_gate_capacitance")    s1_gate_capacitance = value;
            else if (name == "s1_overlap_capacitance") s1_overlap_capacitance = value;
            else if (name == "s1_gate_high")           s1_gate_high = value;
            else if (name == "s1_gate_low")            s1_gate_low = value;
            else if (name == "s1_fall_rate")           s1_fall_rate = value;
            else $fatal(1, "modulator_model: %s: unknown parameter %s", where, name);
        end
    endtask

    task automatic add_injection_point(input string input_text, input string error_text, input string where);
        real point_input;
        point_input = number(input_text, where);
        if (injection_table_input.size() > 0 && point_input <= injection_table_input[$])
            $fatal(1, "modulator_model: %s: injection_point inputs must rise", where);
        injection_table_input.push_back(point_input);
        injection_table_error.push_back(number(error_text, where));
    endtask

    task automatic require(input string name, input string path);
        if (!was_seen(name))
            $fatal(1, "modulator_model: %s: required parameter %s is missing", path, name);
    endtask

    task automatic read_parameters(input string path);
        integer file, line_number, count, cut;
        reg [8 * LINE_LENGTH - 1:0] buffer;
        string line, name, first, second, extra, where;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "modulator_model: cannot open parameter file %s", path);

        line_number = 0;
        // Icarus 12 reads a line into a vector only, not into a string.
        while ($fgets(buffer, file) > 0) begin
            line = string'(buffer);
            line_number++;
            $sformat(where, "%s:%0d", path, line_number);
            if (line[line.len() - 1] != "\n" && !$feof(file))
                $fatal(1, "modulator_model: %s: line longer than %0d characters", where, LINE_LENGTH - 1);
            cut = 0;
            while (cut < line.len() && line[cut] != "#")
                cut++;
            line = line.substr(0, cut - 1);
            name = "";
            count = $sscanf(line, "%s %s %s %s", name, first, second, extra);

            if (count <= 0) begin
                // blank or comment line
            end else if (name == "injection_point") begin
                if (count != 3)
                    $fatal(1, "modulator_model: %s: injection_point takes an input and an error", where);
                add_injection_point(first, second, where);
            end else begin
                if (count != 2)
                    $fatal(1, "modulator_model: %s: expected one name and one value", where);
                set_parameter(name, first, where);
            end
        end
        $fclose(file);

        require("ota1_gain_enable", path);
        require("ota1_swing_enable", path);
        require("ota1_settling_enable", path);
        require("ota1_noise_enable", path);
        require("ota1_offset_enable", path);
        require("ota2_gain_enable", path);
        require("ota2_swing_enable", path);
        require("ktc_noise_enable", path);
        require("injection_enable", path);
        require("comparator_enable", path);
        require("cs1", path);
        require("cint1", path);
        require("cs2", path);
        require("cd2", path);
        require("cint2", path);
        require("hold_capacitance", path);
        require("reference_voltage", path);
        require("input_common_mode", path);
        require("vocm", path);
        require("temperature", path);
        require("ph2_length", path);
        require("noise_seed", path);
        require("ota1_dc_gain_db", path);
        require("ota1_input_capacitance", path);
        require("ota1_ugf", path);
        require("ota1_slew_rate", path);
        require("ota1_output_low", path);
        require("ota1_output_high", path);
        require("ota1_noise_white_density_est", path);
        require("ota1_noise_flicker_coefficient_est", path);
        require("ota1_offset", path);
        require("chop_residual_charge", path);
        require("ota2_dc_gain_db", path);
        require("ota2_input_capacitance", path);
        require("ota2_output_low", path);
        require("ota2_output_high", path);
        require("comparator_offset", path);
        require("comparator_hysteresis", path);
        require("injection_form", path);

        if (injection_form == "erf") begin
            require("s1_threshold", path);
            require("s1_body_factor", path);
            require("s1_surface_potential", path);
            require("s1_beta", path);
            require("s1_gate_capacitance", path);
            require("s1_overlap_capacitance", path);
            require("s1_gate_high", path);
            require("s1_gate_low", path);
            require("s1_fall_rate", path);
            if (injection_table_input.size() > 0)
                $fatal(1, "modulator_model: %s: injection_point lines need injection_form table", path);
        end else if (injection_table_input.size() < 2) begin
            $fatal(1, "modulator_model: %s: injection_form table needs two injection_point lines or more",
                   path);
        end

        if (cs1 <= 0.0 || cint1 <= 0.0 || cs2 <= 0.0 || cd2 <= 0.0 || cint2 <= 0.0 || hold_capacitance <= 0.0)
            $fatal(1, "modulator_model: %s: every capacitance must be positive", path);
        if (ota1_settling_enable && (ota1_ugf <= 0.0 || ota1_slew_rate <= 0.0 || ph2_length <= 0.0))
            $fatal(1, "modulator_model: %s: settling needs a positive ota1_ugf, ota1_slew_rate and ph2_length",
                   path);
        if (ota1_swing_enable && !(ota1_output_low < vocm && vocm < ota1_output_high))
            $fatal(1, "modulator_model: %s: vocm must lie inside ota1's output range", path);
        if (ota2_swing_enable && !(ota2_output_low < vocm && vocm < ota2_output_high))
            $fatal(1, "modulator_model: %s: vocm must lie inside ota2's output range", path);
    endtask

    // The quantisation-only loop needs only the capacitor ratios and the reference.
    task automatic use_ideal_parameters();
        ota1_gain_enable = 0;
        ota1_swing_enable = 0;
        ota1_settling_enable = 0;
        ota1_noise_enable = 0;
        ota1_offset_enable = 0;
        ota2_gain_enable = 0;
        ota2_swing_enable = 0;
        ktc_noise_enable = 0;
        injection_enable = 0;
        comparator_enable = 0;
        cs1 = 1.0e-12;
        cint1 = 4.0e-12;
        cs2 = 0.5e-12;
        cd2 = 0.25e-12;
        cint2 = 1.0e-12;
        hold_capacitance = 10.0e-12;
        reference_voltage = 0.6;
        input_common_mode = 0.45;
        vocm = 0.9;
        noise_seed = 1;
        ota1_input_capacitance = 0.0;
        ota2_input_capacitance = 0.0;
        injection_form = "erf";
    endtask

    // Derived constants

    task automatic derive_constants();
        real thermal_energy, ota1_inverse_gain, ota2_inverse_gain;
        real beta1, beta1_hold, beta2, beta2_hold, corner, section_variance;

        // finite gain, charge balance on each summing node
        beta1 = cint1 / (cint1 + cs1 + ota1_input_capacitance);
        beta1_hold = cint1 / (cint1 + ota1_input_capacitance);
        ota1_inverse_gain = ota1_gain_enable ? 10.0 ** (-ota1_dc_gain_db / 20.0) : 0.0;
        integrator1_leak = (1.0 + ota1_inverse_gain / beta1_hold) / (1.0 + ota1_inverse_gain / beta1);
        integrator1_gain = (cs1 / cint1) / (1.0 + ota1_inverse_gain / beta1);

        beta2 = cint2 / (cint2 + cs2 + cd2 + ota2_input_capacitance);
        beta2_hold = cint2 / (cint2 + ota2_input_capacitance);
        ota2_inverse_gain = ota2_gain_enable ? 10.0 ** (-ota2_dc_gain_db / 20.0) : 0.0;
        integrator2_leak = (1.0 + ota2_inverse_gain / beta2_hold) / (1.0 + ota2_inverse_gain / beta2);
        integrator2_signal_gain = (cs2 / cint2) / (1.0 + ota2_inverse_gain / beta2);
        integrator2_dac_gain = (cd2 / cint2) / (1.0 + ota2_inverse_gain / beta2);

        injection_from_table = injection_form == "table";

        // ota1 closed-loop time constant on ph2
        integrator1_tau = ota1_settling_enable ? 1.0 / (2.0 * PI * beta1 * ota1_ugf) : 0.0;

        // kT/C, differential
        // Cs1's two phases are drawn apart, while Cs2 and Cd2 take both of theirs in one draw.
        thermal_energy = BOLTZMANN * (temperature + 273.15);
        if (ktc_noise_enable) begin
            sample_sigma = $sqrt(2.0 * thermal_energy / cs1);
            hold_sigma = $sqrt(2.0 * thermal_energy / hold_capacitance);
            dac_sigma = $sqrt(2.0 * thermal_energy / cs1);
            cs2_sigma = $sqrt(4.0 * thermal_energy / cs2);
            cd2_sigma = $sqrt(4.0 * thermal_energy / cd2);
        end

        // ota1 offset as the offset deck refers it to the input, and the charge that the
        // chopper leaves on Cint1 each period
        ota1_offset_voltage = ota1_offset_enable ? ota1_offset : 0.0;
        chop_residual_step = ota1_offset_enable ? chop_residual_charge / cint1 : 0.0;

        // ota1 noise estimate from .noise
        // The white part is sampled at the end of ph2 through the closed loop, so each sample
        // carries the density times the loop's noise bandwidth (pi/2 of its crossover).
        if (ota1_noise_enable) begin
            if (ota1_ugf <= 0.0)
                $fatal(1, "modulator_model: ota1 noise needs a positive ota1_ugf");
            ota1_white_sigma = $sqrt(ota1_noise_white_density_est * PI / 2.0 * beta1 * ota1_ugf);

            // A section with corner f_k holds a Lorentzian, and sections spaced by a ratio r sum
            // to K/f when each carries a variance of K ln(r).
            section_variance = ota1_noise_flicker_coefficient_est * $ln(FLICKER_CORNER_RATIO);
            corner = FLICKER_LOWEST_CORNER;
            for (int k = 0; k < FLICKER_SECTIONS; k++) begin
                flicker_pole[k] = $exp(-2.0 * PI * corner / SAMPLING_FREQUENCY);
                flicker_drive[k] = $sqrt(section_variance * (1.0 - flicker_pole[k] ** 2));
                corner = corner * FLICKER_CORNER_RATIO;
            end
        end
    endtask

    // Block equations

    // Abramowitz and Stegun, Handbook of Mathematical Functions, 7.1.26 (error below 1.5e-7)
    function automatic real erf(input real x);
        real magnitude, t, value;
        magnitude = x < 0.0 ? -x : x;
        t = 1.0 / (1.0 + 0.3275911 * magnitude);
        value = 1.0 - t * (0.254829592 + t * (-0.284496736 + t * (1.421413741
                + t * (-1.453152027 + t * 1.061405429)))) * $exp(-magnitude * magnitude);
        return x < 0.0 ? -value : value;
    endfunction

    // Error that S1 leaves on Cs1 for one side's source voltage, from Sheu and Hu, "Switch-induced
    // error voltage on a switched capacitor" (IEEE JSSC, 1984), in the erf form of Dei and Valle,
    // "Modeling charge injection non-linear effects in Sigma-Delta Modulators using SIMULINK",
    // section II.A, where the gate capacitance counts the channel and both overlaps. The overlap
    // term is the rest of the gate swing after the channel has gone. An input above the gate's
    // turn-off level never turns the switch on, so only the overlap term is left there.
    function automatic real switch_error(input real source);
        real threshold, overdrive, argument, channel_error, overlap_error;
        threshold = s1_threshold
                    + s1_body_factor * ($sqrt(s1_surface_potential + source) - $sqrt(s1_surface_potential));
        overdrive = s1_gate_high - source - threshold;
        argument = overdrive > 0.0 ? overdrive * $sqrt(s1_beta / (2.0 * s1_fall_rate * cs1)) : 0.0;
        channel_error = -(s1_gate_capacitance / (2.0 * cs1))
                        * $sqrt(PI * s1_fall_rate * cs1 / (2.0 * s1_beta)) * erf(argument);
        overlap_error = -(s1_overlap_capacitance / cs1) * (source + threshold - s1_gate_low);
        return channel_error + overlap_error;
    endfunction

    // measured curve, differential error against differential input
    function automatic real table_error(input real input_voltage);
        int last;
        real fraction;
        last = injection_table_input.size() - 1;
        if (input_voltage < injection_table_input[0] || input_voltage > injection_table_input[last])
            $fatal(1, "modulator_model: input %g V lies outside the injection table", input_voltage);
        for (int k = 1; k <= last; k++)
            if (input_voltage <= injection_table_input[k]) begin
                fraction = (input_voltage - injection_table_input[k-1])
                           / (injection_table_input[k] - injection_table_input[k-1]);
                return injection_table_error[k-1]
                       + fraction * (injection_table_error[k] - injection_table_error[k-1]);
            end
        return injection_table_error[last];
    endfunction

    // differential injection error for a differential input
    function automatic real injection_error(input real input_voltage);
        if (!injection_enable) return 0.0;
        if (injection_from_table) return table_error(input_voltage);
        return switch_error(input_common_mode + input_voltage / 2.0)
               - switch_error(input_common_mode - input_voltage / 2.0);
    endfunction

    // ota1 output step reached by the end of ph2: slewing first if the step asks for more
    // than the slew rate, then linear settling
    function automatic real settled_step(input real step);
        real slew, magnitude, direction, slewing_time;
        if (!ota1_settling_enable) return step;
        slew = 2.0 * ota1_slew_rate;
        magnitude = step < 0.0 ? -step : step;
        direction = step < 0.0 ? -1.0 : 1.0;
        if (magnitude <= slew * integrator1_tau)
            return step * (1.0 - $exp(-ph2_length / integrator1_tau));
        slewing_time = magnitude / slew - integrator1_tau;
        if (slewing_time >= ph2_length)
            return direction * slew * ph2_length;
        return step - direction * slew * integrator1_tau
                      * $exp(-(ph2_length - slewing_time) / integrator1_tau);
    endfunction

    // each output side clipped about vocm
    function automatic real clipped(input real differential, input real low, input real high);
        real positive, negative;
        positive = vocm + differential / 2.0;
        negative = vocm - differential / 2.0;
        positive = positive < low ? low : (positive > high ? high : positive);
        negative = negative < low ? low : (negative > high ? high : negative);
        return positive - negative;
    endfunction

    // Start-up

    task automatic clear_state();
        integrator1 = 0.0;
        integrator2 = 0.0;
        chop_sign = 1.0;
        latched_bit = 1'b0;
        bit_out <= 1'b0;
        for (int k = 0; k < FLICKER_SECTIONS; k++)
            flicker_state[k] = 0.0;
        seed_sample = noise_seed;
        seed_hold = noise_seed + 7919;
        seed_dac = noise_seed + 2 * 7919;
        seed_cs2 = noise_seed + 3 * 7919;
        seed_cd2 = noise_seed + 4 * 7919;
        seed_white = noise_seed + 5 * 7919;
        seed_flicker = noise_seed + 6 * 7919;
    endtask

    initial begin : load
        string path;
        bit ideal, from_file;
        ideal = $test$plusargs("ideal");
        from_file = $value$plusargs("params=%s", path);
        if (ideal && from_file)
            $fatal(1, "modulator_model: give either +ideal or +params=PATH, not both");
        if (!ideal && !from_file)
            $fatal(1, "modulator_model: no parameters, give +params=PATH or +ideal");
        if (ideal) use_ideal_parameters();
        else read_parameters(path);
        derive_constants();
        clear_state();
        parameters_ready = 1;
    end

    // One clock period

    always @(posedge clk or negedge rst_n) begin : period
        real cs1_voltage, injection, sample_noise;
        real cs2_voltage, cd2_noise;
        real dac_voltage, cs1_reference, ota1_noise, flicker;
        real integrator1_target, threshold, chop_residual;

        // A reset edge at time 0 can come before the parameters are read, and the load clears
        // the state itself then.
        if (!rst_n) begin
            if (parameters_ready) clear_state();
        end else begin
            if (!parameters_ready)
                $fatal(1, "modulator_model: clock edge before the parameters were read");

            // ph1: the chopper turns over, or with chop_en low returns to straight
            if (chop_en !== 1'b0 && chop_en !== 1'b1)
                $fatal(1, "modulator_model: chop_en is neither 0 nor 1");
            chop_sign = chop_en ? -chop_sign : 1.0;
            chop_residual = chop_en ? chop_residual_step : 0.0;

            // ph1: Cs1 tracks the input, S1 turns off on the slow gate ramp
            injection = injection_error(vin);
            sample_noise = 0.0;
            if (ktc_noise_enable)
                sample_noise = sample_sigma * `STANDARD_NORMAL(seed_sample)
                               + hold_sigma * `STANDARD_NORMAL(seed_hold);
            cs1_voltage = vin + injection + sample_noise;

            // ph1d: Cs2 samples the first integrator, Cd2 is reset to vcm
            cs2_voltage = integrator1;
            cd2_noise = 0.0;
            if (ktc_noise_enable) begin
                cs2_voltage = cs2_voltage + cs2_sigma * `STANDARD_NORMAL(seed_cs2);
                cd2_noise = cd2_sigma * `STANDARD_NORMAL(seed_cd2);
            end

            // ph2: the latched decision drives both DAC capacitors
            dac_voltage = latched_bit ? reference_voltage : -reference_voltage;
            cs1_reference = dac_voltage;
            if (ktc_noise_enable)
                cs1_reference = cs1_reference + dac_sigma * `STANDARD_NORMAL(seed_dac);

            // ota1 input noise, in band it adds to the sample
            ota1_noise = 0.0;
            if (ota1_noise_enable) begin
                flicker = 0.0;
                for (int k = 0; k < FLICKER_SECTIONS; k++) begin
                    flicker_state[k] = flicker_pole[k] * flicker_state[k]
                                       + flicker_drive[k] * `STANDARD_NORMAL(seed_flicker);
                    flicker = flicker + flicker_state[k];
                end
                ota1_noise = ota1_white_sigma * `STANDARD_NORMAL(seed_white) + flicker;
            end

            // ph2: first integrator, with ota1's offset and noise turned over by the chopper
            integrator1_target = integrator1_leak * integrator1
                                 + integrator1_gain * (cs1_voltage - cs1_reference
                                                       + chop_sign * (ota1_offset_voltage + ota1_noise))
                                 + chop_residual;
            integrator1 = integrator1 + settled_step(integrator1_target - integrator1);
            if (ota1_swing_enable)
                integrator1 = clipped(integrator1, ota1_output_low, ota1_output_high);

            // ph2: second integrator
            integrator2 = integrator2_leak * integrator2
                          + integrator2_signal_gain * cs2_voltage
                          - integrator2_dac_gain * (dac_voltage + cd2_noise);
            if (ota2_swing_enable)
                integrator2 = clipped(integrator2, ota2_output_low, ota2_output_high);

            // strobe at the end of ph2, hysteresis favours the last decision
            threshold = 0.0;
            if (comparator_enable)
                threshold = comparator_offset
                            + (latched_bit ? -comparator_hysteresis : comparator_hysteresis) / 2.0;
            latched_bit = integrator2 > threshold;
            bit_out <= latched_bit;
        end
    end

endmodule

`undef STANDARD_NORMAL
