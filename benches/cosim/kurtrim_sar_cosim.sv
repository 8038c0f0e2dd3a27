// ngspice d_cosim wrapper for kurtrim_sar with one input and one output vector

`timescale 1ns / 1ps

module kurtrim_sar_cosim (
  input  logic [4:0] din,
  output logic [9:0] dout
);

  logic       probe;
  logic [5:0] code;
  logic [5:0] t;
  logic       cal;
  logic       az;
  logic       on;
  logic       done;

  kurtrim_sar sar (
    .clk  (din[0]),
    .rst_n(din[1]),
    .cmp  (din[2]),
    .sleep(din[3]),
    .t    (code),
    .cal  (cal),
    .az   (az),
    .on   (on),
    .done (done)
  );

  // probe exists only in this wrapper, not in the product logic. While it is
  // high, t carries the code one step up (one step down from 111111), so a
  // system bench can measure the size of one trim step at the final code in
  // amplify mode.
  assign probe = din[4];
  assign t = !probe ? code : (code == 6'b111111 ? code - 6'd1 : code + 6'd1);

  assign dout = {on, az, done, cal, t};

endmodule
