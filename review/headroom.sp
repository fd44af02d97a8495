* olive_ref headroom at the nominal trim code: node voltages, V_DS of M8, M8C, the mirrors and their cascodes, and the drop across each degeneration stack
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
op
let pg = v(xdut.pg)
let pc = v(xdut.pc)
let d8 = v(xdut.d8)
echo "pg_v = $&pg"
echo "pc_v = $&pc"
echo "d8_v = $&d8"
let vds_m8c = v(xdut.pg) - v(xdut.d8)
let vds_m8 = v(xdut.d8) - v(xdut.n1)
let vsd_m6 = v(xdut.s6) - v(xdut.x6)
let vsd_m7 = v(xdut.s7) - v(xdut.x7)
let vsd_m4 = v(xdut.s4) - v(xdut.x4)
let vsd_m11 = v(xdut.s11) - v(xdut.x11)
let vsd_m6c = v(xdut.x6) - v(xdut.pg)
let vsd_m7c = v(xdut.x7) - v(xdut.ng)
let vsd_m4c = v(xdut.x4) - v(vref)
let vsd_m11c = v(xdut.x11) - v(iout)
echo "vds_m8c_v = $&vds_m8c"
echo "vds_m8_v = $&vds_m8"
echo "vsd_m6_v = $&vsd_m6"
echo "vsd_m7_v = $&vsd_m7"
echo "vsd_m4_v = $&vsd_m4"
echo "vsd_m11_v = $&vsd_m11"
echo "vsd_m6c_v = $&vsd_m6c"
echo "vsd_m7c_v = $&vsd_m7c"
echo "vsd_m4c_v = $&vsd_m4c"
echo "vsd_m11c_v = $&vsd_m11c"
let drop_rd6 = v(vdd) - v(xdut.s6)
let drop_rd7 = v(vdd) - v(xdut.s7)
let drop_rd4 = v(vdd) - v(xdut.s4)
let drop_rd11 = v(vdd) - v(xdut.s11)
let drop_rdb = v(vdd) - v(xdut.sb)
echo "drop_rd6_v = $&drop_rd6"
echo "drop_rd7_v = $&drop_rd7"
echo "drop_rd4_v = $&drop_rd4"
echo "drop_rd11_v = $&drop_rd11"
echo "drop_rdb_v = $&drop_rdb"
.endc
.end
