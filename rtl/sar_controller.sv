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
    always_comb begin
        steer = cmp;
        if (phase == CAL && pol_b && step == 4'd2) steer = a_sign0;
        if (phase == CAL && pol_b && step == 4'd3) steer = a_sign1;
    end

    always_comb begin
        residue_next = (step == 4'd2) ? 10'sd0 : residue;
        if (steer) residue_next = residue_next + $signed({3'b000, weight});
        else       residue_next = residue_next - $signed({3'b000, weight});
    end

    // round and clamp the trim update
    logic signed [9:0] diff;
    logic        [9:0] diff_mag;
    logic        [7:0] trim_step;
    logic signed [8:0] trim_sum;
    logic        [3:0] trim_next;

    always_comb begin
        diff      = residue_a - residue_next;
        diff_mag  = (diff < 0) ? 10'(-diff) : 10'(diff);
        trim_step = 8'((diff_mag + 10'd2) >> 2);
        if (diff < 0) trim_sum = $signed({5'b00000, trim}) + $signed({1'b0, trim_step});
        else          trim_sum = $signed({5'b00000, trim}) - $signed({1'b0, trim_step});
        if (trim_sum < 0)        trim_next = 4'd0;
        else if (trim_sum > 15)  trim_next = 4'd15;
        else                     trim_next = 4'(trim_sum);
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
            pol_b     <= 1'b0;
            pass2     <= 1'b0;
            s_outer   <= 1'b1;
            s_inner   <= 1'b1;
            rst_hi    <= 1'b0;
            rst_lo    <= 1'b0;
            rst_cm    <= 1'b1;
            hi        <= 10'd0;
            lo        <= 10'd0;
            nhold     <= 1'b0;
            cmp_en    <= 1'b0;
            trim      <= TRIM_START;
            residue   <= 10'sd0;
            residue_a <= 10'sd0;
            a_sign0   <= 1'b0;
            a_sign1   <= 1'b0;
            decisions <= 10'd0;
            data      <= 10'd0;
            valid     <= 1'b0;
            cal_done  <= 1'b0;
        end else begin
            phase <= phase_next;
            step  <= step_next;
            pol_b <= pol_b_next;
            pass2 <= pass2_next;
            valid <= 1'b0;

            // record calibration decisions
            if (phase == CAL && step >= 4'd2) begin
                residue <= residue_next;
                if (!pol_b && step == 4'd2) a_sign0 <= cmp;
                if (!pol_b && step == 4'd3) a_sign1 <= cmp;
                if (step == 4'd9) begin
                    if (pol_b) trim      <= trim_next;
                    else       residue_a <= residue_next;
                end
            end

            // record conversion decisions
            if (phase == SAR && step >= 4'd2) begin
                decisions <= decisions | (cmp ? cap : 10'd0);
                if (step == 4'd11) begin
                    data  <= {decisions[9:1], cmp};
                    valid <= 1'b1;
                end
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

    // gate the comparator clock
    assign clk_cmp = cmp_en & ~clk;

endmodule
