* ----------------------------------------------------------------------------
* huft__dff_1.spice  Rising-edge D flip-flop
* ----------------------------------------------------------------------------
* Master open while CLK = 0, slave while CLK = 1; Q takes D at the rising
* CLK edge. ckn drives one inverter for each latch (ckm, cks).
.subckt huft__dff_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XMN0 ckn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 ckn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 ckm ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 ckm ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 cks ckn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 cks ckn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input inverter
XMN3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master pass gate, open while CLK = 0
XMN4 m1 ckn dn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 m1 ckm dn VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master inverter
XMN5 s1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 s1 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* master feedback, clocked on while CLK = 1
XMN6 m1 ckm yn1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 yn1 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 m1 ckn yp1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 yp1 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave pass gate, open while CLK = 1
XMN8 m2 cks s1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 m2 ckn s1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave inverter
XMN9 s2 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 s2 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* slave feedback, clocked on while CLK = 0
XMN10 m2 ckn yn2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 yn2 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 m2 cks yp2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 yp2 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XMN12 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP12 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
