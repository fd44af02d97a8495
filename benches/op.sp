* olive_ref operating point with the standard loads, at the nominal trim code and at every code
vsup vdd 0 {vdd}
xdut vdd 0 vref iout trim3 trim2 trim1 trim0 olive_ref
cload vref 0 1p
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=20

* The TRIM inputs are driven by V sources, not by E sources on vdd as in the other benches,
* because the code loop below alters them.
vtrim3 trim3 0 {vdd * trim_bit3}
vtrim2 trim2 0 {vdd * trim_bit2}
vtrim1 trim1 0 {vdd * trim_bit1}
vtrim0 trim0 0 {vdd * trim_bit0}
.csparam supply_v = {vdd}
.csparam nominal_code = {8 * trim_bit3 + 4 * trim_bit2 + 2 * trim_bit1 + trim_bit0}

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
echo "trim_code_nominal = $&nominal_code"

* supply current at codes 0 to 15
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level3 = supply_v * floor($code / 8)
  let level2 = supply_v * (floor($code / 4) - 2 * floor($code / 8))
  let level1 = supply_v * (floor($code / 2) - 2 * floor($code / 4))
  let level0 = supply_v * ($code - 2 * floor($code / 2))
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let supply = -i(vsup) * 1e9
  echo "supply_current_na = $&supply"
end
.endc
.end
