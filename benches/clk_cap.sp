HUFT dff_1 against sky130_fd_sc_hd__dfxtp_1, CLK pin capacitance
* ----------------------------------------------------------------------------
* clk_cap.sp  CLK capacitance of dff_1 against the kit's dfxtp_1
* ----------------------------------------------------------------------------
* Each flop has its own CLK source and its D tied to a rail for the whole run,
* one copy with D = 0 and one with D = 1. CLK is a straight ramp of 53.13 ps
* from 20 to 80% (88.55 ps rail to rail), the slew at which huft.characterize
* takes pin capacitance, with a period of 4 ns. The first rising edge at 1 ns
* sets Q to D. The second rising edge (5 ns) and the falling edge after it
* (7 ns) are measured, each as the charge that its CLK source delivers from
* 20 ps before the ramp to 1.5 ns after its start, over the swing. Q carries
* 0.5 fF, the least load of the Liberty tables.
*
* Q must stay within 10% of vdd of D from 4.5 ns to the end. If it does not,
* the figures are withheld, so that an edge that switched Q is never reported.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

.param period=4n ramp=88.55p

* ----------------------------------------------------------------------------
* Sources and cells
* ----------------------------------------------------------------------------
vrail   rail    0 {vdd}
vhigh   high    0 {vdd}

vhuft0  clk_h0  0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})
vhuft1  clk_h1  0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})
vkit0   clk_k0  0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})
vkit1   clk_k1  0 pulse(0 {vdd} 1n {ramp} {ramp} {period/2-ramp} {period})

xhuft0  clk_h0 0    0 0 rail rail q_h0 huft__dff_1
xhuft1  clk_h1 high 0 0 rail rail q_h1 huft__dff_1
xkit0   clk_k0 0    0 0 rail rail q_k0 sky130_fd_sc_hd__dfxtp_1
xkit1   clk_k1 high 0 0 rail rail q_k1 sky130_fd_sc_hd__dfxtp_1

cq_h0   q_h0    0 0.5f
cq_h1   q_h1    0 0.5f
cq_k0   q_k0    0 0.5f
cq_k1   q_k1    0 0.5f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
* Capacitances are printed in fF. A rising edge draws charge out of its
* source, so its integral is negated. A negative figure shows a wrong edge.
.control
set num_threads=1
tran 1p 9n 0 1p
let swing = v(rail)[0]

* Q held at D over both measured edges
meas tran q_h0_peak  max v(q_h0) from=4.5n to=9n
meas tran q_k0_peak  max v(q_k0) from=4.5n to=9n
meas tran q_h1_least min v(q_h1) from=4.5n to=9n
meas tran q_k1_least min v(q_k1) from=4.5n to=9n
let q_moved = 0
if q_h0_peak > 0.1 * swing
  let q_moved = 1
end
if q_k0_peak > 0.1 * swing
  let q_moved = 1
end
if q_h1_least < 0.9 * swing
  let q_moved = 1
end
if q_k1_least < 0.9 * swing
  let q_moved = 1
end

* charge of each measured edge
meas tran charge_h0_rise integ i(vhuft0) from=4.98n to=6.5n
meas tran charge_h1_rise integ i(vhuft1) from=4.98n to=6.5n
meas tran charge_k0_rise integ i(vkit0)  from=4.98n to=6.5n
meas tran charge_k1_rise integ i(vkit1)  from=4.98n to=6.5n
meas tran charge_h0_fall integ i(vhuft0) from=6.98n to=8.5n
meas tran charge_h1_fall integ i(vhuft1) from=6.98n to=8.5n
meas tran charge_k0_fall integ i(vkit0)  from=6.98n to=8.5n
meas tran charge_k1_fall integ i(vkit1)  from=6.98n to=8.5n

let dff_1_rise_d0   = -1e15 * charge_h0_rise / swing
let dff_1_rise_d1   = -1e15 * charge_h1_rise / swing
let dff_1_fall_d0   =  1e15 * charge_h0_fall / swing
let dff_1_fall_d1   =  1e15 * charge_h1_fall / swing
let dfxtp_1_rise_d0 = -1e15 * charge_k0_rise / swing
let dfxtp_1_rise_d1 = -1e15 * charge_k1_rise / swing
let dfxtp_1_fall_d0 =  1e15 * charge_k0_fall / swing
let dfxtp_1_fall_d1 =  1e15 * charge_k1_fall / swing

* worst edge of each cell
let dff_1_worst = dff_1_rise_d0
if dff_1_rise_d1 > dff_1_worst
  let dff_1_worst = dff_1_rise_d1
end
if dff_1_fall_d0 > dff_1_worst
  let dff_1_worst = dff_1_fall_d0
end
if dff_1_fall_d1 > dff_1_worst
  let dff_1_worst = dff_1_fall_d1
end
let dfxtp_1_worst = dfxtp_1_rise_d0
if dfxtp_1_rise_d1 > dfxtp_1_worst
  let dfxtp_1_worst = dfxtp_1_rise_d1
end
if dfxtp_1_fall_d0 > dfxtp_1_worst
  let dfxtp_1_worst = dfxtp_1_fall_d0
end
if dfxtp_1_fall_d1 > dfxtp_1_worst
  let dfxtp_1_worst = dfxtp_1_fall_d1
end
let dff_1_over_dfxtp_1 = dff_1_worst / dfxtp_1_worst

if q_moved > 0
  echo "error: Q left its D level during a measured CLK edge"
else
  print dff_1_rise_d0 dff_1_rise_d1 dff_1_fall_d0 dff_1_fall_d1 dff_1_worst
  print dfxtp_1_rise_d0 dfxtp_1_rise_d1 dfxtp_1_fall_d0 dfxtp_1_fall_d1 dfxtp_1_worst
  print dff_1_over_dfxtp_1
end
quit
.endc
.end
