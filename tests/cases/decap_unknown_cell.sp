HUFT decap bench on a cell that no netlist holds
* ----------------------------------------------------------------------------
* decap_unknown_cell.sp  Decap bench on an unknown cell
* ----------------------------------------------------------------------------
vdecap_16 rail_16 0 dc {vdd} ac 1
xdecap_16 0 0 rail_16 rail_16 huft__decap_16

.control
set num_threads=1
op
let decap_16_leakage = abs(1e12 * v(rail_16) * i(vdecap_16))
print decap_16_leakage
quit
.endc
.end
