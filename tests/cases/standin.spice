* Stand-in for olive_ref with a known response, for the bench tests
.param v0=0.5 line=0 tcoef=0 curve=0 center=20 endoff=0 tsettle=0 tau=1u
.param i0=2n iline=0 iramp=0 isup=10n
.param gtrim3=0 gtrim2=0 gtrim1=0 gtrim0=0

.subckt olive_ref VDD VSS VREF IOUT TRIM3 TRIM2 TRIM1 TRIM0
* VREF settles after tsettle in a transient and keeps an offset endoff
bref VREF VSS v = (v0 + line * (v(VDD) - 1.2) + tcoef * (temper - 27) + curve * (temper - center) * (temper - center))
+ * (time > 0 ? (1 - endoff) * (1 - exp(-max(time - tsettle, 0) / tau)) : 1)
* IREF is low by iramp per volt while VDD is under 1.2 V
biout VDD IOUT i = i0 * (1 + iline * (v(VDD) - 1.2) - iramp * max(1.2 - v(VDD), 0))
bsup VDD VSS i = isup
* each TRIM input draws gtrim times its level from VDD, and nothing from its own pin
btrim VDD VSS i = gtrim3 * v(TRIM3, VSS) + gtrim2 * v(TRIM2, VSS) + gtrim1 * v(TRIM1, VSS) + gtrim0 * v(TRIM0, VSS)
* inner nodes that the op bench reads
vn1 N1 VSS 0.05
vn2 N2 VSS 0.025
.ends
