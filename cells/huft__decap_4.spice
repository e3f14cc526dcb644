* ----------------------------------------------------------------------------
* huft__decap_4.spice  Decoupling capacitance, 4 sites
* ----------------------------------------------------------------------------
.subckt huft__decap_4 VGND VNB VPB VPWR
XMN0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
