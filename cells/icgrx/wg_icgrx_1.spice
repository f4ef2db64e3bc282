* wg_icgrx_1 receiver clock gate, latch transparent while CLK is low

.subckt wg_icgrx_1 CLK GATE VGND VNB VPB VPWR GCLK
* enable receiver
XMRN gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMRP gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
* latch input, pull-up on while CLK is low
XMIP ip gate_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIPC en CLK ip VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* latch input, pull-down on while GCLK is low
XMINC en gclk_n in VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN in gate_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* keeper, high while GCLK is high
XMKP en gclk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* keeper, low while CLK is high
XMBN en_n en VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMBP en_n en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMKNC en en_n kn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMKN kn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* gate
XMGN1 gclk_n en gn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGN2 gn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMGP1 gclk_n en VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMGP2 gclk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
* output
XMON GCLK gclk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP GCLK gclk_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
