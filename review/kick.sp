* olive_ref slow mode: a small charge kick on VREF and its decay
vsup vdd 0 {vdd}
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrim3 trim3 0 vdd 0 {trim_bit3}
etrim2 trim2 0 vdd 0 {trim_bit2}
etrim1 trim1 0 vdd 0 {trim_bit1}
etrim0 trim0 0 vdd 0 {trim_bit0}

* 4 fC, a few millivolts on the 1 pF load
ikick 0 vref pulse(0 0.2n 10u 1n 1n 20u 1)

.control
op
let vref_op = v(vref)
option method=gear
tran 1u 4m 0 5u
let dev = v(vref) - op1.v(vref)
meas tran dev_peak max dev
* decay from 1/e to 1/e^3 of the peak
let level_a = dev_peak * exp(-1)
let level_b = dev_peak * exp(-3)
meas tran t_a when dev=level_a fall=1
meas tran t_b when dev=level_b fall=1
let slow_tau = 1e6 * (t_b - t_a) / 2
let peak_mv = 1000 * dev_peak
echo "kick_peak_mv = $&peak_mv"
echo "slow_tau_us = $&slow_tau"
.endc
.end
