* ----------------------------------------------------------------------------
* huft__tgmux2_1.spice  Transmission-gate 2:1 multiplexer, X = S ? A1 : A0
* ----------------------------------------------------------------------------
* S and S_N must be opposite.
.subckt huft__tgmux2_1 A0 A1 S S_N VGND VNB VPB VPWR X
* pass gates onto the internal node
XMN0 xi S_N A0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 xi S A0 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 xi S A1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 xi S_N A1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
* output buffer
XMN2 xb xi VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 xb xi VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN3 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
