* wg_rxnor2_1 receiver NOR

.subckt wg_rxnor2_1 A B VGND VNB VPB VPWR Y
XMNA Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
XMPB Y B stack VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
.ends
