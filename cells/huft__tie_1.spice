* ----------------------------------------------------------------------------
* huft__tie_1.spice  Tie cell, HI = 1 and LO = 0
* ----------------------------------------------------------------------------
.subckt huft__tie_1 VGND VNB VPB VPWR HI LO
XMN0 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
