* ----------------------------------------------------------------------------
* huft__buf_4.spice  Buffer, drive 4
* ----------------------------------------------------------------------------
.subckt huft__buf_4 A VGND VNB VPB VPWR X
* input stage
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output stage
XMN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP4 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
