* stand-in olive_ref for the calibration tests: VREF moves by law_step per code from law_start,
* IREF is law_current and the block draws 1 nA more from VDD
.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
bref vref vss v = {law_start} + {law_step} * (8 * v(trim3) + 4 * v(trim2) + 2 * v(trim1) + v(trim0)) / v(vdd)
bout vdd iout i = {law_current}
bsup vdd vss i = 1n
.ends
