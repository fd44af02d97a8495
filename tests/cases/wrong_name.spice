* stand-in under another name, so the benches find no olive_ref
.subckt olive_ref_old VDD VSS VREF IOUT
bref VREF VSS v = 0.5
biout VDD IOUT i = 2n
.ends
