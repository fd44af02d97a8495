* weak-inversion current of one M8/M9 unit against its source voltage, bulk on ground
vdrain drain 0 0.4
vgate gate 0 0.35
vsource source 0 0
xunit drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8

.control
dc vsource 0 0.06 0.001
* U_T d ln I / d V_S, which the bulk-referenced ACM form puts at exactly 1
let slope = -deriv(ln(-i(vdrain)), v(source)) * 0.025852
let at_n1 = slope[40]
echo "source_slope = $&at_n1"
.endc
.end
