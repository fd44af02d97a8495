First sizing of olive_ref
=========================

This is the hand-worked sizing of the first slice of ``olive_ref``. The sizing tool
will replace it; until then the numbers here are the reference that
``design/olive_ref/sizes.tcl`` and the schematic are tested against.

Inputs
------

The ACM parameters are the planning estimates of the architecture ("How it works"
and "Extraction"), read from a gm/ID sweep of nfet_01v8_lvt at tt and 27 C:
n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA, U_T = 25.85 mV. For pfet_01v8_lvt we
used I_SQ = 22 nA from the same kind of sweep at W = 2 um, L = 10 um. The target
is IREF of about 2.5 nA at tt, N = M = 1 and K = 2.5.

Self-cascode
------------

M1, M2 and M3 are stacks of one segment, W = 0.5 um and L = 10 um (S = 0.05).
With 8, 3 and 3 segments in series, S1 = 0.00625 and S2 = S3 = 0.0167, so

* G1 = 1 + 2 S1 / S2 = 1.75
* G2 = G1 + 3 S1 / S3 = 2.875

ln K = F(G1 i_f1) - F(i_f1) with K = 2.5 gives i_f1 = 3.13, hence
i_f2 = 5.48 and i_f3 = 9.00. Then

* IREF = I_SQ S1 i_f1 = 141 nA x 0.00625 x 3.13 = 2.76 nA
* VREF = V_T0 + n U_T F(i_f3) = 0.46 V + 1.27 x 25.85 mV x 1.934 = 0.5235 V
* V(N1) = U_T (F(i_f3) - F(i_f1)) = 48.3 mV and V(N2) = U_T (F(i_f3) - F(i_f2)) = 24.6 mV
* Q = V_DS2 / (V_DS1 + V_DS2) = 23.7 mV / 498.9 mV = 4.7 %

The PTAT term n (k/q) F(i_f3) is +0.212 mV/K, which cancels a dV_T0/dT of
-0.21 mV/K. That is at the low end of the plan's -0.22 mV/K to -0.25 mV/K, so the
zero-TC point may sit slightly above 27 C. The gain d ln i_f1 / d ln K is 3.9.

Other devices
-------------

M8 and M9 are units of 1 um by 8 um, five for M8 and two for M9, so K = 2.5 and
both stay in weak inversion. The PMOS mirrors are two segments of 0.5 um by 20 um
in series (S = 0.0125). We put them in moderate inversion on purpose: at fs with
85 C the kit's pfet_01v8_lvt is about 150 mV faster than at tt, and a weakly
inverted mirror left V_SG6 near 80 mV, too little for M6 and its cascode
together, which broke the temperature curve at that corner. M8C takes its gate
from VREF, so its source, and with it V_DS8, sits a few U_T above N1 and follows
the same PTAT term as VREF. MBN, gated from NG with its source on VSS, sinks
about 3.6 nA into the diode MBP, which sets PC about one saturation voltage below
the mirror gates.

The start-up holds SX low on the MIM capacitor CS while VDD ramps, so MSI1 and
MSI2 inject into VREF and NG. Once the mirrors conduct, MSP charges SX to VDD and
the injectors turn off. In operation they carry only their off-state leakage.

Sizes and predictions
---------------------

i_f is the predicted forward inversion level at tt and 27 C (drain current over
I_SQ S of the whole series stack). The start-up devices carry no current in
operation and have none.

======  =============  ======  ======  ========  =====  =====
Device  Model          W (um)  L (um)  Segments  Units  i_f
======  =============  ======  ======  ========  =====  =====
M1      nfet_01v8_lvt  0.5     10      8         1      3.13
M2      nfet_01v8_lvt  0.5     10      3         1      5.48
M3      nfet_01v8_lvt  0.5     10      3         1      9.00
M8      nfet_01v8_lvt  1       8       1         5      0.031
M9      nfet_01v8_lvt  1       8       1         2      0.078
M8C     nfet_01v8_lvt  4       4       1         1      0.020
M6      pfet_01v8_lvt  0.5     20      2         1      10
M7      pfet_01v8_lvt  0.5     20      2         1      10
M4      pfet_01v8_lvt  0.5     20      2         1      10
M11     pfet_01v8_lvt  0.5     20      2         1      10
M6C     pfet_01v8_lvt  4       2       1         1      0.063
M7C     pfet_01v8_lvt  4       2       1         1      0.063
M4C     pfet_01v8_lvt  4       2       1         1      0.063
M11C    pfet_01v8_lvt  4       2       1         1      0.063
MBN     nfet_01v8_lvt  1       8       1         1      0.20
MBP     pfet_01v8_lvt  0.42    20      2         1      15
MSI1    pfet_01v8      1       0.5     1         1      -
MSI2    pfet_01v8      1       0.5     1         1      -
MSP     pfet_01v8_lvt  0.5     20      1         1      -
CS      cap_mim_m3_1   10      10      1         1      -
======  =============  ======  ======  ========  =====  =====

Where it lands
--------------

The schematic at tt, 1.2 V and 27 C (``signoff sim signoff/olive_ref.toml op
--schematic``) gives IREF = 2.556 nA and VREF = 0.5348 V, against the predicted
2.76 nA and 0.5235 V. The current is 7 % low and the voltage 11 mV high. The
narrow 0.5 um segment has a lower I_SQ and a slightly higher V_T0 than the
2 um by 10 um device behind the estimates, which is the effect that finding R7
of the design review asks the extraction to measure at the real segment.
