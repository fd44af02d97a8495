First sizing of olive_ref
=========================

This is the hand-worked sizing of the first slice of ``olive_ref``. The K sweep of
the sizing tool has replaced it (doc/sizing.rst), and design/olive_ref/sizes.tcl is
now written by the sweep. The note is kept for its hand calculation, which a test of
the tool's core solver repeats.

Inputs
------

The ACM parameters are the planning estimates of the architecture ("How it works"
and "Extraction"), read from a gm/ID sweep of nfet_01v8_lvt at tt and 27 C:
n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA, U_T = 25.85 mV. The plan gives no
estimate for pfet_01v8_lvt, so we took I_SQ = 23 nA from the same method at
W = 2 um, L = 10 um (``review/gmid.sp`` in ``make review``). The same run gives
n = 1.23, V_T0 = 0.45 V and I_SQ = 116 nA for the nfet, 18 % below the plan's
I_SQ, which we keep as the input here and leave to the extraction. The target is
IREF of about 2.5 nA at tt, N = M = 1 and K = 2.5.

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
in series (S = 0.0125). We put them in moderate inversion on purpose. The kit's
fs section makes pfet_01v8_lvt about 149 mV faster than tt (the architecture,
"Benches"), and at 85 C a weakly inverted mirror leaves too little V_SG6 for M6
and its cascode together. A draft with 4 um by 8 um mirrors, not kept, bent the
temperature curve at fs for that reason. M8C takes its gate from VREF, so its
source, and with it V_DS8, follows the same PTAT term as VREF. MBN, gated from NG
with its source on VSS, is predicted to sink 3.6 nA into the diode MBP, which
sets PC about one saturation voltage below the mirror gate line PG.

The start-up holds SX low on the MIM capacitor CS while VDD ramps, so MSI1 and
MSI2 inject into VREF and NG. Once the mirrors conduct, MSP charges SX to VDD and
the injectors turn off. In operation they carry only their off-state leakage. It
is a first start-up: it counts on SX starting discharged, which a short power-off
does not give at the cold corners (design review R13).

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
M6      pfet_01v8_lvt  0.5     20      2         1      9.5
M7      pfet_01v8_lvt  0.5     20      2         1      9.5
M4      pfet_01v8_lvt  0.5     20      2         1      9.5
M11     pfet_01v8_lvt  0.5     20      2         1      9.5
M6C     pfet_01v8_lvt  4       2       1         1      0.059
M7C     pfet_01v8_lvt  4       2       1         1      0.059
M4C     pfet_01v8_lvt  4       2       1         1      0.059
M11C    pfet_01v8_lvt  4       2       1         1      0.059
MBN     nfet_01v8_lvt  1       8       1         1      0.20
MBP     pfet_01v8_lvt  0.42    20      2         1      15
MSI1    pfet_01v8      1       0.5     1         1      -
MSI2    pfet_01v8      1       0.5     1         1      -
MSP     pfet_01v8_lvt  0.5     20      1         1      -
CS      cap_mim_m3_1   10      10      1         1      -
======  =============  ======  ======  ========  =====  =====

Where it lands
--------------

The op bench at tt, 1.2 V and 27 C gives the figures below, on the schematic
(``signoff sim signoff/olive_ref.toml op --schematic --corner tt``) and on the
extracted layout (``signoff run signoff/olive_ref.toml``).

=============  ==========  =========  =========
Figure         Predicted   Schematic  Extracted
=============  ==========  =========  =========
IREF (nA)      2.76        2.556      2.556
VREF (V)       0.5235      0.5348     0.5348
V(N1) (mV)     48.3        52.2       52.2
V(N2) (mV)     24.6        26.4       26.4
=============  ==========  =========  =========

The current is 7 % low and the voltage 11 mV high. A likely cause is the narrow
0.5 um segment, whose I_SQ and V_T0 differ from those of the 2 um by 10 um device
behind the estimates; finding R7 of the design review asks the extraction to
measure them at the real segment.

V_DS2 = V(N1) - V(N2) is 25.8 mV against U_T ln K = 23.7 mV, so the pair behaves
as if K were 2.7. The bulk-referenced ACM form takes the whole slope factor n
from the body effect, so that a source shift moves the weak-inversion current by
exactly 1/U_T per volt. In the kit's models it does not: one 1 um by 8 um unit
with its gate at 0.35 V gives U_T d ln I / d V_S = 0.88 (``review/source_slope.sp``
in ``make review``), and V_DS2 grows to about U_T ln K / 0.88 = 26.9 mV, which
covers the whole difference. The extraction must measure this slope too.

The wiring adds 428 fF in all and moves none of these figures by more than 0.1 %.
