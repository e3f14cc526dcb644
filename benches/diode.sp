HUFT antenna diode, pin capacitance and leakage
* ----------------------------------------------------------------------------
* diode.sp  Pin capacitance and leakage of the antenna diode
* ----------------------------------------------------------------------------
* Capacitance is the charge that the DIODE source delivers over one edge, over
* the swing, as huft.characterize measures an input: a straight ramp of 53 ps
* from 20 to 80% (88.55 ps rail to rail) from 20 ps, integrated to 708.55 ps.
* Leakage is the DC power from every source with DIODE at vdd, at a gmin of
* 1e-15 S, so that ngspice's default of 1e-12 S across the junction does not
* swamp it.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* ----------------------------------------------------------------------------
* Sources and cells
* ----------------------------------------------------------------------------
vrise  rise   0 pwl(0 0 20p 0 108.55p {vdd})
vfall  fall   0 pwl(0 {vdd} 20p {vdd} 108.55p 0)
vhigh  high   0 {vdd}
vrail  rail   0 {vdd}
vheld  held   0 {vdd}

xrise  rise 0 0 rail rail huft__diode_2
xfall  fall 0 0 rail rail huft__diode_2
xhigh  high 0 0 held held huft__diode_2

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Capacitance is printed in fF as the greater of the two edges, leakage in pW.
.control
set num_threads=1

option gmin=1e-15
op
let diode_2_leakage = -1e12 * (v(high) * i(vhigh) + v(held) * i(vheld))
print diode_2_leakage

tran 1p 708.55p 0 1p
let rise_charge = integ(i(vrise))
let fall_charge = integ(i(vfall))
let last = length(time) - 1
let swing = v(rail)[0]
let rise_capacitance = 1e15 * abs(rise_charge[last]) / swing
let fall_capacitance = 1e15 * abs(fall_charge[last]) / swing
let diode_2_capacitance = rise_capacitance
if fall_capacitance > rise_capacitance
  let diode_2_capacitance = fall_capacitance
end
print diode_2_capacitance
quit
.endc
.end
