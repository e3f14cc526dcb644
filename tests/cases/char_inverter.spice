* char_inverter.spice  Port order only, for the characteriser's plans
.subckt huft__inv_1 A VGND VNB VPB VPWR Y
.ends huft__inv_1
.subckt huft__spbuf_2 A VGND VNB VPB VPWR X
+ X_N
.ends huft__spbuf_2
.subckt huft__tgmux2_1 A0 A1 S S_N VGND VNB VPB VPWR X
.ends huft__tgmux2_1
