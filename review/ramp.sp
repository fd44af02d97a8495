* olive_ref start-up from one supply ramp of length {ramp}, judged as in the startup bench;
* a ramp that does not end within 1 % of the operating point 6 ms after it ends counts 6000 us
vramp vddr 0 dc {vdd} pwl(0 0 {ramp} {vdd})
xramp vddr 0 vrefr ioutr trimr3 trimr2 trimr1 trimr0 olive_ref
cloadr vrefr 0 1p
vmeasr ioutr loadr 0
xloadr loadr loadr 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrimr3 trimr3 0 vddr 0 {trim_bit3}
etrimr2 trimr2 0 vddr 0 {trim_bit2}
etrimr1 trimr1 0 vddr 0 {trim_bit1}
etrimr0 trimr0 0 vddr 0 {trim_bit0}
.csparam t_stop = {ramp + 6m}

.control
op

option method=gear
tran 2u $&t_stop 0 5u uic

let err = abs(v(vrefr) / op1.v(vrefr) - 1)
let err_i = abs(i(vmeasr) / op1.i(vmeasr) - 1)
let err = err * (err ge err_i) + err_i * (err_i gt err)

meas tran t_vdd when v(vddr)=1.0 cross=1
let last = length(time) - 1
let index = vector(length(time))
let end_error = 100 * err[last]
echo "end_error_pct = $&end_error"

let t99 = 6000
if end_error <= 1
  let k = vecmax((err gt 0.01) * index)
  let t_in = time[k] + (time[k+1] - time[k]) * (err[k] - 0.01) / (err[k] - err[k+1])
  let t99 = (t_in - t_vdd) * 1e6
  let t99 = (t99 + abs(t99)) / 2
end
echo "t99_us = $&t99"
.endc
.end
