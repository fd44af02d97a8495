* stand-in under another name, so the benches find no olive_ref
.subckt olive_ref_old VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
bref VREF VSS v = 0.5
biout VDD IOUT i = 2n
.ends
