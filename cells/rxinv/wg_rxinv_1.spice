* wg_rxinv_1 receiver inverter with a full-swing output stage

.subckt wg_rxinv_1 A VGND VNB VPB VPWR Y
* receiver
XMN rx A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP rx A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.25
* output stage
XMN1 buf rx VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 buf rx VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 Y buf VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y buf VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
