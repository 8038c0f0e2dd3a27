// ngspice d_cosim wrapper for kurtrim_sar with one input and one output vector

`timescale 1ns / 1ps

module kurtrim_sar_cosim (
  input  logic [2:0] din,
  output logic [8:0] dout
);

  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       done;

  kurtrim_sar sar (
    .clk  (din[0]),
    .rst_n(din[1]),
    .cmp  (din[2]),
    .t    (t),
    .cal  (cal),
    .az   (az),
    .done (done)
  );

  assign dout = {az, done, cal, t};

endmodule
