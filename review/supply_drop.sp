* olive_ref running at {vdd}, supply down to {low} for {off} and back in {ramp}, judged as in the
* startup bench; a return that does not end within 1 % of the operating point 6 ms later counts 6000 us
vcycle vddc 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 21u {low} {21u + off} {low} {21u + off + ramp} {vdd})
xcycle vddc 0 vrefc ioutc trimc3 trimc2 trimc1 trimc0 olive_ref
cloadc vrefc 0 1p
vmeasc ioutc loadc 0
xloadc loadc loadc 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrimc3 trimc3 0 vddc 0 {trim_bit3}
etrimc2 trimc2 0 vddc 0 {trim_bit2}
etrimc1 trimc1 0 vddc 0 {trim_bit1}
etrimc0 trimc0 0 vddc 0 {trim_bit0}
.csparam t_back = {21u + off + ramp * (1.0 - low) / (vdd - low)}
.csparam t_stop = {21u + off + ramp + 6m}

.control
op

option method=gear
tran 2u $&t_stop 0 5u

let err = abs(v(vrefc) / op1.v(vrefc) - 1)
let err_i = abs(i(vmeasc) / op1.i(vmeasc) - 1)
let err = err * (err ge err_i) + err_i * (err_i gt err)

* the return of the supply to 1.0 V
let t_vdd = t_back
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
