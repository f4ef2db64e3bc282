// Timing run test array: the latch array's ports on the stand-in cells
module wg_latch_array (
    input  wire [1:0] RA,
    output wire [3:0] SEL,
    input  wire [7:0] WD,
    input  wire       WE0,
    input  wire       CLK,
    output wire [7:0] WQ0
);

  wire gclk0;

  // word selects
  tbuf u_sel0 (.A(RA[0]), .Y(SEL[0]));
  tbuf u_sel1 (.A(RA[0]), .Y(SEL[1]));
  tbuf u_sel2 (.A(RA[1]), .Y(SEL[2]));
  tbuf u_sel3 (.A(RA[1]), .Y(SEL[3]));

  // word 0
  ticg u_cg0 (.CLK(CLK), .GATE(WE0), .GCLK(gclk0));
  tlat u_bit0 (.D(WD[0]), .G(gclk0), .Q(WQ0[0]));
  tlat u_bit1 (.D(WD[1]), .G(gclk0), .Q(WQ0[1]));
  tlat u_bit2 (.D(WD[2]), .G(gclk0), .Q(WQ0[2]));
  tlat u_bit3 (.D(WD[3]), .G(gclk0), .Q(WQ0[3]));
  tlat u_bit4 (.D(WD[4]), .G(gclk0), .Q(WQ0[4]));
  tlat u_bit5 (.D(WD[5]), .G(gclk0), .Q(WQ0[5]));
  tlat u_bit6 (.D(WD[6]), .G(gclk0), .Q(WQ0[6]));
  tlat u_bit7 (.D(WD[7]), .G(gclk0), .Q(WQ0[7]));

endmodule
