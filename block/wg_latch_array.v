// wade-gate latch array

// Read address RA arrives at VDDL swing and reaches only receiver pins. The
// word selects will drive the read multiplexer once the latches are placed.
module wg_latch_array (
    input  wire [1:0] RA,
    output wire [3:0] SEL
);

  wire [1:0] ra_n;

  // address inverters
  wg_rxinv_1 u_ra0_inv (.A(RA[0]), .Y(ra_n[0]));
  wg_rxinv_1 u_ra1_inv (.A(RA[1]), .Y(ra_n[1]));

  // word selects
  wg_rxnor2_1 u_sel0 (.A(RA[1]),   .B(RA[0]),   .Y(SEL[0]));
  wg_rxnor2_1 u_sel1 (.A(RA[1]),   .B(ra_n[0]), .Y(SEL[1]));
  wg_rxnor2_1 u_sel2 (.A(ra_n[1]), .B(RA[0]),   .Y(SEL[2]));
  wg_rxnor2_1 u_sel3 (.A(ra_n[1]), .B(ra_n[0]), .Y(SEL[3]));

endmodule
