// wg_rxinv_1 receiver inverter

`timescale 1ns / 1ps

module wg_rxinv_1 (
    input  A,
    output Y,
    inout  VPWR,
    inout  VGND,
    inout  VPB,
    inout  VNB
);

    assign Y = !A;

endmodule
