* wg_rxnor2_1 receiver NOR with a full-swing output stage

.subckt wg_rxnor2_1 A B VGND VNB VPB VPWR Y
* receiver
XMNA rx A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMNB rx B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMPA stack A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
XMPB rx B stack VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
* output stage
XMN1 buf rx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 buf rx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y buf VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y buf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
