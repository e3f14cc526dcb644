* ----------------------------------------------------------------------------
* huft__fill_8.spice  Filler, 8 sites
* ----------------------------------------------------------------------------
.subckt huft__fill_8 VGND VNB VPB VPWR
.ends
