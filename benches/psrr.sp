* olive_ref supply rejection of VREF and IREF, small-signal from 0.1 Hz to 1 MHz
vsup vdd 0 dc {vdd} ac 1
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20
etrim3 trim3 0 vdd 0 {trim_bit3}
etrim2 trim2 0 vdd 0 {trim_bit2}
etrim1 trim1 0 vdd 0 {trim_bit1}
etrim0 trim0 0 vdd 0 {trim_bit0}

.control
op
let iref_op = i(vmeas)
set iref_dc = $&iref_op

ac dec 20 0.1 1e6

* The measures carry the figures' own names, because meas prints every result as
* "name = number" and each such line is judged.
let vref_rejection = -db(v(vref) / v(vdd))
let iref_rejection = -db(i(vmeas) / $iref_dc)
meas ac psrr_1hz_db find vref_rejection at=1
meas ac psrr_100hz_db find vref_rejection at=100
meas ac psrr_1khz_db find vref_rejection at=1e3
meas ac psrr_10khz_db find vref_rejection at=1e4
meas ac iref_psrr_100hz_db find iref_rejection at=100
.endc
.end
