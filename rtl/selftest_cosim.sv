`timescale 1ns / 1ps
// d_cosim wrapper of selftest: one input vector and one output vector, as vlnggen wants.
module selftest_cosim (
  input  logic [23:0] din,   // CLK, SLICE, TE, PD, WIN_LO[9:0], WIN_HI[9:0], first node is the MSB
  output logic [11:0] dout   // COUNT[9:0], PASS, DONE
);

  selftest u_selftest (
    .CLK    (din[23]),
    .SLICE  (din[22]),
    .TE     (din[21]),
    .PD     (din[20]),
    .WIN_LO (din[19:10]),
    .WIN_HI (din[9:0]),
    .COUNT  (dout[11:2]),
    .PASS   (dout[1]),
    .DONE   (dout[0])
  );

endmodule
