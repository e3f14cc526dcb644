* ----------------------------------------------------------------------------
* huft__spbuf_2.spice  Split buffer, true and complement outputs, drive 2
* ----------------------------------------------------------------------------
.subckt huft__spbuf_2 A VGND VNB VPB VPWR X X_N
* complement path, one stage
XMN0 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 X_N A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 X_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 X_N A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* true path, two stages
XMN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
