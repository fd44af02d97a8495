* olive_ref start-up in the schematic netlist's style, MSC2 at 1.5 times the length, which is no whole multiple
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
*.PININFO VDD:B VSS:B VREF:B IOUT:B TRIM3:B TRIM2:B TRIM1:B TRIM0:B
XM9_0 NG NG N2 VSS sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 m=1
XMBP_0 PC PC MBP_1 VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 m=1
XMBP_1 MBP_1 PC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 nf=1 m=1
XMSI1 VREF SX VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSI2 NG SX VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSC1 PG VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=8 W=0.42 nf=1 m=1
XMSC2 IOUT VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt L=12 W=0.42 nf=1 m=1
XMRV IOUT SX VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 m=1
XMSP SX PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L=20 W=0.5 nf=1 m=1
XMSF SX VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 nf=1 m=1
XCS SX VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=1
.ends
