* olive_ref after one supply event (event=ramp, gap or dip), judged against its operating point at {vdd}
* A ramp rises from 0 V in {length} and starts with uic. A gap at 0 V or a dip to {low} leaves the running
* block in 1 us, holds for {length} and returns to {vdd} in {edge}. Every run gives length, low and edge, and
* only a dip reads low. t99_us counts from the moment VDD is back at {vdd} (the end of the ramp or of the
* return edge), not from VDD crossing 1.0 V as in the startup bench. A run that ends outside 1 %, 4 ms after
* that moment, counts the whole 4000 us.
.param ramp=1 gap=2 dip=3
.param drop = {event == gap || event == dip}
.param level = {event == dip ? low : 0}
.param t_back = {drop ? 21u + length + edge : length}
.csparam known = {event == ramp || drop}
.csparam from_zero = {event == ramp}
.csparam t_back = {t_back}
.csparam t_stop = {t_back + 4m}

vevent vdde 0 dc {vdd} pulse({drop ? vdd : 0} {drop ? level : vdd} {drop ? 20u : 0} {drop ? 1u : length} {edge} {drop ? length : 1} 10)
xevent vdde 0 vrefe ioute trime3 trime2 trime1 trime0 olive_ref
cloade vrefe 0 1p
vmease ioute loade 0
xloade loade loade 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrime3 trime3 0 vdde 0 {trim_bit3}
etrime2 trime2 0 vdde 0 {trim_bit2}
etrime1 trime1 0 vdde 0 {trim_bit1}
etrime0 trime0 0 vdde 0 {trim_bit0}

.control
if known = 0
  echo "Error: event is ramp, gap or dip"
  quit
end
op

* A run that crawls is stopped after 200000 time points, over ten times the most the matrix has
* needed, and its after_us then falls short of 4000, which the matrix reader refuses.
option method=gear noinit
stop after 200000
* Floating nodes of the trim units drift by microvolts while the supply is off at 85 C, and
* with the default vntol of 1 uV the run crawled for hours; 10 uV moves t99 by under 0.1 %.
option vntol=1e-5
if from_zero
  tran 2u $&t_stop 0 5u uic
else
  tran 2u $&t_stop 0 5u
end

let vref_op = op1.v(vrefe)
let iref_op = op1.i(vmease) * 1e9
let err = abs(v(vrefe) / op1.v(vrefe) - 1)
let err_i = abs(i(vmease) / op1.i(vmease) - 1)
let err = err * (err ge err_i) + err_i * (err_i gt err)

let last = length(time) - 1
let index = vector(length(time))
let points = length(time)
let after = (time[last] - t_back) * 1e6
let end_error = 100 * err[last]
echo "vref_op_v = $&vref_op"
echo "iref_op_na = $&iref_op"
echo "points = $&points"
echo "after_us = $&after"
echo "end_error_pct = $&end_error"

* The last sample outside 1 % is interpolated to the crossing, so a run that settles and leaves
* again counts its last exit. A run inside 1 % throughout counts zero.
let outside = err gt 0.01
let k = vecmax(outside * index)
let t99 = after
if vecmax(outside) = 0
  let t99 = 0
end
if vecmax(outside) > 0 & k < last
  let t_in = time[k] + (time[k+1] - time[k]) * (err[k] - 0.01) / (err[k] - err[k+1])
  let t99 = (t_in - t_back) * 1e6
  let t99 = (t99 + abs(t99)) / 2
end
echo "t99_us = $&t99"
.endc
.end
