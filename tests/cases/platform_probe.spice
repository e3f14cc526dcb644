* ----------------------------------------------------------------------------
* platform_probe.spice  Written for tests/test_platform.py
* ----------------------------------------------------------------------------
.subckt huft__probe A B VGND VNB VPB VPWR Y
XMN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
