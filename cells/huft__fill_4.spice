* ----------------------------------------------------------------------------
* huft__fill_4.spice  Filler, 4 sites
* ----------------------------------------------------------------------------
.subckt huft__fill_4 VGND VNB VPB VPWR
.ends
