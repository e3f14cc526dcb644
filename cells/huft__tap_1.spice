* ----------------------------------------------------------------------------
* huft__tap_1.spice  Well tap, nwell to VPWR and substrate to VGND
* ----------------------------------------------------------------------------
.subckt huft__tap_1 VGND VPWR
.ends
