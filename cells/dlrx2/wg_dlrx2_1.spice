* wg_dlrx2_1 two receiver latches, transparent while GATE is high

.subckt wg_dlrx2_1 D0 D1 GATE VGND VNB VPB VPWR Q0 Q1
* shared clock inverters
XMCN1 gate_n GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCP1 gate_n GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMCN2 gate_p gate_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMCP2 gate_p gate_n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 receiver
XMRN0 db0 D0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMRP0 db0 D0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
* bit 0 input stage, on while GATE is high
XMIN0 in0 db0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN0C m0 gate_p in0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP0 ip0 db0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIP0C m0 gate_n ip0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 storage inverter
XMSN0 mb0 m0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP0 mb0 m0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 feedback, on while GATE is low
XMFN0 fn0 mb0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN0C m0 gate_n fn0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP0 fp0 mb0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFP0C m0 gate_p fp0 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 0 output
XMON0 Q0 mb0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP0 Q0 mb0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* bit 1 receiver
XMRN1 db1 D1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMRP1 db1 D1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
* bit 1 input stage, on while GATE is high
XMIN1 in1 db1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIN1C m1 gate_p in1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMIP1 ip1 db1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMIP1C m1 gate_n ip1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 storage inverter
XMSN1 mb1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMSP1 mb1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 feedback, on while GATE is low
XMFN1 fn1 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFN1C m1 gate_n fn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMFP1 fp1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMFP1C m1 gate_p fp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* bit 1 output
XMON1 Q1 mb1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMOP1 Q1 mb1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
