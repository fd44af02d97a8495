* olive_ref line sensitivity, VDD from 1.0 V to 1.8 V
vsup vdd 0 {vdd}
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrim3 trim3 0 vdd 0 {trim_bit3}
etrim2 trim2 0 vdd 0 {trim_bit2}
etrim1 trim1 0 vdd 0 {trim_bit1}
etrim0 trim0 0 vdd 0 {trim_bit0}

.control
dc vsup 1.0 1.8 0.2
let vref_lo = v(vref)[0]
let vref_mid = v(vref)[1]
let vref_hi = v(vref)[4]
let iref_lo = i(vmeas)[0]
let iref_mid = i(vmeas)[1]
let iref_hi = i(vmeas)[4]
let vref_ls = 100 * abs(vref_hi - vref_lo) / (vref_mid * 0.8)
let iref_ls = 100 * abs(iref_hi - iref_lo) / (iref_mid * 0.8)
echo "vref_ls_pct_per_v = $&vref_ls"
echo "iref_ls_pct_per_v = $&iref_ls"
.endc
.end
