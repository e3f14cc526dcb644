HUFT decap cells, capacitance and leakage
* ----------------------------------------------------------------------------
* decap.sp  Capacitance and leakage of the decap cells
* ----------------------------------------------------------------------------
* Capacitance is the AC small-signal C from VPWR to VGND at the rail bias,
* taken as Im(I)/(2 pi f) at 1 MHz. Leakage is the DC power drawn from the
* rail. Each cell has its own rail source so that its current is read alone.

* ----------------------------------------------------------------------------
* Rails and cells
* ----------------------------------------------------------------------------
vdecap_4 rail_4 0 dc {vdd} ac 1
vdecap_8 rail_8 0 dc {vdd} ac 1

xdecap_4 0 0 rail_4 rail_4 huft__decap_4
xdecap_8 0 0 rail_8 rail_8 huft__decap_8

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The leakage is printed as a magnitude in pW. The models hold no gate
* tunnelling and the extraction no well junction, so the rail current is the
* solver's residue, whose sign is arbitrary.
.control
set num_threads=1

op
let decap_4_leakage = abs(1e12 * v(rail_4) * i(vdecap_4))
let decap_8_leakage = abs(1e12 * v(rail_8) * i(vdecap_8))
print decap_4_leakage decap_8_leakage

ac lin 1 1e6 1e6
let decap_4_capacitance = real(-1e15 * imag(i(vdecap_4)) / (2 * pi * frequency))
let decap_8_capacitance = real(-1e15 * imag(i(vdecap_8)) / (2 * pi * frequency))
print decap_4_capacitance decap_8_capacitance
quit
.endc
.end
