// Controller activity for the power report

`timescale 1ns / 1ps

module power_activity_tb;

    localparam real PERIOD = 1736.1;
    localparam real RELEASE = 2.25 * PERIOD;
    localparam real DECISION_DELAY = 300.0;
    localparam int  CONVERSIONS = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       s_outer, s_inner, clk_cmp, rst_hi, rst_lo, rst_cm, nhold;
    logic [3:0] trim;
    logic [9:0] hi, lo, data;
    logic       valid, cal_done;

    sar_controller dut (.*);

    // clock and reset as in the converter's harness
    always #(PERIOD / 2) clk = ~clk;
    initial #(RELEASE) rst_n = 1'b1;

    // Each comparator decision is a seeded coin toss, settled well inside the low phase.
    integer seed = 1;
    initial void'($value$plusargs("seed=%d", seed));
    always @(posedge clk_cmp) cmp <= #(DECISION_DELAY) $random(seed) & 1;

    // dump whole conversions after the first one
    string vcd = "activity.vcd";
    integer conversions = 0;

    // read each code half a clock after valid, once the gated output register has settled
    always @(posedge valid) begin
        @(negedge clk);
        conversions++;
        $display("conversion %0d code %0d trim %0d at %0.1f us", conversions, data, trim, $realtime / 1000.0);
    end

    // routed delays, when the netlist is the routed one
    string sdf;
    initial if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);

    initial begin
        void'($value$plusargs("vcd=%s", vcd));
        $display("activity: seed %0d, reset released at %0.1f ns", seed, RELEASE);

        fork
            begin
                wait (cal_done === 1'b1);
                $display("activity: cal_done at %0.1f us", $realtime / 1000.0);
                wait (conversions == 1);
                @(negedge clk);
                $dumpfile(vcd);
                $dumpvars(0, dut);
                $display("activity: window opens at %0.1f us", $realtime / 1000.0);
                wait (conversions == CONVERSIONS + 1);
                @(negedge clk);
                $dumpflush;
                $display("activity: window closes at %0.1f us after %0d conversions", $realtime / 1000.0, CONVERSIONS);
                $finish(0);
            end
            begin
                #(PERIOD * (60 + 12 * (CONVERSIONS + 2)));
                $display("activity: FAILED, no %0d conversions by %0.1f us", CONVERSIONS + 1, $realtime / 1000.0);
                $fatal(1);
            end
        join_any
    end

endmodule
