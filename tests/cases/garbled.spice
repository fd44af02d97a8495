* olive_ref cut off in the middle of a device line
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
XM1 VREF VREF N1 VSS sky130_fd_pr__nfet_01v8_lvt W=
