* olive_ref start-up from a 10 us and a 1 ms supply ramp
* Each ramp has its own copy of the block, loads and TRIM drivers, and a high TRIM bit
* follows the ramp of its own copy. The final values come from the operating point at
* the same corner and supply, so a block that stops in another state, or is still
* creeping when the run ends, fails instead of settling on itself.
vfast vddf 0 dc {vdd} pwl(0 0 10u {vdd})
xfast vddf 0 vreff ioutf trimf3 trimf2 trimf1 trimf0 olive_ref
cloadf vreff 0 1p
vmeasf ioutf loadf 0
xloadf loadf loadf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrimf3 trimf3 0 vddf 0 {trim_bit3}
etrimf2 trimf2 0 vddf 0 {trim_bit2}
etrimf1 trimf1 0 vddf 0 {trim_bit1}
etrimf0 trimf0 0 vddf 0 {trim_bit0}

vslow vdds 0 dc {vdd} pwl(0 0 1m {vdd})
xslow vdds 0 vrefs iouts trims3 trims2 trims1 trims0 olive_ref
cloads vrefs 0 1p
vmeass iouts loads 0
xloads loads loads 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrims3 trims3 0 vdds 0 {trim_bit3}
etrims2 trims2 0 vdds 0 {trim_bit2}
etrims1 trims1 0 vdds 0 {trim_bit1}
etrims0 trims0 0 vdds 0 {trim_bit0}

.control
op

* Gear integration: the trapezoidal rule rings on the nanoampere branch currents.
option method=gear
tran 2u 6m 0 5u uic

let vref_op = op1.v(vreff)
let iref_op = op1.i(vmeasf)
let vref_op_slow = op1.v(vrefs)
let iref_op_slow = op1.i(vmeass)
let err_fast = abs(v(vreff) / vref_op - 1)
let err_fast_i = abs(i(vmeasf) / iref_op - 1)
let err_fast = err_fast * (err_fast ge err_fast_i) + err_fast_i * (err_fast_i gt err_fast)
let err_slow = abs(v(vrefs) / vref_op_slow - 1)
let err_slow_i = abs(i(vmeass) / iref_op_slow - 1)
let err_slow = err_slow * (err_slow ge err_slow_i) + err_slow_i * (err_slow_i gt err_slow)

* 1 mV short of 1.0 V: a time point that lands exactly on the ramp's end at 1.0 V is no crossing
meas tran t_fast_vdd when v(vddf)=0.999 cross=1
meas tran t_slow_vdd when v(vdds)=0.999 cross=1
let last = length(time) - 1
let index = vector(length(time))
let end_fast = 100 * err_fast[last]
let end_slow = 100 * err_slow[last]
echo "end_error_fast_pct = $&end_fast"
echo "end_error_slow_pct = $&end_slow"

* A ramp that does not end within 1 % of the operating point never started or never
* settled, and is given the whole run as its time. Otherwise the last sample outside
* 1 % is interpolated to the crossing, and a ramp already inside at 1.0 V counts zero.
let t99_fast = 6000
let t99_slow = 6000
if end_fast <= 1
  let k = vecmax((err_fast gt 0.01) * index)
  let t_in = time[k] + (time[k+1] - time[k]) * (err_fast[k] - 0.01) / (err_fast[k] - err_fast[k+1])
  let t99_fast = (t_in - t_fast_vdd) * 1e6
  let t99_fast = (t99_fast + abs(t99_fast)) / 2
end
if end_slow <= 1
  let k = vecmax((err_slow gt 0.01) * index)
  let t_in = time[k] + (time[k+1] - time[k]) * (err_slow[k] - 0.01) / (err_slow[k] - err_slow[k+1])
  let t99_slow = (t_in - t_slow_vdd) * 1e6
  let t99_slow = (t99_slow + abs(t99_slow)) / 2
end
let t99 = t99_fast * (t99_fast ge t99_slow) + t99_slow * (t99_slow gt t99_fast)
echo "t99_fast_us = $&t99_fast"
echo "t99_slow_us = $&t99_slow"
echo "t99_us = $&t99"
.endc
.end
