* ----------------------------------------------------------------------------
* huft__fill_1.spice  Filler, 1 sites
* ----------------------------------------------------------------------------
.subckt huft__fill_1 VGND VNB VPB VPWR
.ends
