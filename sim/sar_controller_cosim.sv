// SAR controller for d_cosim

// The generated header lists status (16 bit) before drive (32 bit class), and d_cosim takes
// each vector from its msb down, so an instance in a deck must read:
//   adut [cmp rst_n clk] [status15 ... status0 drive30 ... drive0] ctrl
// The shim builds each output bit with a 32-bit shift, so no vector may be wider than 32 bits.

module sar_controller_cosim (
    input  logic [2:0]  in,
    output logic [15:0] status,
    output logic [30:0] drive
);

    logic       s_outer, s_inner, clk_cmp, rst_hi, rst_lo, rst_cm, nhold;
    logic       valid, cal_done;
    logic [3:0] trim;
    logic [9:0] hi, lo, data;

    sar_controller controller (
        .clk     (in[0]),
        .rst_n   (in[1]),
        .cmp     (in[2]),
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

    assign status = {trim, cal_done, valid, data};
    assign drive  = {nhold, lo, hi, trim, rst_cm, rst_lo, rst_hi, clk_cmp, s_inner, s_outer};

endmodule
