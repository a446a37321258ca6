// Clock gate on the kit's cell

module ortab_cal_lgcp (
    input  clk,
    input  enable,
    output gclk
);

  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gclk)
  );

endmodule
