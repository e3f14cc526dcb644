HUFT tap and fill cells, leakage
* ----------------------------------------------------------------------------
* filler.sp  Leakage of the tap and fill cells
* ----------------------------------------------------------------------------
* Leakage is the DC power drawn from the rail, one rail source per cell.

* ----------------------------------------------------------------------------
* Rails and cells
* ----------------------------------------------------------------------------
vtap_1  rail_tap_1  0 {vdd}
vfill_1 rail_fill_1 0 {vdd}
vfill_2 rail_fill_2 0 {vdd}
vfill_4 rail_fill_4 0 {vdd}
vfill_8 rail_fill_8 0 {vdd}

xtap_1  0 rail_tap_1                           huft__tap_1
xfill_1 0 0 rail_fill_1 rail_fill_1            huft__fill_1
xfill_2 0 0 rail_fill_2 rail_fill_2            huft__fill_2
xfill_4 0 0 rail_fill_4 rail_fill_4            huft__fill_4
xfill_8 0 0 rail_fill_8 rail_fill_8            huft__fill_8

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* The leakage is printed as a magnitude in pW. These netlists hold only wiring
* capacitance, so the rail current is the solver's residue, whose sign is
* arbitrary.
.control
set num_threads=1

op
let tap_1_leakage  = abs(1e12 * v(rail_tap_1)  * i(vtap_1))
let fill_1_leakage = abs(1e12 * v(rail_fill_1) * i(vfill_1))
let fill_2_leakage = abs(1e12 * v(rail_fill_2) * i(vfill_2))
let fill_4_leakage = abs(1e12 * v(rail_fill_4) * i(vfill_4))
let fill_8_leakage = abs(1e12 * v(rail_fill_8) * i(vfill_8))

print tap_1_leakage fill_1_leakage fill_2_leakage fill_4_leakage fill_8_leakage
quit
.endc
.end
