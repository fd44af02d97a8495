* olive_ref operating point with the standard loads
vsup vdd 0 {vdd}
xdut vdd 0 vref iout olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20

.control
op
let supply = -i(vsup) * 1e9
let iref = i(vmeas) * 1e9
echo "supply_current_na = $&supply"
echo "iref_na = $&iref"
echo "vref_v = $&v(vref)"
let vn1 = v(xdut.n1) * 1000
let vn2 = v(xdut.n2) * 1000
echo "vn1_mv = $&vn1"
echo "vn2_mv = $&vn2"
.endc
.end
