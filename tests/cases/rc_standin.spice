* Stand-in for olive_ref whose VREF is 0.5 V behind 100 Mohm, so with the 1 pF load the decay is 100 us
.param rhold=100meg
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
vsource top VSS 0.5
rhold top VREF {rhold}
biout VDD IOUT i = 2n
.ends
