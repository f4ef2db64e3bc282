// wade-gate latch array

// Read address RA, write data WD and word enable WE0 arrive at VDDL swing
// and reach only receiver pins. CLK runs at full swing. The word selects will
// drive the read multiplexer once it is drawn.
module wg_latch_array (
    input  wire [1:0] RA,
    output wire [3:0] SEL,
    input  wire [7:0] WD,
    input  wire       WE0,
    input  wire       CLK,
    output wire [7:0] WQ0
);

  wire [1:0] ra_n;
  wire       gclk0;

  // address inverters
  wg_rxinv_1 u_ra0_inv (.A(RA[0]), .Y(ra_n[0]));
  wg_rxinv_1 u_ra1_inv (.A(RA[1]), .Y(ra_n[1]));

  // word selects
  wg_rxnor2_1 u_sel0 (.A(RA[1]),   .B(RA[0]),   .Y(SEL[0]));
  wg_rxnor2_1 u_sel1 (.A(RA[1]),   .B(ra_n[0]), .Y(SEL[1]));
  wg_rxnor2_1 u_sel2 (.A(ra_n[1]), .B(RA[0]),   .Y(SEL[2]));
  wg_rxnor2_1 u_sel3 (.A(ra_n[1]), .B(ra_n[0]), .Y(SEL[3]));

  // word 0 clock gate
  wg_icgrx_1 u_cg0 (.CLK(CLK), .GATE(WE0), .GCLK(gclk0));

  // word 0, two bits a cell
  genvar pair;
  generate
    for (pair = 0; pair < 4; pair = pair + 1) begin : word0
      wg_dlrx2_1 u_latch (
          .D0(WD[2 * pair]), .D1(WD[2 * pair + 1]), .GATE(gclk0),
          .Q0(WQ0[2 * pair]), .Q1(WQ0[2 * pair + 1]));
    end
  endgenerate

endmodule
