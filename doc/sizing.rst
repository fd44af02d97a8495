Sizing of olive_ref by the tool
===============================

The second step of the tool replaces the hand sizing of doc/first_sizing.rst.
``tclsh tool/olive.tcl sweep`` (``make sweep``) sizes the self-cascode core and the
M8/M9 pair for 40 values of K from 2 to 6, predicts every point at tt, ss_cold and
ff_hot from the ACM parameters of the extraction, simulates the points that the
predictions let through, and writes the best one as build/sweep/sizes.tcl.
``make sizes`` copies it to design/olive_ref/sizes.tcl, which the schematic
generator and the layout script read, and the sign-off holds the two equal.
``tclsh tool/olive.tcl size --k K`` prints one point.

The base conditions are in the ``sizing`` section of design/olive_ref/spec.tcl: the
IREF window at tt (2 nA to 3 nA, the architecture's target), at most 40 segments a
stack, N = M = 1, the supplies of the benches and the devices that the sweep does not
size (the mirrors, the cascodes, the PC bias and the start-up). The limits come from
the specification table, signoff/olive_ref.limits.toml.

How a point is sized
--------------------

K is made of whole units of the 1 um by 8 um pair device, M8 with a units and M9
with b, taking the a/b nearest K. M9 gets at least two units, so that the pair
stays below i_f = 0.1 at the top of the IREF window. M1, M2 and M3 are series
stacks of k1, k2 and k3 segments of 0.5 um by 10 um, the common segment of design
review R7, so S1 = S0/k1 and so on with S0 = 0.05.

For each k1 from 1 to 40 the tool takes i_f1 from the IREF target, finds G1 from
ln K = F(G1 i_f1) - F(i_f1) and rounds k2 = k1 (G1 - 1)/2 both ways. With k2 fixed
it solves i_f1 again and rounds k3 so that i_f3 = G2 i_f1 lands on the zero-TC level.
That level makes VREF equal at -40 C and 85 C at tt:

    F(i_f3) = -(V_T0(85 C) - V_T0(-40 C)) / (n U_T(85 C) - n U_T(-40 C))

which gives i_f3 = 8.35 with the extracted stack. Among the counts that keep IREF
at tt inside its window, the one nearest the zero-TC level wins, then the one with
the higher i_f1.

The operating point is then solved with the full core equations rather than the
closed form. The unknowns are VREF, V(N2) and IREF, and V(N1) - V(N2) = U_T ln(K I9/I8).
Each of M1, M2 and M3 obeys I = I_S (F^-1((V_P - V_S)/U_T) - F^-1((V_P - V_D)/U_T)),
and V_P takes the V_T of that stack at its own V_DS per segment,
V_T = V_T0 + Beta (0.4 V - V_DS/k), from the extraction's V_T(V_DS) fit. A
Newton solve with the voltage steps held to a few U_T converges in a few
iterations. A test holds the solver to the hand calculation of the first sizing
(K = 2.5, 8/3/3 segments, n = 1.27, V_T0 = 0.46 V, I_SQ = 141 nA): IREF 2.76 nA,
VREF 0.5235 V, i_f1 3.13, within 1 %.

Which ACM parameters
--------------------

Design review R18 found that no single ACM parameter set describes a kit device from
weak to moderate inversion, so each device takes the fit that matches where it works:

==========  ==========  =====================================================
Device      Fit         Reason
==========  ==========  =====================================================
M1 to M3    gm/ID       I_SQ is read at i_f = 3, where M1 works; the primary fit
                        put IREF 63 % high on the first slice
M8, M9      gm/ID       n comes from the weak-inversion plateau, where they work
mirrors     primary     they work near i_f = 10; the gm/ID I_SQ of pfet_01v8_lvt
                        is unusable at -40 C (R19)
==========  ==========  =====================================================

Parameters at other temperatures are interpolated quadratically through -40 C,
27 C and 85 C (ln I_SQ, n, V_T0 and Beta).

Predictions and feasibility
---------------------------

Every point is predicted at tt, ss_cold and ff_hot, at each corner's temperature:

====================  ===========================================================
Figure                From
====================  ===========================================================
IREF, VREF, V(N1),    the core solve at the op supply of 1.2 V
V(N2), i_f1 to i_f9
supply current        the four mirror branches and the PC bias, MBN mirrored from
                      M9 with its source V(N2) lower
line sensitivities    the core solved at 1.0 V and 1.8 V, with the mirror ratios
                      moved by the cascoded mirror conductance and M8's current by
                      its local conductance at 0.2 V times the V_DS8 shift,
                      Beta/n of M8C per volt of PG
VREF and IREF TC      the core solved every 5 C from -40 C to 85 C, box method
headroom              V_DS of M8 and of M8C above 4 U_T at 1.0 V, with PG one
                      V_SG6 below VDD and M8C's source one V_GS below VREF
VREF sigma            the kit's mismatch coefficients for the pair and the mirror
                      ratios M7:M6 and M4:M6, through the core's own dVREF/d ln K
                      and dVREF/d ln r4 at 1 % steps
area                  gate area times 9.66, the ratio of the first slice
====================  ===========================================================

A point is infeasible when no counts fit, when G2 is not above G1, when i_f1 to
i_f3 leave the fitted window (0.01 to 20), when the pair leaves weak inversion, when
the headroom is negative, or when a predicted row is missed. The predicted rows are
the supply current, the reference current, both line sensitivities, the VREF TC and
the area. Q = V_DS2/(V_DS1 + V_DS2) is recorded for every point and flagged when
it lies outside the dissertation's 4 % to 6 %.

Simulation of the candidates
----------------------------

The points that pass the predictions are simulated on their own netlists at tt,
ss_cold and ff_hot. Each run loads the kit's library once and holds up to eight
candidates, each with its own supply ammeter and the standard loads, flattened to
kit devices. One run does the op at 1.2 V, the line sweep and the temperature sweep
from -40 C to 85 C in 5 C steps. The predicted node voltages go in as ``.nodeset``,
and both sweeps start from the op's supply and temperature. A sweep that starts
from scratch at 1.0 V or -40 C sent the whole deck into gmin stepping.

The batch size matters because ngspice's subcircuit expansion grows faster than the
instance count. On this machine it took 0.11 s, 1.1 s, 4.0 s and 26 s for 1, 6, 12
and 24 candidates, and about 75 s for all 36 in one deck. That is why the plan's
"all candidates in one run" became batches of eight.

The candidates that meet every row in these runs then run the specification's
start-up bench (benches/startup.sp, both ramps), one run per candidate and corner.
Adding the start-up can only lower a candidate's margin, so the runs go in
rounds, best margin first, and stop once no candidate left can beat the best.
At tt, five of the fifteen candidates of one sweep crawled through their 1 ms ramp
near VDD = 0.4 V for over ten minutes. A start-up run therefore stops after 12000
time points, and a stopped run counts as a missed start-up. The normal runs need
1300 to 6100 points.

Each candidate is scored by its smallest relative margin over the rows at the
three corners, and the one with the largest margin is written. The table of all 40
points, with the predictions, the simulated figures and the reasons, is
build/sweep/table.csv. When no point is feasible, the command exits with an error,
names the nearest point and its reasons, and writes no sizes.tcl.

The chosen point
----------------

``make sweep`` (five runs at a time on eight cores, 74.5 s) gave 13 feasible
points of 40. K = 2.0 (M8 four units, M9 two) with stacks of 13, 3 and 1 segments
has the largest margin, 32.5 %, bound by IREF at ff_hot (4.05 nA against 6 nA). The
next ones are K = 3.33 with 30.6 % (the start-up at ss_cold) and K = 3.74 with
29.5 %. Of the points that the predictions let through, 11 missed the VREF TC at
ff_hot in simulation, 5 the reference current at ss_cold, 4 the VREF TC at tt or
ss_cold, 1 the IREF line sensitivity at ss_cold, and 2 crawled in their start-up.
Four points were rejected for headroom by the predictions.

======  =============  ======  ======  ========  =====  ======
Device  Model          W (um)  L (um)  Segments  Units  i_f
======  =============  ======  ======  ========  =====  ======
M1      nfet_01v8_lvt  0.5     10      13        1      4.93
M2      nfet_01v8_lvt  0.5     10      3         1      7.21
M3      nfet_01v8_lvt  0.5     10      1         1      8.35
M8      nfet_01v8_lvt  1       8       1         4      0.0365
M9      nfet_01v8_lvt  1       8       1         2      0.0729
M8C     nfet_01v8_lvt  4       4       1         1      -
M6      pfet_01v8_lvt  0.5     20      2         1      -
M7      pfet_01v8_lvt  0.5     20      2         1      -
M4      pfet_01v8_lvt  0.5     20      2         1      -
M11     pfet_01v8_lvt  0.5     20      2         1      -
M6C     pfet_01v8_lvt  4       2       1         1      -
M7C     pfet_01v8_lvt  4       2       1         1      -
M4C     pfet_01v8_lvt  4       2       1         1      -
M11C    pfet_01v8_lvt  4       2       1         1      -
MBN     nfet_01v8_lvt  1       8       1         1      -
MBP     pfet_01v8_lvt  0.42    20      2         1      -
MSI1    pfet_01v8      1       0.5     1         1      -
MSI2    pfet_01v8      1       0.5     1         1      -
MSP     pfet_01v8_lvt  0.5     20      1         1      -
CS      cap_mim_m3_1   10      10      1         1      -
======  =============  ======  ======  ========  =====  ======

The table is written by the sweep (build/sweep/sizes.rst), and the test
sizing-doc-generated holds this copy to it. i_f is predicted at tt and 27 C.

K = 2 puts i_f1 at 4.9, higher than the first slice's 3.1, but G1 is only 1.46,
so the gain of the self-cascode rises from 3.9 to 4.6 and the line sensitivities
grow a little. Q is 3.5 %, below the dissertation's range, because V_DS2 = U_T ln 2
is small. The predicted VREF sigma is 2.9 % at every corner,
against the 1.3 % that the trim can absorb. The sweep does not constrain it yet;
the constraint and its check against a seeded mismatch run come with the matching
work, and the prediction has not been compared with a mismatch run so far.

Agreement with the operating point
----------------------------------

``tclsh tool/olive.tcl agree`` (``make agree``) runs the op bench on the xschem
netlist at tt, ss_cold and ff_hot and compares it with the predictions stored in
sizes.tcl, which are never retuned. The simulated inversion levels are the
simulated currents over the predicted specific currents:
i_f1 = I_M1/I_S1, i_f2 = i_f1 + I_M2/I_S2, i_f3 = i_f2 + I_M3/I_S3, i_f8 = I_M8/I_S8
and i_f9 = I_M9/I_S9, so they share the error of the currents. Predicted against
simulated, from ``make agree`` on the committed sizes:

=========  ============================  ============================  ============================
Figure     tt                            ss_cold                       ff_hot
=========  ============================  ============================  ============================
IREF (nA)  2.490 / 2.648 (-6.0 %)        1.043 / 1.285 (-18.8 %)       3.920 / 4.048 (-3.2 %)
VREF (V)   0.5265 / 0.5343 (-1.5 %)      0.5488 / 0.5577 (-1.6 %)      0.5009 / 0.5118 (-2.1 %)
i_f1       4.93 / 5.25 (-6.0 %)          4.91 / 6.05 (-18.8 %)         4.95 / 5.11 (-3.1 %)
i_f2       7.21 / 7.67 (-5.9 %)          7.18 / 8.84 (-18.8 %)         7.23 / 7.46 (-3.1 %)
i_f3       8.35 / 8.88 (-5.9 %)          8.32 / 10.24 (-18.8 %)        8.37 / 8.64 (-3.1 %)
i_f8       0.0365 / 0.0387 (-5.9 %)      0.0348 / 0.0428 (-18.7 %)     0.0383 / 0.0394 (-3.0 %)
i_f9       0.0729 / 0.0776 (-6.0 %)      0.0695 / 0.0856 (-18.8 %)     0.0765 / 0.0791 (-3.2 %)
=========  ============================  ============================  ============================

Every figure is within the specification's 20 %. The worst is IREF at ss_cold, 18.8 %
low, with little room left: the gm/ID I_SQ of the stack at -40 C under-reads the
current of a segment at i_f = 5 (it was 9 % low on the first slice, at i_f1 = 3.1).
The tests agree-CORNER-FIGURE (tests/agreement.test) fail at 20.5 % either way.

Line and temperature at tt
--------------------------

The same run compares the predicted sensitivities with the line and temperature
sweeps at tt. No limit is set, but the tests sense-tt-FIGURE fail on a wrong sign or
a ratio outside 0.5 to 2:

==========================  =========  =========  =====
Figure at tt                Predicted  Simulated  Ratio
==========================  =========  =========  =====
VREF line (%/V)             0.158      0.350      0.45
IREF line (%/V)             1.26       2.70       0.47
VREF TC, box (ppm/C)        28.4       60.7       0.47
IREF TC, box (ppm/C)        8060       6300       1.28
VREF end-point slope        +3.1       -60.7      -0.05
IREF end-point slope        +8060      +6300      1.28
==========================  =========  =========  =====

Four of the six miss and are listed in signoff/pending (design review R20 and R21).
The line sensitivities come out at half the simulated ones. On the first slice at
tt, V(N1) - V(N2) moved 0.10 mV from 1.0 V to 1.8 V, while M8's drain conductance and
the mirror ratio explain about 0.06 mV. A run of the M8 and M9 units alone at the
core's node voltages showed the rest: I9/I8 moved 0.12 % while I7/I6 moved 0.03 %, so
current that is not in the mirrors reaches NG or D8 and grows with VDD. The start-up
injector MSI2 on NG is the likely source, which the leakage issue will compensate.
At ss_cold the prediction is 4 times low, where the injector leaks far less, so part
of the gap is still unexplained. The VREF TC is off by a steady slope of about
-30 uV/K on both the first slice and this point: the extracted V_T0 falls more
slowly with temperature than the VREF of the core does. The zero-TC level therefore
sits too low, and the sweep's VREF TC at ff_hot is 83 ppm/C on the extracted layout
against 41 ppm/C for the first slice. It still meets the specification's 150 ppm/C.

The fault of the sizing
-----------------------

tests/faults/scm_lower_length_doubled.patch doubles the segment length of M2 in
sizes.tcl. The sign-off applies it to a copy, rebuilds the schematic, the netlist
and the layout, and the reference current falls to 0.037 nA to 0.27 nA at the five
corners, so the fault is caught (``signoff run signoff/olive_ref.toml``, check
faults). With K = 2 and G1 = 1.46, doubling L2 takes G1 to 1.92, close to K, where
the loop has almost no current left.

Run time
--------

``make sweep-timing`` runs the same sweep twice, with the batches and with one
ngspice run per candidate and corner (the naive flow), at most eight runs at a time
on this machine's eight cores:

=======  ==========================================  ==========================  =======
Mode     Operating points and sweeps                 Start-up bench              Total
=======  ==========================================  ==========================  =======
batched  15 runs of up to 8 candidates, 18.4 s       24 runs, 105.6 s            131.1 s
naive    108 runs of one candidate, 59.0 s           24 runs, 119.6 s            185.1 s
=======  ==========================================  ==========================  =======

Both gave the same IREF, VREF and supply current for all 108 candidate corners
within 0.09 %, the solver's tolerance. The batches save two thirds of the
simulation of the operating points and sweeps. The start-up bench is one run per
candidate in both modes, and its time is set by the two crawling candidates that
run to the point limit.

On the extracted layout
-----------------------

``signoff run signoff/olive_ref.toml`` on the sweep's sizes, worst corner of each row:

===========================  ==============  ==========  ===========
Row                          Worst           Corner      First slice
===========================  ==============  ==========  ===========
supply current               19.25 nA        ff_hot      21.07 nA
reference current            1.289 nA        ss_cold     1.195 nA
VREF line sensitivity        0.547 %/V       ss_cold     0.515 %/V
IREF line sensitivity        6.08 %/V        ss_cold     5.77 %/V
VREF TC                      82.8 ppm/C      ff_hot      41.0 ppm/C
start-up time                1390 us         ss_cold     1485 us
area                         5677 um2        -           3764 um2
===========================  ==============  ==========  ===========

DRC and LVS are clean. The predicted area, 3833 um2, is 32 % below the layout's,
because the 13-segment M1 sets the width of the NMOS rows.
