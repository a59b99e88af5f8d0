// ---------------------------------------------------------------------------
// bs_cal_cosim.sv  bs_cal with one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ns/1ps

// The d_cosim shim maps the first net of each XSPICE port list to the most
// significant bit, so the instance lists [dec rstn clk] and
// [done park t5 t4 t3 t2 t1 t0].
module bs_cal_cosim (
  input  logic [2:0] din,     // {dec, rst_n, clk}
  output logic [7:0] dout     // {done, park, trim[5:0]}
);

  bs_cal calibration (
    .clk   (din[0]),
    .rst_n (din[1]),
    .dec   (din[2]),
    .park  (dout[6]),
    .done  (dout[7]),
    .trim  (dout[5:0])
  );

endmodule
