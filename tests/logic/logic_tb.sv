// Logic testbench of the converter model

`timescale 1ns / 1ps

// Parameter set shared by both testbenches, read from the ideal file and written for each case
package logic_parameters;

    localparam int GROUPS = 10;
    localparam int CODES = 16;
    localparam int LSB_GROUPS = 5;

    real gain, top_capacitance_f, temperature_c, offset_mv, noise_mv, vrefp, vrefn, vcm;
    integer seed, trim_reference;
    real track_delay_ns, track_curve_ns_per_v2, droop_linear, droop_cubic_per_v2, decision_loss;
    real decision_loss_cubic_per_v2;
    real weight_p [0:GROUPS-1];
    real weight_n [0:GROUPS-1];
    real bridge_error [0:CODES-1];

    // Trim law of the drawn array: the step is 0.785 LSB from code 0 to 1 and falls by 0.03 LSB a code.
    localparam real STEP_AT_ZERO = 0.8;
    localparam real STEP_FALL = 0.015;

    function automatic real trim_shift(input int code);
        return STEP_AT_ZERO * code - STEP_FALL * code * code;
    endfunction

    // fill the bridge error of every code from its value at the start code 8
    function automatic void set_bridge_law(input real error_at_start);
        for (int code = 0; code < CODES; code++)
            bridge_error[code] = error_at_start + trim_shift(code) - trim_shift(8);
    endfunction

    function automatic real lsb();
        return (vrefp - vrefn) / 512.0;
    endfunction

    // read a parameter file; every key must be given
    task automatic read_parameters(input string path);
        integer fd, index, count;
        string line, key;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "no parameter file %s", path);
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#") continue;
            if ($sscanf(line, "%s %f", key, value) != 2) $fatal(1, "unreadable line in %s: %s", path, line);
            count++;
            if (key == "gain") gain = value;
            else if (key == "top_capacitance_f") top_capacitance_f = value;
            else if (key == "temperature_c") temperature_c = value;
            else if (key == "offset_mv") offset_mv = value;
            else if (key == "noise_mv") noise_mv = value;
            else if (key == "vrefp") vrefp = value;
            else if (key == "vrefn") vrefn = value;
            else if (key == "vcm") vcm = value;
            else if (key == "seed") seed = $rtoi(value);
            else if (key == "trim_reference") trim_reference = $rtoi(value);
            else if (key == "track_delay_ns") track_delay_ns = value;
            else if (key == "track_curve_ns_per_v2") track_curve_ns_per_v2 = value;
            else if (key == "droop_linear") droop_linear = value;
            else if (key == "droop_cubic_per_v2") droop_cubic_per_v2 = value;
            else if (key == "decision_loss") decision_loss = value;
            else if (key == "decision_loss_cubic_per_v2") decision_loss_cubic_per_v2 = value;
            else if ($sscanf(key, "weight_p_%d", index) == 1) weight_p[index] = value;
            else if ($sscanf(key, "weight_n_%d", index) == 1) weight_n[index] = value;
            else if ($sscanf(key, "bridge_error_%d", index) == 1) bridge_error[index] = value;
            else $fatal(1, "unknown parameter %s in %s", key, path);
        end
        $fclose(fd);
        if (count != 16 + 2 * GROUPS + CODES) $fatal(1, "%0d parameters in %s", count, path);
    endtask

    task automatic write_parameters(input string path);
        integer fd;
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", path);
        $fdisplay(fd, "gain %.17g", gain);
        $fdisplay(fd, "top_capacitance_f %.17g", top_capacitance_f);
        $fdisplay(fd, "temperature_c %.17g", temperature_c);
        $fdisplay(fd, "offset_mv %.17g", offset_mv);
        $fdisplay(fd, "noise_mv %.17g", noise_mv);
        $fdisplay(fd, "vrefp %.17g", vrefp);
        $fdisplay(fd, "vrefn %.17g", vrefn);
        $fdisplay(fd, "vcm %.17g", vcm);
        $fdisplay(fd, "seed %0d", seed);
        $fdisplay(fd, "trim_reference %0d", trim_reference);
        $fdisplay(fd, "track_delay_ns %.17g", track_delay_ns);
        $fdisplay(fd, "track_curve_ns_per_v2 %.17g", track_curve_ns_per_v2);
        $fdisplay(fd, "droop_linear %.17g", droop_linear);
        $fdisplay(fd, "droop_cubic_per_v2 %.17g", droop_cubic_per_v2);
        $fdisplay(fd, "decision_loss %.17g", decision_loss);
        $fdisplay(fd, "decision_loss_cubic_per_v2 %.17g", decision_loss_cubic_per_v2);
        for (int group = 0; group < GROUPS; group++) begin
            $fdisplay(fd, "weight_p_%0d %.17g", group, weight_p[group]);
            $fdisplay(fd, "weight_n_%0d %.17g", group, weight_n[group]);
        end
        for (int code = 0; code < CODES; code++)
            $fdisplay(fd, "bridge_error_%0d %.17g", code, bridge_error[code]);
        $fclose(fd);
    endtask

endpackage

module logic_tb;

    import logic_parameters::*;

    localparam real PERIOD = 1736.1;
    localparam int CAL_LIMIT = 48;

    // A code is accepted if its |e| is within this margin of the least |e| of any code.
    localparam real TIE_MARGIN = 0.1;

    // Inputs near a transition sit this far (in LSB) to either side of it.
    localparam real NEAR = 0.02;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        vin_slope = 0.0;
    logic [9:0] data;
    logic       valid, cal_done;
    logic [3:0] trim;

    sar_adc_model #(.PARAMETERS("tests/logic/ideal_parameters.txt")) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    string run_dir;
    integer checks = 0;
    integer failures = 0;
    integer file_count = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // write the case's parameters and load them into the model
    task automatic load_case();
        string path;
        file_count++;
        path = $sformatf("%s/case_%0d.txt", run_dir, file_count);
        write_parameters(path);
        dut.load_parameters(path);
    endtask

    // weight of one group on one side at a trim code, as the model defines it
    function automatic real group_weight(input int group, input bit p_side, input int code);
        real total;
        if (group >= LSB_GROUPS) return p_side ? weight_p[group] : weight_n[group];
        total = 0.0;
        for (int k = 0; k < LSB_GROUPS; k++) total += p_side ? weight_p[k] : weight_n[k];
        return (p_side ? weight_p[5] : weight_n[5]) * (1.0 - bridge_error[code] / 16.0)
               * (p_side ? weight_p[group] : weight_n[group]) / total;
    endfunction

    // Reference transfer: each decision compares the input with a threshold set by the earlier decisions,
    // which a 1 raises and a 0 lowers by the group's differential step.
    function automatic int reference_code(input real volts, input int code);
        real x, threshold, step;
        int result;
        x = gain * volts + offset_mv * 1e-3;
        threshold = 0.0;
        result = 0;
        for (int bit_index = 9; bit_index >= 1; bit_index--) begin
            step = group_weight(bit_index, 1'b1, code) * (vrefp - vcm)
                 + group_weight(bit_index, 1'b0, code) * (vcm - vrefn);
            if (x > threshold) begin
                result += 1 << bit_index;
                threshold += step;
            end else
                threshold -= step;
        end
        if (x > threshold) result += 1;
        return result;
    endfunction

    // lowest input (V) that gives at least the code, by bisection
    function automatic real transition(input int target, input int code);
        real low, high, middle;
        low = -1.0;
        high = 1.0;
        repeat (80) begin
            middle = 0.5 * (low + high);
            if (reference_code(middle, code) >= target) high = middle;
            else low = middle;
        end
        return high;
    endfunction

    // codes accepted for a calibration
    function automatic bit accepted(input int code);
        real least;
        least = 1e9;
        for (int k = 0; k < CODES; k++)
            if ($abs(bridge_error[k]) < least) least = $abs(bridge_error[k]);
        return $abs(bridge_error[code]) <= least + TIE_MARGIN;
    endfunction

    function automatic string accepted_list();
        string text;
        text = "";
        for (int k = 0; k < CODES; k++)
            if (accepted(k)) text = {text, (text.len() > 0) ? " or " : "", $sformatf("%0d", k)};
        return text;
    endfunction

    // Assert rst_n after a falling edge, and release it in the middle of the low phase.
    task automatic reset_for(input real clocks);
        @(negedge clk);
        #(PERIOD / 8);
        rst_n = 1'b0;
        #(clocks * PERIOD);
        rst_n = 1'b1;
    endtask

    // count clocks from the release to cal_done, watching valid on the way
    task automatic wait_calibration(input string name, output int clocks);
        bit early_valid;
        clocks = 0;
        early_valid = 1'b0;
        while (!cal_done && clocks < CAL_LIMIT + 20) begin
            @(posedge clk);
            #1;
            clocks++;
            if (valid && !cal_done) early_valid = 1'b1;
        end
        check(cal_done && clocks <= CAL_LIMIT, $sformatf("%s: cal_done %0d clocks after release", name, clocks));
        check(!early_valid, $sformatf("%s: valid during calibration", name));
    endtask

    // one conversion of a DC input that starts after the input is set
    task automatic convert(input real volts, output logic [9:0] code, output bit timed_out);
        int clocks;
        timed_out = 1'b0;
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
        end while (!valid && clocks < 30);
        vin = volts;
        clocks = 0;
        do begin
            @(posedge clk);
            #1;
            clocks++;
        end while (!valid && clocks < 30);
        timed_out = !valid;
        code = data;
    endtask

    task automatic conversion_case(input string name, input real volts);
        logic [9:0] code;
        bit timed_out;
        int expected;
        expected = reference_code(volts, trim);
        convert(volts, code, timed_out);
        check(!timed_out && code == expected,
              $sformatf("%s: vin %+.6f V gives code %0d, reference %0d%s", name, volts, code, expected,
                        timed_out ? " (no valid)" : ""));
    endtask

    // DC inputs across the span and on both sides of chosen transitions
    int transition_codes[18] = '{1, 2, 16, 17, 32, 33, 64, 128, 256, 384, 511, 512, 513, 640, 768, 992, 1008, 1023};

    task automatic transfer_cases(input string name);
        real volts, edge_volts;
        int failed_before;
        failed_before = failures;
        for (int point = 0; point <= 20; point++) begin
            volts = -0.78 + 0.078 * point + 0.37 * lsb();
            conversion_case(name, volts);
        end
        foreach (transition_codes[i]) begin
            edge_volts = transition(transition_codes[i], trim);
            check(reference_code(edge_volts - NEAR * lsb(), trim) < transition_codes[i]
                  && reference_code(edge_volts + NEAR * lsb(), trim) >= transition_codes[i],
                  $sformatf("%s: reference transition to code %0d", name, transition_codes[i]));
            conversion_case(name, edge_volts - NEAR * lsb());
            conversion_case(name, edge_volts + NEAR * lsb());
        end
        $display("  %s: %0d inputs at trim %0d, %0d failed", name, 21 + 2 * $size(transition_codes), trim,
                 failures - failed_before);
    endtask

    // a few inputs after a reset, as a spot check of the restarted converter
    task automatic spot_cases(input string name);
        conversion_case(name, -0.5 + 0.21 * lsb());
        conversion_case(name, transition(512, trim) + NEAR * lsb());
        conversion_case(name, transition(512, trim) - NEAR * lsb());
        conversion_case(name, transition(33, trim) + NEAR * lsb());
        conversion_case(name, transition(33, trim) - NEAR * lsb());
        conversion_case(name, 0.61 + 0.43 * lsb());
    endtask

    // set up a case of the ideal converter
    task automatic prepare(input real error_at_start, input real offset);
        read_parameters("tests/logic/ideal_parameters.txt");
        set_bridge_law(error_at_start);
        offset_mv = offset;
        noise_mv = 0.0;
        load_case();
        vin = 0.0;
    endtask

    // reset and calibrate, checking the trim code only where asked
    task automatic calibrate(input real error_at_start, input real offset, input bit judge_trim, output int code);
        string name;
        int clocks;
        name = $sformatf("calibration error %+.1f LSB offset %+.0f mV", error_at_start, offset);
        prepare(error_at_start, offset);
        reset_for(3.0);
        wait_calibration(name, clocks);
        code = trim;
        if (judge_trim)
            check(accepted(code), $sformatf("%s: trim %0d leaves %+.3f LSB, accepted %s", name, code,
                                            bridge_error[code], accepted_list()));
        $display("  %s: trim %0d (%+.3f LSB), accepted %s, cal_done after %0d clocks", name, code,
                 bridge_error[code], accepted_list(), clocks);
    endtask

    real errors[5] = '{-3.5, 0.0, 3.5, 10.0, -10.0};
    real offsets[3] = '{-40.0, 0.0, 40.0};

    initial begin
        int code, first_code, clocks;
        logic [9:0] saturated;
        bit timed_out;
        string name;

        if (!$value$plusargs("run_dir=%s", run_dir)) $fatal(1, "no +run_dir");

        // calibration against bridge error and comparator offset
        $display("calibration");
        foreach (errors[i])
            foreach (offsets[j])
                calibrate(errors[i], offsets[j], 1'b1, code);

        // Transfer at the trim code that the controller chose. Only the cases above judge the code.
        $display("transfer");
        calibrate(0.0, 0.0, 1'b0, code);
        transfer_cases("transfer error +0.0 LSB offset +0 mV");
        calibrate(3.5, 40.0, 1'b0, code);
        transfer_cases("transfer error +3.5 LSB offset +40 mV");
        calibrate(-3.5, -40.0, 1'b0, code);
        transfer_cases("transfer error -3.5 LSB offset -40 mV");

        // saturation at both ends of the span
        $display("saturation");
        foreach (errors[i]) begin
            calibrate(errors[i], 0.0, 1'b0, code);
            name = $sformatf("saturation error %+.1f LSB", errors[i]);
            convert(0.9, saturated, timed_out);
            check(!timed_out && saturated == 10'd1023, $sformatf("%s: +0.9 V gives code %0d", name, saturated));
            convert(-0.9, saturated, timed_out);
            check(!timed_out && saturated == 10'd0, $sformatf("%s: -0.9 V gives code %0d", name, saturated));
            $display("  %s: +0.9 V and -0.9 V checked", name);
        end

        // reset in the middle of the calibration
        $display("reset during calibration");
        calibrate(3.5, 40.0, 1'b0, first_code);
        name = "reset during calibration";
        reset_for(3.0);
        repeat (20) @(posedge clk);
        reset_for(1.5);
        wait_calibration(name, clocks);
        check(trim == first_code, $sformatf("%s: trim %0d, first calibration %0d", name, trim, first_code));
        spot_cases(name);
        $display("  %s: trim %0d after %0d clocks", name, trim, clocks);

        // reset in the middle of a conversion
        $display("reset during a conversion");
        name = "reset during a conversion";
        vin = 0.3;
        @(posedge valid);
        repeat (5) @(posedge clk);
        reset_for(2.5);
        wait_calibration(name, clocks);
        check(trim == first_code, $sformatf("%s: trim %0d, first calibration %0d", name, trim, first_code));
        spot_cases(name);
        $display("  %s: trim %0d after %0d clocks", name, trim, clocks);

        if (checks == 0) $fatal(1, "no checks ran");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule

// Reset at seeded random times, counting outputs that are unknown after each release
module logic_reset_tb;

    import logic_parameters::*;

    localparam real PERIOD = 1736.1;
    localparam int RESETS = 24;
    localparam int CAL_CLOCKS = 46;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        vin_slope = 0.0;
    logic [9:0] data;
    logic       valid, cal_done;
    logic [3:0] trim;

    sar_adc_model #(.PARAMETERS("tests/logic/ideal_parameters.txt")) dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // outputs of the model and of the controller
    logic [15:0] model_outputs;
    logic [46:0] controller_outputs;

    assign model_outputs = {data, valid, cal_done, trim};
    assign controller_outputs = {dut.controller.s_outer, dut.controller.s_inner, dut.controller.clk_cmp,
                                 dut.controller.rst_hi, dut.controller.rst_lo, dut.controller.rst_cm,
                                 dut.controller.trim, dut.controller.hi, dut.controller.lo,
                                 dut.controller.nhold, dut.controller.data, dut.controller.valid,
                                 dut.controller.cal_done};

    integer unknown_outputs = 0;
    integer samples = 0;
    bit sampling = 1'b0;

    // count unknown outputs, each port once a sample
    task automatic sample(input string edge_name);
        int unknown;
        unknown = 0;
        if ($isunknown(data)) unknown++;
        if ($isunknown(valid)) unknown++;
        if ($isunknown(cal_done)) unknown++;
        if ($isunknown(trim)) unknown++;
        if ($isunknown(dut.controller.s_outer)) unknown++;
        if ($isunknown(dut.controller.s_inner)) unknown++;
        if ($isunknown(dut.controller.clk_cmp)) unknown++;
        if ($isunknown(dut.controller.rst_hi)) unknown++;
        if ($isunknown(dut.controller.rst_lo)) unknown++;
        if ($isunknown(dut.controller.rst_cm)) unknown++;
        if ($isunknown(dut.controller.trim)) unknown++;
        if ($isunknown(dut.controller.hi)) unknown++;
        if ($isunknown(dut.controller.lo)) unknown++;
        if ($isunknown(dut.controller.nhold)) unknown++;
        if ($isunknown(dut.controller.data)) unknown++;
        if ($isunknown(dut.controller.valid)) unknown++;
        if ($isunknown(dut.controller.cal_done)) unknown++;
        samples++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            $display("UNKNOWN at %0t ns after the %s edge: model %b controller %b", $time, edge_name,
                     model_outputs, controller_outputs);
        end
    endtask

    always @(posedge clk) if (sampling) begin #1; sample("rising"); end
    always @(negedge clk) if (sampling) begin #1; sample("falling"); end

    integer draw_seed = 20240611;
    integer in_calibration = 0;
    integer in_conversion = 0;

    initial begin
        string run_dir;
        real wait_ns, hold_ns;
        int clocks;

        if (!$value$plusargs("run_dir=%s", run_dir)) $fatal(1, "no +run_dir");

        // a converter with offset, noise and a bridge error
        read_parameters("tests/logic/ideal_parameters.txt");
        set_bridge_law(1.2);
        offset_mv = 7.0;
        noise_mv = 0.5;
        top_capacitance_f = 500.0;
        write_parameters({run_dir, "/reset_parameters.txt"});
        dut.load_parameters({run_dir, "/reset_parameters.txt"});
        vin = 0.37;

        #(3.3 * PERIOD);
        for (int index = 0; index < RESETS; index++) begin
            rst_n = 1'b1;

            // Sample from one clock after the release until the next assertion.
            #(PERIOD);
            sampling = 1'b1;

            // Even resets fall in the calibration, odd ones in a conversion.
            if (index % 2 == 0) clocks = 2 + $unsigned($random(draw_seed)) % (CAL_CLOCKS - 4);
            else                clocks = CAL_CLOCKS + 2 + $unsigned($random(draw_seed)) % 100;
            if (clocks < CAL_CLOCKS) in_calibration++;
            else                     in_conversion++;
            wait_ns = (clocks - 1) * PERIOD + PERIOD * ($unsigned($random(draw_seed)) % 1000) / 1000.0;
            #(wait_ns);
            sampling = 1'b0;

            // Every fourth reset is shorter than a clock.
            if (index % 4 == 1) hold_ns = PERIOD * (0.05 + 0.9 * ($unsigned($random(draw_seed)) % 1000) / 1000.0);
            else                hold_ns = PERIOD * (1.0 + 3.0 * ($unsigned($random(draw_seed)) % 1000) / 1000.0);
            rst_n = 1'b0;
            $display("  reset %0d after %0d clocks, held %.0f ns", index + 1, clocks, hold_ns);
            vin = 0.75 * ($itor($random(draw_seed)) / 2147483648.0);
            #(hold_ns);
        end

        // one whole calibration and a conversion after the last reset
        rst_n = 1'b1;
        #(PERIOD);
        sampling = 1'b1;
        #(80 * PERIOD);
        sampling = 1'b0;

        if (in_calibration == 0 || in_conversion == 0 || samples < 1000) $fatal(1, "reset test too short");
        $display("resets = %0d", RESETS);
        $display("resets_in_calibration = %0d", in_calibration);
        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
