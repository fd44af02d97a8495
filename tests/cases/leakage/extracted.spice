* olive_ref start-up in the extracted netlist's style, as signoff hands it to a command bench
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
X0 VDD pg sx VDD sky130_fd_pr__pfet_01v8_lvt ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=20
X1 VDD sx ng VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X2 VREF sx VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=8
X3 sx VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=4
X4 pg VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X5 sx VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 VDD VDD IOUT VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X7 pc pc mbp_1 VDD sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.0441 ps=0.63 w=0.42 l=20
Cw0 IOUT VDD 6.98435e-15
Cw1 ng pg 8.44981e-15
.ends olive_ref
