* olive_ref trim: successive approximation of the code against vref_target, with a neighbour check
* Written by tclsh tool/olive.tcl calibrate --write from the sense in the trim map of sizes.tcl.
* The code is switched with alter on the TRIM sources, so one run keeps its mismatch sample.
.csparam target = {vref_target}
vsup vdd 0 {vdd}
vbit3 bit3 0 dc 0
btrim3 trim3 0 v = v(vdd) * v(bit3)
vbit2 bit2 0 dc 0
btrim2 trim2 0 v = v(vdd) * v(bit2)
vbit1 bit1 0 dc 0
btrim1 trim1 0 v = v(vdd) * v(bit1)
vbit0 bit0 0 dc 0
btrim0 trim0 0 v = v(vdd) * v(bit0)
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20

.control
let code = 0
let known = 0
let vref_code = 0
let weight = 8
while weight ge 1
  let trial = code + weight
  let level = floor(trial / 8)
  alter vbit3 dc = level
  let level = floor(trial / 4) - 2 * floor(trial / 8)
  alter vbit2 dc = level
  let level = floor(trial / 2) - 2 * floor(trial / 4)
  alter vbit1 dc = level
  let level = trial - 2 * floor(trial / 2)
  alter vbit0 dc = level
  op
  let vref_trial = v(vref)
  if vref_trial le target
    let code = trial
    let vref_code = vref_trial
    let known = 1
  end
  let weight = floor(weight / 2)
end
if known eq 0
  let level = floor(code / 8)
  alter vbit3 dc = level
  let level = floor(code / 4) - 2 * floor(code / 8)
  alter vbit2 dc = level
  let level = floor(code / 2) - 2 * floor(code / 4)
  alter vbit1 dc = level
  let level = code - 2 * floor(code / 2)
  alter vbit0 dc = level
  op
  let vref_code = v(vref)
end
if code lt 15
  let trial = code + 1
  let level = floor(trial / 8)
  alter vbit3 dc = level
  let level = floor(trial / 4) - 2 * floor(trial / 8)
  alter vbit2 dc = level
  let level = floor(trial / 2) - 2 * floor(trial / 4)
  alter vbit1 dc = level
  let level = trial - 2 * floor(trial / 2)
  alter vbit0 dc = level
  op
  let vref_next = v(vref)
  if abs(vref_next - target) lt abs(vref_code - target)
    let code = trial
    let vref_code = vref_next
  end
end
let error = 100 * abs(vref_code - target) / target
echo "trim_code = $&code"
echo "vref_v = $&vref_code"
echo "vref_error_pct = $&error"
alter vsup dc = 1.2
let level = floor(code / 8)
alter vbit3 dc = level
let level = floor(code / 4) - 2 * floor(code / 8)
alter vbit2 dc = level
let level = floor(code / 2) - 2 * floor(code / 4)
alter vbit1 dc = level
let level = code - 2 * floor(code / 2)
alter vbit0 dc = level
op
let current = -i(vsup) * 1e9
let iref = i(vmeas) * 1e9
echo "supply_current_na = $&current"
echo "iref_na = $&iref"
.endc
.end
