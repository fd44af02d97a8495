* olive_ref slope of VREF and IREF against VDD around 1.2 V, the DC limit of the supply rejection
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
dc vsup 1.15 1.25 0.01
let vref_mid = v(vref)[5]
let vref_slope_wide = (v(vref)[10] - v(vref)[0]) / 0.1
let vref_slope_local = (v(vref)[6] - v(vref)[4]) / 0.02
let iref_slope_wide = (i(vmeas)[10] - i(vmeas)[0]) / (0.1 * i(vmeas)[5])
let iref_slope_local = (i(vmeas)[6] - i(vmeas)[4]) / (0.02 * i(vmeas)[5])
let vref_db_wide = -db(vref_slope_wide)
let vref_db_local = -db(vref_slope_local)
let iref_db_wide = -db(iref_slope_wide)
let iref_db_local = -db(iref_slope_local)
echo "vref_1v2_v = $&vref_mid"
echo "vref_slope_local_v_per_v = $&vref_slope_local"
echo "vref_dc_rejection_wide_db = $&vref_db_wide"
echo "vref_dc_rejection_local_db = $&vref_db_local"
echo "iref_dc_rejection_wide_db = $&iref_db_wide"
echo "iref_dc_rejection_local_db = $&iref_db_local"
.endc
.end
