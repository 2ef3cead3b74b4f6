// SAR controller with bridge calibration

module sar_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic       s_outer,
    output logic       s_inner,
    output logic       clk_cmp,
    output logic       rst_hi,
    output logic       rst_lo,
    output logic       rst_cm,
    output logic [3:0] trim,
    output logic [9:0] hi,
    output logic [9:0] lo,
    output logic       nhold,
    output logic [9:0] data,
    output logic       valid,
    output logic       cal_done
);

    typedef enum logic [1:0] {
        IDLE   = 2'd0,
        CAL    = 2'd1,
        VERIFY = 2'd2,
        SAR    = 2'd3
    } phase_t;

    localparam logic [9:0] LSB_SIDE = 10'b00000_11111;
    localparam logic [9:0] MSB_UNIT = 10'b00001_00000;
    localparam logic [3:0] TRIM_START = 4'd8;

    // synchronise the reset release
    logic [1:0] sync;
    logic       rst_sync_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};

    assign rst_sync_n = sync[1];

    // step the sequence
    phase_t     phase, phase_next;
    logic [3:0] step, step_next;
    logic       pol_b, pol_b_next;
    logic       pass2, pass2_next;

    always_comb begin
        phase_next = phase;
        step_next  = step + 4'd1;
        pol_b_next = pol_b;
        pass2_next = pass2;
        case (phase)
            IDLE: begin
                phase_next = CAL;
                step_next  = 4'd0;
                pol_b_next = 1'b0;
                pass2_next = 1'b0;
            end
            CAL:
                if (step == 4'd9) begin
                    step_next  = 4'd0;
                    pol_b_next = ~pol_b;
                    if (pol_b) begin
                        pass2_next = 1'b1;
                        if (pass2) phase_next = VERIFY;
                    end
                end
            VERIFY:
                if (step == 4'd2) begin
                    phase_next = SAR;
                    step_next  = 4'd0;
                end
            SAR:
                if (step == 4'd11) step_next = 4'd0;
        endcase
    end

    // weigh the calibration decisions
    logic       a_sign0, a_sign1;
    logic       a_lsb_sign, a_saturated;
    logic       steer;
    logic [6:0] weight;
    logic signed [9:0] residue, residue_next, residue_a;

    always_comb begin
        case (step)
            4'd2:    weight = 7'd64;
            4'd3:    weight = 7'd32;
            4'd4:    weight = 7'd32;
            4'd5:    weight = 7'd16;
            4'd6:    weight = 7'd8;
            4'd7:    weight = 7'd4;
            4'd8:    weight = 7'd2;
            default: weight = 7'd1;
        endcase
    end

    // Polarity B repeats the first two moves of polarity A, so only the LSB side reads the difference.
    // Where every LSB-side decision of A came out alike, A's read ran off the end of its range, and B then
    // searches on its own, so that the difference still carries the sign of the bridge error.
    always_comb begin
        steer = cmp;
        if (phase == CAL && pol_b && !a_saturated && step == 4'd2) steer = a_sign0;
        if (phase == CAL && pol_b && !a_saturated && step == 4'd3) steer = a_sign1;
    end

    // Outside the calibration residue_next holds still, so that the trim search behind it does not follow
    // every conversion decision.
    always_comb begin
        residue_next = (step == 4'd2) ? 10'sd0 : residue;
        if (steer) residue_next = residue_next + $signed({3'b000, weight});
        else       residue_next = residue_next - $signed({3'b000, weight});
        if (phase != CAL) residue_next = residue;
    end

    // The trim code moves to the code whose bridge error lies nearest the present one less the measured error.
    // The trim step falls from about 1 LSB at code 0 to 0.3 LSB at code 15, so a fixed step overshoots at the
    // low codes. The table is the drawn array's law at typical, in eighths of an LSB above code 0.
    function automatic logic [6:0] trim_position(input logic [3:0] code);
        case (code)
            4'd0:    return 7'd0;
            4'd1:    return 7'd9;
            4'd2:    return 7'd14;
            4'd3:    return 7'd21;
            4'd4:    return 7'd25;
            4'd5:    return 7'd32;
            4'd6:    return 7'd35;
            4'd7:    return 7'd40;
            4'd8:    return 7'd43;
            4'd9:    return 7'd48;
            4'd10:   return 7'd51;
            4'd11:   return 7'd55;
            4'd12:   return 7'd57;
            4'd13:   return 7'd61;
            4'd14:   return 7'd63;
            default: return 7'd67;
        endcase
    endfunction

    // rA - rB in quarter LSB is twice the bridge error, so it reads in eighths of an LSB
    logic signed [9:0]  diff;
    logic signed [10:0] target;
    logic signed [11:0] midpoint;
    logic        [3:0]  trim_next;

    // Count the midpoints between neighbouring entries that lie below the target. That picks the nearest
    // entry, the lower one on a tie, with fifteen comparisons against constants.
    always_comb begin
        diff      = residue_a - residue_next;
        target    = $signed({4'b0000, trim_position(trim)}) - 11'(diff);
        trim_next = 4'd0;
        for (int code = 0; code < 15; code++) begin
            midpoint = $signed({5'b00000, trim_position(4'(code))}) + $signed({5'b00000, trim_position(4'(code + 1))});
            if ($signed({target, 1'b0}) > midpoint) trim_next = trim_next + 4'd1;
        end
    end

    // select the capacitor moved at this edge
    logic [9:0] cap;

    always_comb begin
        cap = 10'd0;
        if (phase == CAL)
            case (step)
                4'd2:    cap = 10'b00010_00000;
                4'd3:    cap = 10'b00001_00000;
                4'd4:    cap = 10'b00000_10000;
                4'd5:    cap = 10'b00000_01000;
                4'd6:    cap = 10'b00000_00100;
                4'd7:    cap = 10'b00000_00001;
                4'd8:    cap = 10'b00000_00010;
                default: cap = 10'd0;
            endcase
        else if (phase == SAR && step >= 4'd2 && step <= 4'd10)
            cap = 10'b10_0000_0000 >> (step - 4'd2);
    end

    // register the outputs
    logic       cmp_en;
    logic [9:0] decisions;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            phase     <= IDLE;
            step      <= 4'd0;
            s_outer   <= 1'b1;
            s_inner   <= 1'b1;
            rst_hi    <= 1'b0;
            rst_lo    <= 1'b0;
            rst_cm    <= 1'b1;
            hi        <= 10'd0;
            lo        <= 10'd0;
            nhold     <= 1'b0;
            cmp_en    <= 1'b0;
            decisions <= 10'd0;
            valid     <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            phase <= phase_next;
            step  <= step_next;
            valid <= 1'b0;

            // record conversion decisions
            if (phase == SAR && step >= 4'd2) begin
                decisions <= decisions | (cmp ? cap : 10'd0);
                if (step == 4'd11) valid <= 1'b1;
            end

            // move the steered capacitor, keeping earlier moves
            hi <= hi | (steer ? 10'd0 : cap);
            lo <= lo | (steer ? cap : 10'd0);

            // set the pattern of the next step
            case (phase_next)
                IDLE: ;
                CAL, VERIFY:
                    case (step_next)
                        4'd0: begin
                            s_outer <= 1'b0;
                            s_inner <= 1'b1;
                            rst_cm  <= 1'b0;
                            nhold   <= 1'b0;
                            cmp_en  <= 1'b0;
                            rst_hi  <= ~pol_b_next;
                            rst_lo  <= pol_b_next;
                            hi      <= pol_b_next ? MSB_UNIT : LSB_SIDE;
                            lo      <= pol_b_next ? LSB_SIDE : MSB_UNIT;
                        end
                        4'd1: begin
                            s_inner <= 1'b0;
                            rst_hi  <= 1'b0;
                            rst_lo  <= 1'b0;
                        end
                        4'd2: begin
                            hi     <= 10'd0;
                            lo     <= 10'd0;
                            cmp_en <= (phase_next == CAL);
                        end
                        4'd3: nhold <= 1'b1;
                        default: ;
                    endcase
                SAR: begin
                    if (step_next == 4'd0) begin
                        cal_done  <= 1'b1;
                        s_outer   <= 1'b1;
                        s_inner   <= 1'b1;
                        rst_cm    <= 1'b1;
                        hi        <= 10'd0;
                        lo        <= 10'd0;
                        nhold     <= 1'b0;
                        cmp_en    <= 1'b0;
                        decisions <= 10'd0;
                    end
                    if (step_next == 4'd2) begin
                        s_outer <= 1'b0;
                        s_inner <= 1'b0;
                        rst_cm  <= 1'b0;
                        cmp_en  <= 1'b1;
                    end
                end
            endcase
        end

    // Clock the calibration registers only while they can change, which ends for good at cal_done.
    // pol_b and pass2 also change in IDLE, but only from their reset value to the same value.
    // Both gates stay open during reset, because Verilator starts rst_sync_n at 0 with no falling edge,
    // so these registers take their reset values only on a clock edge, as the others do.
    logic cal_clk, data_clk;

    sar_clock_gate cal_gate (
        .clk      (clk),
        .enable   (!rst_sync_n || (phase == CAL && step >= 4'd2)),
        .gated_clk(cal_clk)
    );

    always_ff @(posedge cal_clk or negedge rst_sync_n)
        if (!rst_sync_n) begin
            pol_b     <= 1'b0;
            pass2     <= 1'b0;
            trim      <= TRIM_START;
            residue   <= 10'sd0;
            residue_a <= 10'sd0;
            a_sign0   <= 1'b0;
            a_sign1   <= 1'b0;
            a_lsb_sign  <= 1'b0;
            a_saturated <= 1'b0;
        end else begin
            pol_b   <= pol_b_next;
            pass2   <= pass2_next;
            residue <= residue_next;
            if (!pol_b && step == 4'd2) a_sign0 <= cmp;
            if (!pol_b && step == 4'd3) a_sign1 <= cmp;
            if (!pol_b && step == 4'd4) begin
                a_lsb_sign  <= cmp;
                a_saturated <= 1'b1;
            end
            if (!pol_b && step >= 4'd5 && cmp != a_lsb_sign) a_saturated <= 1'b0;
            if (step == 4'd9) begin
                if (pol_b) trim      <= trim_next;
                else       residue_a <= residue_next;
            end
        end

    // clock the output register once a conversion
    sar_clock_gate data_gate (
        .clk      (clk),
        .enable   (!rst_sync_n || (phase == SAR && step == 4'd11)),
        .gated_clk(data_clk)
    );

    always_ff @(posedge data_clk or negedge rst_sync_n)
        if (!rst_sync_n) data <= 10'd0;
        else             data <= {decisions[9:1], cmp};

    // Gate the comparator clock. cmp_en only changes while clk is high, so the gate cannot glitch.
    // Synthesis takes a fixed kit cell, whose output pin carries the generated clock of the constraints.
`ifdef SYNTHESIS
    sg13g2_nor2b_1 clk_cmp_gate (.A(clk), .B_N(cmp_en), .Y(clk_cmp));
`else
    assign clk_cmp = cmp_en & ~clk;
`endif

endmodule

// Clock gate
// Synthesis takes the kit's integrated clock gate. Simulators get its behaviour, a latch that is open while
// clk is low and an AND gate, so that the enable is held through the high phase and the gated clock cannot glitch.
module sar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gated_clk = clk & enable_held;
`endif

endmodule
