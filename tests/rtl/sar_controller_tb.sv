// SAR controller testbench

`timescale 1ns / 1ps

module sar_controller_tb;

    localparam real PERIOD = 1736.1;
    localparam real OFFSET_40MV = 25.6;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp = 1'b0;
    logic       s_outer, s_inner, clk_cmp, rst_hi, rst_lo, rst_cm, nhold;
    logic [3:0] trim;
    logic [9:0] hi, lo, data;
    logic       valid, cal_done;

    sar_controller dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    integer passed = 0;
    integer failed = 0;

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    // model the analog side
    real bridge_error_8 = 0.0;  // bridge error at trim code 8 (LSB)
    real offset = 0.0;          // comparator offset (LSB)
    real vin = 0.0;             // differential input (LSB)
    real top_charge = 0.0;
    real lsb_charge = 0.0;

    function automatic real bridge_error();
        return bridge_error_8 + 0.5 * ($itor(trim) - 8.0);
    endfunction

    function automatic real state(input int k);
        return $itor(hi[k]) - $itor(lo[k]);
    endfunction

    function automatic real lsb_level();
        return rst_hi ? 1.0 : (rst_lo ? -1.0 : 0.0);
    endfunction

    function automatic real lsb_sum();
        return 8.0 * state(4) + 4.0 * state(3) + 2.0 * state(2) + 0.5 * (nhold ? 1.0 : 2.0) * state(1) + state(0);
    endfunction

    // The LSB side has weight 16 - e as a whole, so each of its moves is scaled by (16 - e) / 16.
    function automatic real lsb_share();
        real gain;
        gain = (16.0 - bridge_error()) / 16.0;
        if (rst_hi || rst_lo || rst_cm) return 16.0 * gain * lsb_level();
        return gain * lsb_sum() + lsb_charge;
    endfunction

    function automatic real msb_share();
        real single;
        single = nhold ? 0.5 : 1.0;
        return 256.0 * state(9) + 128.0 * state(8) + 64.0 * state(7) + 32.0 * single * state(6)
             + 16.0 * single * state(5);
    endfunction

    function automatic real top_voltage();
        return top_charge + msb_share() + lsb_share();
    endfunction

    // Update the stored charges after the outputs of each rising edge have settled.
    always @(posedge clk) begin
        #1;
        if (rst_hi || rst_lo || rst_cm)
            lsb_charge = 16.0 * (16.0 - bridge_error()) / 16.0 * lsb_level()
                       - (16.0 - bridge_error()) / 16.0 * lsb_sum();
        if (s_inner)
            top_charge = (s_outer ? vin : 0.0) - msb_share() - lsb_share();
    end

    always @(posedge clk_cmp) cmp <= (top_voltage() + offset > 0.0);

    always @(negedge rst_n) cmp <= 1'b0;

    // check the outputs in reset
    logic [46:0] outputs;
    assign outputs = {s_outer, s_inner, clk_cmp, rst_hi, rst_lo, rst_cm, trim, hi, lo, nhold, data, valid, cal_done};

    task automatic apply_reset();
        rst_n = 1'b0;
        #1;
        check(!$isunknown(outputs), "an output is unknown in reset");
        check(outputs == {3'b110, 3'b001, 4'd8, 10'd0, 10'd0, 1'b0, 10'd0, 1'b0, 1'b0},
              $sformatf("reset outputs %b", outputs));
        repeat (3) @(posedge clk);
        @(negedge clk);
    endtask

    // Release rst_n mid-period and count periods from the first edge that samples it high.
    task automatic calibrate(output int clocks);
        rst_n = 1'b1;
        clocks = -1;
        while (!cal_done && clocks < 60) begin
            @(posedge clk);
            #2;
            clocks++;
            if ($isunknown(outputs)) begin
                check(1'b0, $sformatf("an output is unknown %0d clocks after release", clocks));
                break;
            end
            if (valid) begin
                check(1'b0, $sformatf("valid during calibration, %0d clocks after release", clocks));
                break;
            end
        end
    endtask

    // check one calibration
    task automatic calibration_case(input real error_8, input real comparator_offset);
        int  clocks;
        real low, high, best, residual;
        bridge_error_8 = error_8;
        offset = comparator_offset;
        vin = 0.0;
        apply_reset();
        calibrate(clocks);
        check(clocks == 45, $sformatf("cal_done after %0d clocks", clocks));
        residual = bridge_error();

        // Find the best residual that codes 0..15 can reach.
        low = error_8 - 4.0;
        high = error_8 + 3.5;
        best = (low > 0.0) ? low : ((high < 0.0) ? high : 0.0);
        $display("e %5.1f  offset %5.1f  trim %2d  residual %5.2f LSB  (%0d clocks)",
                 error_8, comparator_offset, trim, residual, clocks);
        if (best > -1.0 && best < 1.0)
            check(residual >= -1.0 && residual <= 1.0, $sformatf("residual %.2f LSB", residual));
        else
            check(residual == best, $sformatf("residual %.2f LSB where %.2f is reachable", residual, best));
    endtask

    // check the conversions
    function automatic int ideal_code(input real level);
        int code;
        code = $rtoi($floor(level)) + 512;
        if (code < 0) code = 0;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    task automatic conversion_case(input real level);
        int clocks;
        vin = level;
        clocks = 0;
        @(posedge clk);
        #2;
        while (!valid && clocks < 30) begin
            @(posedge clk);
            #2;
            clocks++;
        end
        // Discard the conversion that was running when vin changed.
        repeat (12) @(posedge clk);
        #2;
        $display("vin %8.2f LSB  data %4d  ideal %4d", level, data, ideal_code(level));
        check(valid && data == ideal_code(level), $sformatf("data %0d for vin %.2f LSB", data, level));
    endtask

    task automatic valid_case();
        int since, pulses, gaps_ok;
        since = 0;
        pulses = 0;
        gaps_ok = 1;
        repeat (12 * 8) begin
            @(posedge clk);
            #2;
            since++;
            if (valid) begin
                if (pulses > 0 && since != 12) gaps_ok = 0;
                pulses++;
                since = 0;
            end
        end
        $display("valid: %0d pulses in 96 clocks", pulses);
        check(pulses == 8 && gaps_ok == 1, $sformatf("valid pulsed %0d times, gaps ok %0d", pulses, gaps_ok));
    endtask

    task automatic first_valid_case();
        int clocks, first;
        apply_reset();
        bridge_error_8 = 0.0;
        offset = 0.0;
        vin = 100.25;
        calibrate(clocks);
        first = -1;
        for (int n = 1; n <= 24 && first < 0; n++) begin
            @(posedge clk);
            #2;
            if (valid) first = n;
        end
        $display("first valid %0d clocks after cal_done", first);
        check(first == 12, $sformatf("first valid %0d clocks after cal_done", first));
    endtask

    // run the cases
    real errors[3] = '{-3.5, 0.0, 3.5};
    real offsets[3] = '{-OFFSET_40MV, 0.0, OFFSET_40MV};
    real levels[10] = '{-700.0, -511.6, -300.3, -1.5, -0.4, 0.3, 1.7, 255.5, 510.2, 700.0};

    initial begin
        $display("calibration");
        foreach (errors[i])
            foreach (offsets[j])
                calibration_case(errors[i], offsets[j]);

        $display("conversion");
        calibration_case(0.0, 0.0);
        check(trim == 4'd8, $sformatf("trim %0d with no bridge error", trim));
        valid_case();
        foreach (levels[i]) conversion_case(levels[i]);
        first_valid_case();

        $display("%0d passed, %0d failed", passed, failed);
        // Stop rather than finish on a failure, which vvp -N turns into exit status 1.
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
