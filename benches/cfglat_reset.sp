HUFT configuration latch, reset from each stored state and at power-up
* ----------------------------------------------------------------------------
* cfglat_reset.sp  RESET_B of huft__cfglat_1 from either stored level
* ----------------------------------------------------------------------------
* xone starts holding 1 and xzero holding 0, by .ic on the storage node, with
* GATE low and D high, so that the open pass gate would pull the node the
* wrong way. RESET_B falls with a 100 ps ramp centred on 1.05 ns. The reset
* time runs from that crossing to the later of Q at 10% and Q_N at 90% of
* vdd. xpower sees its supply ramp from 0 in 10 ns with RESET_B held low.
* Each output carries 10 fF. Levels are printed as fractions of vdd.
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16

* ----------------------------------------------------------------------------
* Sources and cells
* ----------------------------------------------------------------------------
vrail  rail  0 {vdd}
vramp  ramp  0 pwl(0 0 10n {vdd})
vgate  gate  0 0
vdata  data  0 {vdd}
vreset reset 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)

xone   data gate reset 0 0 rail rail q_one   qn_one   huft__cfglat_1
xzero  data gate reset 0 0 rail rail q_zero  qn_zero  huft__cfglat_1
xpower 0    0    0     0 0 ramp ramp q_power qn_power huft__cfglat_1

cq_one    q_one    0 10f
cqn_one   qn_one   0 10f
cq_zero   q_zero   0 10f
cqn_zero  qn_zero  0 10f
cq_power  q_power  0 10f
cqn_power qn_power 0 10f

.ic v(xone.m)={vdd} v(xzero.m)=0

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 1p 12n 0 5p
let swing = v(rail)[0]

meas tran q_one_start   find v(q_one)  at=0.9n
meas tran q_zero_start  find v(q_zero) at=0.9n
meas tran q_fall  when v(q_one)=0.1*swing  fall=1 td=1n
meas tran qn_rise when v(qn_one)=0.9*swing rise=1 td=1n
meas tran q_zero_peak   max v(q_zero)
meas tran qn_zero_least min v(qn_zero)
meas tran q_one_end     find v(q_one)    at=5n
meas tran qn_one_end    find v(qn_one)   at=5n
meas tran q_power_end   find v(q_power)  at=12n
meas tran qn_power_end  find v(qn_power) at=12n

let reset_start_one  = q_one_start / swing
let reset_start_zero = q_zero_start / swing
let reset_time_ns    = 1e9 * (q_fall - 1.05e-9)
if qn_rise > q_fall
  let reset_time_ns = 1e9 * (qn_rise - 1.05e-9)
end
let reset_q_end      = q_one_end / swing
let reset_qn_end     = qn_one_end / swing
let reset_zero_q_peak   = q_zero_peak / swing
let reset_zero_qn_least = qn_zero_least / swing
let powerup_q        = q_power_end / swing
let powerup_qn       = qn_power_end / swing
print reset_start_one reset_start_zero reset_time_ns reset_q_end reset_qn_end
print reset_zero_q_peak reset_zero_qn_least powerup_q powerup_qn
quit
.endc
.end
