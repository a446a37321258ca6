// ORTAB calibration logic for ngspice d_cosim

// vlnggen lists a module's ports in an order of its own, so the wrapper has one input and one
// output vector. d_cosim maps its node lists MSB first:
//   din  = {dead, cmp, rst_n, clk}                   inputs  [dead cmp rst_n clk]
//   dout = {gclk, ready, sl_en, eq, cal, trim[5:0]}  outputs [gclk ready sl_en eq cal trim5 .. trim0]
// gclk is the internal gated clock, brought out so that a bench can show that it stops.
module ortab_cal_cosim (
    input  logic [3:0]  din,
    output logic [10:0] dout
);

  ortab_cal logic_core (
      .clk  (din[0]),
      .rst_n(din[1]),
      .cmp  (din[2]),
      .dead (din[3]),
      .cal  (dout[6]),
      .eq   (dout[7]),
      .sl_en(dout[8]),
      .trim (dout[5:0]),
      .ready(dout[9])
  );

  assign dout[10] = logic_core.gclk;

endmodule
