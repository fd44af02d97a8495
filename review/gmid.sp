* gm/ID estimate of n, V_T0 and I_SQ for 2 um by 10 um nfet_01v8_lvt and pfet_01v8_lvt
vdn dn 0 0.6
vgn gn 0 0
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=10
vdp dp 0 -0.6
vgp gp 0 0
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=10

.control
* n from the weak-inversion plateau of gm/ID, V_T0 where gm/ID falls to 2/3 of it
* (i_f = 3), and I_S = ID / 3 there
dc vgn 0.1 0.9 0.005
let ut = 0.025852
let idn = -i(vdn)
let gmidn = deriv(ln(idn))
let plateau = vecmax(gmidn)
let n_nfet = 1 / (plateau * ut)
meas dc vt0_nfet when gmidn=0.6666667*plateau fall=1
meas dc id_nfet find idn when gmidn=0.6666667*plateau fall=1
let isq_nfet_na = 1e9 * id_nfet / 3 / (2 / 10)
echo "n_nfet = $&n_nfet"
echo "isq_nfet_na = $&isq_nfet_na"

dc vgp -0.1 -0.9 -0.005
let ut = 0.025852
let idp = i(vdp)
let gmidp = -deriv(ln(idp))
let plateau = vecmax(gmidp)
let n_pfet = 1 / (plateau * ut)
meas dc vt0_pfet when gmidp=0.6666667*plateau fall=1
meas dc id_pfet find idp when gmidp=0.6666667*plateau fall=1
let isq_pfet_na = 1e9 * id_pfet / 3 / (2 / 10)
echo "n_pfet = $&n_pfet"
echo "isq_pfet_na = $&isq_pfet_na"
.endc
.end
