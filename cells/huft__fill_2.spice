* ----------------------------------------------------------------------------
* huft__fill_2.spice  Filler, 2 sites
* ----------------------------------------------------------------------------
.subckt huft__fill_2 VGND VNB VPB VPWR
.ends
