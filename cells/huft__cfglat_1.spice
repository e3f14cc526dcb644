* ----------------------------------------------------------------------------
* huft__cfglat_1.spice  Configuration latch with active-low reset
* ----------------------------------------------------------------------------
* Transparent while GATE = 1; RESET_B = 0 forces Q = 0 and Q_N = 1.
.subckt huft__cfglat_1 D GATE RESET_B VGND VNB VPB VPWR Q Q_N
* gate inverters
XMN0 gn GATE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 gn GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 g gn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 g gn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* input pass gate onto the storage node
XMN2 m g D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 m gn D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* reset NAND, s = !(m & RESET_B)
XMN3 s m x VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN4 x RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP3 s m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
XMP4 s RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
* feedback inverter, clocked on while GATE = 0
XMN5 m gn yn VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 yn s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 m g yp VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 yp s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* outputs from the NAND side
XMN7 t s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 t s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP8 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN9 Q_N t VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP9 Q_N t VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
