// Real-number model of the converter

module sar_adc_model #(
    parameter string PARAMETERS = "model_parameters.txt"
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  real        vin_slope,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done,
    output logic [3:0] trim
);

    localparam int GROUPS = 10;
    localparam int CODES = 16;
    localparam int LSB_GROUPS = 5;
    localparam real BOLTZMANN = 1.380649e-23;

    // parameters, read from the block benches' file
    real gain;                        // held top-plate difference over input difference
    real top_capacitance;             // one side's top-plate total (F)
    real temperature;                 // degrees C
    real offset;                      // comparator input-referred offset (V), added to the input
    real track_delay;                 // tracking delay at zero input (s)
    real track_curve;                 // its growth with the input squared (s/V^2)
    real droop_linear;                // change of the held difference each idle clock, over that difference
    real droop_cubic;                 // its growth with the difference squared (1/V^2)
    real decision_loss;               // change of the held difference in each decision, over that difference
    real decision_cubic;              // its growth with the difference squared (1/V^2)
    real noise;                       // comparator input-referred noise (V rms)
    real vrefp, vrefn, vcm;
    integer seed;
    integer trim_reference;           // trim code at which the weights were read
    real weight_p [0:GROUPS-1];       // top-plate step over bottom-plate step, p side
    real weight_n [0:GROUPS-1];       // the same, n side
    real bridge_error [0:CODES-1];    // LSB at each trim code, positive for a light LSB side
    logic weights_known = 1'b0;       // the weights at the present trim code are worked out (cleared on a load)

    // controller outputs
    logic s_outer, s_inner, clk_cmp, rst_hi, rst_lo, rst_cm, nhold;
    logic cmp = 1'b0;
    logic [9:0] hi, lo;

    sar_controller controller (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .s_outer (s_outer),
        .s_inner (s_inner),
        .clk_cmp (clk_cmp),
        .rst_hi  (rst_hi),
        .rst_lo  (rst_lo),
        .rst_cm  (rst_cm),
        .trim    (trim),
        .hi      (hi),
        .lo      (lo),
        .nhold   (nhold),
        .data    (data),
        .valid   (valid),
        .cal_done(cal_done)
    );

    // read one parameter file; every key is required exactly once
    localparam int SCALARS = 16;
    localparam int KEYS = SCALARS + 2 * GROUPS + CODES;

    task automatic load_parameters(input string path);
        integer fd, index, slot;
        string line, key;
        real value;
        bit given [0:KEYS-1];
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: no parameter file %s", path);
        for (slot = 0; slot < KEYS; slot++) given[slot] = 1'b0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
            slot = -1;
            if (key == "gain") begin slot = 0; gain = value; end
            else if (key == "top_capacitance_f") begin slot = 1; top_capacitance = value * 1e-15; end
            else if (key == "temperature_c") begin slot = 2; temperature = value; end
            else if (key == "offset_mv") begin slot = 3; offset = value * 1e-3; end
            else if (key == "noise_mv") begin slot = 4; noise = value * 1e-3; end
            else if (key == "vrefp") begin slot = 5; vrefp = value; end
            else if (key == "vrefn") begin slot = 6; vrefn = value; end
            else if (key == "vcm") begin slot = 7; vcm = value; end
            else if (key == "seed") begin slot = 8; seed = $rtoi(value); end
            else if (key == "trim_reference") begin slot = 9; trim_reference = $rtoi(value); end
            else if (key == "track_delay_ns") begin slot = 10; track_delay = value * 1e-9; end
            else if (key == "track_curve_ns_per_v2") begin slot = 11; track_curve = value * 1e-9; end
            else if (key == "droop_linear") begin slot = 12; droop_linear = value; end
            else if (key == "droop_cubic_per_v2") begin slot = 13; droop_cubic = value; end
            else if (key == "decision_loss") begin slot = 14; decision_loss = value; end
            else if (key == "decision_loss_cubic_per_v2") begin slot = 15; decision_cubic = value; end
            else if ($sscanf(key, "weight_p_%d", index) == 1 && index >= 0 && index < GROUPS) begin
                slot = SCALARS + index;
                weight_p[index] = value;
            end else if ($sscanf(key, "weight_n_%d", index) == 1 && index >= 0 && index < GROUPS) begin
                slot = SCALARS + GROUPS + index;
                weight_n[index] = value;
            end else if ($sscanf(key, "bridge_error_%d", index) == 1 && index >= 0 && index < CODES) begin
                slot = SCALARS + 2 * GROUPS + index;
                bridge_error[index] = value;
            end
            if (slot < 0) $fatal(1, "model: unknown parameter %s in %s", key, path);
            if (given[slot]) $fatal(1, "model: parameter %s given twice in %s", key, path);
            given[slot] = 1'b1;
        end
        $fclose(fd);
        for (slot = 0; slot < KEYS; slot++)
            if (!given[slot]) $fatal(1, "model: parameter %0d of %0d missing in %s", slot, KEYS, path);
        if (top_capacitance <= 0.0) $fatal(1, "model: top-plate capacitance must be positive");
        weights_known = 1'b0;
    endtask

    initial load_parameters(PARAMETERS);

    // draw from N(0, 1), Box-Muller on the seeded generator
    function automatic real uniform();
        integer draw;
        draw = $random(seed);
        return ($itor(draw) + 2147483648.5) / 4294967296.0;
    endfunction

    function automatic real normal();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // bottom-plate levels: hi takes the p side to vrefp and the n side to vrefn, lo the reverse
    function automatic real level(input logic up, input logic down);
        if (up) return vrefp;
        if (down) return vrefn;
        return vcm;
    endfunction

    // n side of groups 6, 5 and 1 stays at vcm while nhold is asserted (single-sided calibration moves)
    function automatic logic held(input int group);
        return nhold && (group == 6 || group == 5 || group == 1);
    endfunction

    // The LSB side weighs one MSB unit less the bridge error as a whole, shared among its groups
    // as they were read at the reference code.
    function automatic real weight(input int group, input logic p_side);
        real side_total, reference_total;
        int k;
        if (group >= LSB_GROUPS) return p_side ? weight_p[group] : weight_n[group];
        reference_total = 0.0;
        for (k = 0; k < LSB_GROUPS; k++) reference_total += p_side ? weight_p[k] : weight_n[k];
        side_total = (p_side ? weight_p[5] : weight_n[5]) * (1.0 - bridge_error[trim] / 16.0);
        return side_total * (p_side ? weight_p[group] : weight_n[group]) / reference_total;
    endfunction

    // the weights at the present trim code, worked out again only when the trim code changes
    real weight_p_now [0:GROUPS-1];
    real weight_n_now [0:GROUPS-1];
    logic [3:0] weights_trim;

    function automatic void update_weights();
        if (weights_known && weights_trim === trim) return;
        for (int group = 0; group < GROUPS; group++) begin
            weight_p_now[group] = weight(group, 1'b1);
            weight_n_now[group] = weight(group, 1'b0);
        end
        weights_trim = trim;
        weights_known = 1'b1;
    endfunction

    // sampling: the top plates take the input one tracking delay late, or vcm, with kT/C noise of both sides
    // v_top = g_s (vin - tau(vin) dvin/dt) + n_s, tau(vin) = tau0 + tau2 vin^2
    real held_difference;
    real bottom_p_held [0:GROUPS-1];
    real bottom_n_held [0:GROUPS-1];
    real vin_at_edge, slope_at_edge;
    real droop = 0.0;
    logic input_on;

    function automatic real tracking_delay(input real volts);
        return track_delay + track_curve * volts * volts;
    endfunction

    always @(posedge clk) begin
        vin_at_edge = vin;
        slope_at_edge = vin_slope;
        if (s_inner) input_on = s_outer;
    end

    always @(negedge s_inner) begin
        held_difference = (input_on ? gain * (vin_at_edge - tracking_delay(vin_at_edge) * slope_at_edge) : 0.0)
                          + normal() * $sqrt(2.0 * BOLTZMANN * (temperature + 273.15) / top_capacitance);
        droop = 0.0;
        for (int group = 0; group < GROUPS; group++) begin
            bottom_p_held[group] = level(hi[group], lo[group]);
            bottom_n_held[group] = level(lo[group] && !held(group), hi[group] && !held(group));
        end
    end

    // holding: the plates lose charge in proportion to the held difference, each idle clock and each decision
    function automatic real idle_loss(input real volts);
        return (droop_linear + droop_cubic * volts * volts) * volts;
    endfunction

    function automatic real decision_change(input real volts);
        return (decision_loss + decision_cubic * volts * volts) * volts;
    endfunction

    always @(negedge clk) if (!s_inner) droop += idle_loss(top_difference());

    // array: every bottom-plate move since the release reaches the top plates by its weight
    function automatic real top_difference();
        real difference;
        update_weights();
        difference = held_difference + droop;
        for (int group = 0; group < GROUPS; group++) begin
            difference += weight_p_now[group] * (level(hi[group], lo[group]) - bottom_p_held[group]);
            difference -= weight_n_now[group]
                          * (level(lo[group] && !held(group), hi[group] && !held(group)) - bottom_n_held[group]);
        end
        return difference;
    endfunction

    // comparator: decides at the rising edge of its clock
    real held_now, decision_input;

    always @(posedge clk_cmp) begin
        held_now = top_difference();
        decision_input = held_now + offset + noise * normal();
        cmp <= (decision_input > 0.0);
        droop += decision_change(held_now);
    end

    always @(negedge rst_n) cmp <= 1'b0;

endmodule
