// Model bench stimulus

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 1736.1;
    localparam int MAX_INPUTS = 200000;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    real        vin_slope = 0.0;
    logic [9:0] data;
    logic       valid, cal_done;
    logic [3:0] trim;

    string inputs, codes;
    real   levels [0:MAX_INPUTS-1];
    real   slopes [0:MAX_INPUTS-1];
    int    count;

    initial begin
        if (!$value$plusargs("inputs=%s", inputs)) $fatal(1, "model_tb: +inputs=FILE missing");
        if (!$value$plusargs("codes=%s", codes)) $fatal(1, "model_tb: +codes=FILE missing");
    end

    // The model reads its parameters from the run folder, because Icarus passes no string parameter down by name.
    sar_adc_model #(.PARAMETERS("model_parameters.txt")) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .vin     (vin),
        .vin_slope(vin_slope),
        .data    (data),
        .valid   (valid),
        .cal_done(cal_done),
        .trim    (trim)
    );

    always #(PERIOD / 2) clk = ~clk;

    // read the input list, a line for each sampling instant: the differential level (V) and its slope (V/s)
    task automatic read_inputs();
        integer fd;
        string line;
        real level, slope;
        fd = $fopen(inputs, "r");
        if (fd == 0) $fatal(1, "model_tb: no input file %s", inputs);
        count = 0;
        while ($fgets(line, fd)) begin
            if (line.len() < 2) continue;
            if ($sscanf(line, "%f %f", level, slope) != 2) $fatal(1, "model_tb: unreadable input line: %s", line);
            if (count == MAX_INPUTS) $fatal(1, "model_tb: more than %0d inputs", MAX_INPUTS);
            levels[count] = level;
            slopes[count] = slope;
            count++;
        end
        $fclose(fd);
        if (count == 0) $fatal(1, "model_tb: %s holds no input", inputs);
    endtask

    // convert every input once after the calibration
    integer out;
    realtime released;

    initial begin
        #1;
        read_inputs();
        out = $fopen(codes, "w");
        if (out == 0) $fatal(1, "model_tb: cannot write %s", codes);

        // release reset after two clocks, as the transistor harness does
        #(2.25 * PERIOD - 1.0);
        rst_n = 1'b1;
        released = $realtime;
        fork
            @(posedge cal_done);
            begin
                #(60 * PERIOD);
                $fatal(1, "model_tb: no cal_done within 60 clocks");
            end
        join_any
        disable fork;
        $display("model_tb: cal_done after %0.2f clocks, trim %0d", ($realtime - released) / PERIOD, trim);
        $fwrite(out, "trim %0d\n", trim);

        vin = levels[0];
        vin_slope = slopes[0];
        for (int index = 0; index < count; index++) begin
            fork
                @(posedge valid);
                begin
                    #(14 * PERIOD);
                    $fatal(1, "model_tb: conversion %0d never finished", index);
                end
            join_any
            disable fork;

            // read the code half a clock later, then present the next input before its sampling edge
            @(negedge clk);
            $fwrite(out, "%0d\n", data);
            if (index + 1 < count) begin
                vin = levels[index + 1];
                vin_slope = slopes[index + 1];
            end
            if (index % 5000 == 4999) $display("model_tb: %0d of %0d conversions", index + 1, count);
        end
        $fclose(out);
        $display("model_tb: %0d conversions written to %s", count, codes);
        $finish;
    end

endmodule
