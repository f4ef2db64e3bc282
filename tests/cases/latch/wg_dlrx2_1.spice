* wg_dlrx2_1 ports in the extracted order, no devices
.subckt wg_dlrx2_1 D0 D1 GATE VGND VNB VPB
+ VPWR Q0 Q1
.ends
