// Receiver real-number model

`timescale 1ns / 1ps

module rubberwake_model #(
    parameter string PARAMETERS = "model/params_tt.txt",
    parameter real   TEMPERATURE = 27.0,
    parameter real   STEP_NS = 100.0
) (
    input  real        vdda,
    input  real        lcp,
    input  real        lcn,
    input  real        ibias,
    input  logic [2:0] trim,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    input  logic       wake_clr,
    output real        iemon,
    output logic       det,
    output logic       wake
);

    localparam real NOMINAL_VDD = 1.2;
    localparam real NOMINAL_TEMP = 27.0;
    localparam real NOMINAL_BIAS = 50.0e-9;
    localparam real THERMAL_VOLTAGE_PER_K = 8.617333e-5;
    localparam int  MAX_ENTRIES = 64;

    // Parameter file: one "name value" a line, # for comments
    string names [0:MAX_ENTRIES-1];
    real   values [0:MAX_ENTRIES-1];
    int    entries = 0;

    // A plusarg names another file, so that one compiled image serves every corner
    string parameter_file;

    function automatic real lookup(input string name);
        for (int index = 0; index < entries; index++)
            if (names[index] == name)
                return values[index];
        $fatal(1, "rubberwake_model: %s has no parameter %s", parameter_file, name);
        return 0.0;
    endfunction

    task automatic load_parameters;
        integer handle;
        string  line;
        string  name;
        real    value;
        int     count;
        int     line_number;

        if (!$value$plusargs("rubberwake_parameters=%s", parameter_file))
            parameter_file = PARAMETERS;
        handle = $fopen(parameter_file, "r");
        if (handle == 0)
            $fatal(1, "rubberwake_model: cannot open %s", parameter_file);
        line_number = 0;
        while ($fgets(line, handle) != 0) begin
            line_number++;
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (count <= 0 || name == "" || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                $fatal(1, "rubberwake_model: %s line %0d is not a name and a number: %s",
                       parameter_file, line_number, line);
            if (entries == MAX_ENTRIES)
                $fatal(1, "rubberwake_model: %s has more than %0d parameters", parameter_file, MAX_ENTRIES);
            names[entries] = name;
            values[entries] = value;
            entries++;
        end
        $fclose(handle);
    endtask

    // Fitted parameters at the process's 1.2 V and 27 C, with linear supply and temperature terms
    real pair_tank [0:2];
    real pair_current [0:2];
    real pair_gain_vdd, pair_gain_temp, pair_tail_exponent;
    real rect_gain, rect_gain_vdd, rect_gain_temp, rect_dead, rect_dead_vdd, rect_dead_temp;
    real rect_bound_plus, rect_bound_minus;
    real square_level [0:2];
    real square_gain [0:2];
    real square_gain_vdd, square_gain_temp;
    real iref, iref_vdd, iref_temp;
    real standing, standing_vdd, standing_temp;
    real filter_capacitance, filter_slope;
    real threshold [0:7];
    real threshold_vdd, threshold_temp;
    real supply_floor;
    real chord [0:2];   // the pair's chord gain I1 - I2 over the tank's peak at each measured level
    real unit;          // the comparator's unit current Iu

    initial begin
        load_parameters();
        pair_tank[0]       = lookup("pair_tank_4mv_v");
        pair_tank[1]       = lookup("pair_tank_10mv_v");
        pair_tank[2]       = lookup("pair_tank_100mv_v");
        pair_current[0]    = lookup("pair_current_4mv_a");
        pair_current[1]    = lookup("pair_current_10mv_a");
        pair_current[2]    = lookup("pair_current_100mv_a");
        pair_gain_vdd      = lookup("pair_gain_per_v");
        pair_gain_temp     = lookup("pair_gain_per_c");
        pair_tail_exponent = lookup("pair_tail_exponent");
        rect_gain          = lookup("rect_gain");
        rect_gain_vdd      = lookup("rect_gain_per_v");
        rect_gain_temp     = lookup("rect_gain_per_c");
        rect_dead          = lookup("rect_dead_a");
        rect_dead_vdd      = lookup("rect_dead_a_per_v");
        rect_dead_temp     = lookup("rect_dead_a_per_c");
        rect_bound_plus    = lookup("rect_bound_plus_a");
        rect_bound_minus   = lookup("rect_bound_minus_a");
        square_gain_vdd    = lookup("square_gain_per_v");
        square_gain_temp   = lookup("square_gain_per_c");
        iref               = lookup("iref_a");
        iref_vdd           = lookup("iref_per_v");
        iref_temp          = lookup("iref_per_c");
        standing           = lookup("standing_a");
        standing_vdd       = lookup("standing_per_v");
        standing_temp      = lookup("standing_per_c");
        filter_capacitance = lookup("filter_capacitance_f");
        filter_slope       = lookup("filter_slope");
        threshold_vdd      = lookup("threshold_per_v");
        threshold_temp     = lookup("threshold_per_c");
        supply_floor       = lookup("supply_floor_v");
        for (int index = 0; index < 3; index++) begin
            square_level[index] = lookup($sformatf("square_peak_%0d_a", index));
            square_gain[index]  = lookup($sformatf("square_gain_%0d", index));
            chord[index]        = pair_current[index] / pair_tank[index];
        end
        for (int index = 0; index < 8; index++)
            threshold[index] = lookup($sformatf("threshold_%0d_a", index));
        unit = (threshold[7] - threshold[0]) / 14.0;
    end

    // Linear drift of a parameter from 1.2 V and 27 C
    function automatic real drift(input real per_volt, input real per_degree);
        return 1.0 + per_volt * (vdda - NOMINAL_VDD) + per_degree * (TEMPERATURE - NOMINAL_TEMP);
    endfunction

    // Pair's transfer I1 - I2 = v g(|v|), the chord gain g straight between the measured peaks
    // and the current held at the last one, where the tail runs out
    function automatic real pair_transfer(input real tank);
        real magnitude;
        real gain;
        magnitude = (tank < 0.0) ? -tank : tank;
        if (magnitude >= pair_tank[2])
            return (tank < 0.0) ? -pair_current[2] : pair_current[2];
        if (magnitude <= pair_tank[1])
            gain = chord[0] + (magnitude - pair_tank[0]) * (chord[1] - chord[0]) / (pair_tank[1] - pair_tank[0]);
        else
            gain = chord[1] + (magnitude - pair_tank[1]) * (chord[2] - chord[1]) / (pair_tank[2] - pair_tank[1]);
        return tank * gain;
    endfunction

    // Squarer's dynamic gain, interpolated in the log of the input's peak
    function automatic real square_dynamic(input real peak);
        real position;
        if (peak <= square_level[0])
            return square_gain[0];
        if (peak >= square_level[2])
            return square_gain[2];
        if (peak <= square_level[1]) begin
            position = $ln(peak / square_level[0]) / $ln(square_level[1] / square_level[0]);
            return square_gain[0] + position * (square_gain[1] - square_gain[0]);
        end
        position = $ln(peak / square_level[1]) / $ln(square_level[2] / square_level[1]);
        return square_gain[1] + position * (square_gain[2] - square_gain[1]);
    endfunction

    // Analog state
    real bias;          // master current against 50 nA
    real pair_out;      // I1 - I2
    real rectified;     // |I1 - I2| delivered to each squarer input
    real peak;          // envelope of the rectified current
    real squared;       // squarer output
    real energy;        // filter output E
    real rising;        // comparator thresholds
    real falling;
    logic powered;

    localparam real PEAK_HOLD_NS = 16_000.0;   // two carrier periods

    initial begin
        energy = 0.0;
        peak = 0.0;
        det = 1'b0;
        iemon = 0.0;
        powered = 1'b0;
    end

    always begin
        #(STEP_NS);
        update();
    end

    task automatic update;
        real dead;
        real load;
        real charge;
        real decay;
        int  index;

        bias = (ibias > 0.0) ? ibias / NOMINAL_BIAS : 0.0;
        powered = (vdda >= supply_floor) && (bias > 0.1);
        if (!powered) begin
            energy = 0.0;
            peak = 0.0;
            det = 1'b0;
            iemon = 0.0;
            return;
        end

        // Pair: the measured transfer, following the tail to a power; lcp above lcn starves M1, so I1 < I2
        pair_out = -pair_transfer(lcp - lcn) * drift(pair_gain_vdd, pair_gain_temp) * $pow(bias, pair_tail_exponent);

        // Rectifier: class B with a dead band, both fitted to the delivered mean square
        dead = bias * (rect_dead + rect_dead_vdd * (vdda - NOMINAL_VDD) + rect_dead_temp * (TEMPERATURE - NOMINAL_TEMP));
        if (dead < 0.0)
            dead = 0.0;
        rectified = rect_gain * drift(rect_gain_vdd, rect_gain_temp)
                  * ((pair_out > dead) ? pair_out - dead : (pair_out < -dead) ? -pair_out - dead : 0.0);

        // Each half stops at its own bound, measured at 100 mV
        if (pair_out > 0.0 && rectified > rect_bound_plus * bias)
            rectified = rect_bound_plus * bias;
        if (pair_out < 0.0 && rectified > rect_bound_minus * bias)
            rectified = rect_bound_minus * bias;

        // Squarer: Iin^2 / Iref at its dynamic gain
        decay = $exp(-STEP_NS / PEAK_HOLD_NS);
        peak = (rectified > peak * decay) ? rectified : peak * decay;
        squared = square_dynamic(peak) * drift(square_gain_vdd, square_gain_temp)
                * rectified * rectified / (iref * bias * drift(iref_vdd, iref_temp));

        // Mirror filter: C n UT dE/dt = E (Iin - E), solved exactly over one step
        load = squared + standing * bias * drift(standing_vdd, standing_temp);
        charge = filter_capacitance * filter_slope * THERMAL_VOLTAGE_PER_K * (TEMPERATURE + 273.15);
        if (energy <= 0.0)
            energy = load;
        energy = load * energy / (energy + (load - energy) * $exp(-load * STEP_NS * 1.0e-9 / charge));
        iemon = energy;

        // Comparator: rising threshold from the trim, falling half of it above the standing offset
        if ($isunknown(trim)) begin
            det = 1'b0;
            return;
        end
        index = trim;
        rising = threshold[index] * bias * drift(threshold_vdd, threshold_temp);
        falling = (4.0 * unit * bias * drift(threshold_vdd, threshold_temp) + rising) / 2.0;
        if (!det && energy > rising)
            det = 1'b1;
        else if (det && energy < falling)
            det = 1'b0;
    endtask

    // Correlator, the same RTL that is routed
    correlator #(
        .CODE_BITS(8)
    ) logic_core (
        .clk      (clk),
        .rst_n    (rst_n),
        .det      (det),
        .code     (code),
        .wake_clr (wake_clr),
        .wake     (wake)
    );

endmodule
