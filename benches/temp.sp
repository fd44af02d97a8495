* olive_ref temperature coefficients, box method over -40 C to 85 C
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
dc temp -40 85 5
let vref_tc = 1e6 * (vecmax(v(vref)) - vecmin(v(vref))) / (mean(v(vref)) * 125)
let iref_tc = 1e6 * (vecmax(i(vmeas)) - vecmin(i(vmeas))) / (mean(i(vmeas)) * 125)
echo "vref_tc_ppm_per_c = $&vref_tc"
echo "iref_tc_ppm_per_c = $&iref_tc"
.endc
.end
