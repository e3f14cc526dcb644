* ----------------------------------------------------------------------------
* huft__diode_2.spice  Antenna diode, n+ diffusion to the p-well
* ----------------------------------------------------------------------------
.subckt huft__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=0.4485 perim=2.68
.ends
