* olive_ref start-up from a 10 us ramp, with IREF written out for the last decade of its approach
vfast vddf 0 dc {vdd} pwl(0 0 10u {vdd})
xfast vddf 0 vreff ioutf trimf3 trimf2 trimf1 trimf0 olive_ref
cloadf vreff 0 1p
vmeasf ioutf loadf 0
xloadf loadf loadf 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrimf3 trimf3 0 vddf 0 {trim_bit3}
etrimf2 trimf2 0 vddf 0 {trim_bit2}
etrimf1 trimf1 0 vddf 0 {trim_bit1}
etrimf0 trimf0 0 vddf 0 {trim_bit0}

.control
op
let iref_op = i(vmeasf)
echo "iref_op = $&iref_op"
option method=gear
tran 2u 8m 0 5u uic
wrdata decay.txt i(vmeasf)
echo "decay written"
.endc
.end
