* olive_ref cut off in the middle of a device line
.subckt olive_ref VDD VSS VREF IOUT
XM1 VREF VREF N1 VSS sky130_fd_pr__nfet_01v8_lvt W=
