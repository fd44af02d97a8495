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
with b, taking the a/b nearest K. M9 gets at least five units, so that the pair
stays below i_f = 0.04 at the top of the IREF window (see "Where the model holds"). M1, M2 and M3 are series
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
i_f3 leave the model's range of 2 to 20, when i_f8 or i_f9 exceed 0.04, when the
headroom is negative, or when a predicted row is missed. The predicted rows are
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

The predicted VREF slope misses the simulated one by a steady amount (design
review R21), so after the first runs every simulated point gets one sibling: the
same K and counts with the k3 whose predicted slope at tt differs from zero by the
miss that the simulation showed. The siblings are predicted and simulated like the
others. On the sweep below this took the simulated VREF TC at tt of the K = 2.4
point (12/4/2) from 62 ppm/C to 15 ppm/C (12/4/3), and that of the K = 2.5 point
(12/4/1) from 98 ppm/C to 12 ppm/C (12/4/3).

The candidates that meet every row in these runs then run the specification's
start-up bench (benches/startup.sp, both ramps), one run per candidate and corner.
Adding the start-up can only lower a candidate's margin, so the runs go in
rounds, best margin first, and stop once no candidate left can beat the best.
At tt, five of the fifteen candidates of one sweep crawled through their 1 ms ramp
near VDD = 0.4 V for over ten minutes. A start-up run therefore stops after 12000
time points, and a stopped run counts as a missed start-up. The runs that finish
need 1350 to 9900 points, the most at tt for the chosen point, so the limit has
little room left.

Each candidate is scored by its smallest relative margin over the rows at the
three corners, and the one with the largest margin is written. The table of all 40
points, with the predictions, the simulated figures and the reasons, is
build/sweep/table.csv. When no point is feasible, the command exits with an error,
names the nearest point and its reasons, and writes no sizes.tcl.

Where the model holds
---------------------

The first sweeps let the pair up to i_f = 0.1 and the stack down to i_f = 0.01. Over
the 55 candidates that one of them simulated, the predicted IREF missed the
simulation by -7 % to +40 % at tt and by -31 % to +91 % at ss_cold. The misses
followed two quantities. Every candidate whose pair reached i_f9 = 0.044 or more at
ss_cold came out 18 % to 31 % low there, and every candidate with i_f1 under 2
came out 31 % to 91 % high. The ACM relation V(N1) - V(N2) = U_T ln(K I9/I8) and the
gm/ID parameters of the stack hold only away from those regions, so the sweep now
keeps the pair below i_f = 0.04 and the stack between i_f = 2 and 20 at all three
corners. Inside that range the 42 candidates simulated by the sweep below miss by
+2 % to +24 % at tt, -17 % to +42 % at ss_cold and +1 % to +19 % at ff_hot. The
largest misses are points with only two or three segments in M2, which the range
does not yet exclude.

The chosen point
----------------

``tclsh tool/olive.tcl sweep --jobs 8`` on this machine's eight cores (380 s, of which
338 s went to the start-up runs) made 66 points: the 40 values of K and 26 siblings.
22 were feasible. The predictions rejected 4 points for headroom, 8 for the model's
range and 12 for the VREF TC. In simulation 11 missed the VREF TC, 2 the reference
current at ss_cold, 1 the IREF line sensitivity at ss_cold, and 6 crawled in their
start-up. K = 2.5 (M8 fifteen units, M9 six) with stacks of 12, 4 and 1 segments has
the largest margin, 33.6 %, bound by the VREF line sensitivity at ff_hot. Its
sibling with three segments in M3 follows with 32.2 %, bound by the start-up at
ss_cold, and has a far lower VREF TC (12 ppm/C at tt against 98 ppm/C). The score
counts only the smallest margin, so the sweep keeps the first; both meet every row.

======  =============  ======  ======  ========  =====  =======
Device  Model          W (um)  L (um)  Segments  Units  i_f
======  =============  ======  ======  ========  =====  =======
M1      nfet_01v8_lvt  0.5     10      5         1      2.13
M2      nfet_01v8_lvt  0.5     10      4         1      5.55
M3      nfet_01v8_lvt  0.5     10      2         1      8.1
M8      nfet_01v8_lvt  1       8       1         27     0.00607
M9      nfet_01v8_lvt  1       8       1         6      0.0273
M8C     nfet_01v8_lvt  4       4       1         1      -
M6      pfet_01v8_lvt  0.5     20      4         1      -
M7      pfet_01v8_lvt  0.5     20      4         1      -
M4      pfet_01v8_lvt  0.5     20      4         1      -
M11     pfet_01v8_lvt  0.5     20      4         1      -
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
======  =============  ======  ======  ========  =====  =======

The table is written by the sweep (build/sweep/sizes.rst), and the test
sizing-doc-generated holds this copy to it. i_f is predicted at tt and 27 C.

i_f1 is 4.3 against the first slice's 3.1 and G1 is 1.67, so the predicted gain of
the self-cascode is 3.6 against 3.9. Q is 4.6 %, inside the dissertation's range.
The predicted VREF sigma is 1.8 % to 1.9 %, against the 1.3 % that the trim can
absorb. The sweep does not constrain it yet; the constraint and its check against a
seeded mismatch run come with the matching work, and the prediction has not been
compared with a mismatch run so far.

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
IREF (nA)  2.373 / 2.302 (+3.1 %)        0.994 / 1.123 (-11.5 %)       3.738 / 3.578 (+4.5 %)
VREF (V)   0.5263 / 0.5277 (-0.3 %)      0.5486 / 0.5531 (-0.8 %)      0.5006 / 0.5049 (-0.8 %)
i_f1       4.34 / 4.21 (+3.2 %)          4.32 / 4.88 (-11.5 %)         4.35 / 4.16 (+4.6 %)
i_f2       7.24 / 7.01 (+3.2 %)          7.21 / 8.13 (-11.4 %)         7.26 / 6.92 (+4.8 %)
i_f3       8.32 / 8.06 (+3.3 %)          8.29 / 9.35 (-11.4 %)         8.34 / 7.96 (+4.8 %)
i_f8       0.00927 / 0.00896 (+3.5 %)    0.00883 / 0.00995 (-11.2 %)   0.00973 / 0.00924 (+5.3 %)
i_f9       0.0232 / 0.0225 (+3.1 %)      0.0221 / 0.0249 (-11.4 %)     0.0243 / 0.0233 (+4.4 %)
=========  ============================  ============================  ============================

Every figure is within the specification's 20 %; the worst is IREF at ss_cold,
11.5 % low. The tests agree-CORNER-FIGURE (tests/agreement.test) fail at 20.5 %
either way.

Line and temperature at tt
--------------------------

The same run compares the predicted sensitivities with the line and temperature
sweeps at tt. No limit is set, but the tests sense-tt-FIGURE fail on a wrong sign or
a ratio outside 0.5 to 2:

==========================  =========  =========  =====
Figure at tt                Predicted  Simulated  Ratio
==========================  =========  =========  =====
VREF line (%/V)             0.122      0.449      0.27
IREF line (%/V)             0.979      3.54       0.28
VREF TC, box (ppm/C)        27.9       97.4       0.29
IREF TC, box (ppm/C)        8070       6410       1.26
VREF end-point slope        +2.1       -97.4      -0.02
IREF end-point slope        +8070      +6410      1.26
==========================  =========  =========  =====

Four of the six miss and are listed in signoff/pending (design review R20 and R21).
The line sensitivities come out at a quarter to a half of the simulated ones. On
the first slice at tt, V(N1) - V(N2) moved 0.10 mV from 1.0 V to 1.8 V, while M8's
drain conductance and the mirror ratio explain about 0.06 mV. A run of the M8 and
M9 units alone at the core's node voltages showed the rest: I9/I8 moved 0.12 % while
I7/I6 moved 0.03 %, so current that is not in the mirrors reaches NG or D8 and grows
with VDD. The start-up injector MSI2 on NG is the likely source, which the leakage
issue will compensate. At ss_cold the prediction is four to five times low, where
the injector leaks far less, so part of the gap is still unexplained. The VREF
slope misses by a steady -30 uV/K to -50 uV/K: the extracted V_T0 falls more slowly
with temperature than the VREF of the core does. The siblings of the sweep correct
k3 for it by simulation, but the chosen point is not one of them, and its VREF TC
on the extracted layout is 101 ppm/C at sf_hot against 41 ppm/C (ff_hot) for the
first slice. It still meets the specification's 150 ppm/C.

The fault of the sizing
-----------------------

tests/faults/scm_lower_length_doubled.patch doubles the segment length of M2 in
sizes.tcl. The sign-off applies it to a copy, rebuilds the schematic, the netlist
and the layout, and the reference current falls to 0.048 nA to 0.30 nA at the five
corners, so the fault is caught (``signoff run signoff/olive_ref.toml``, check
faults). With K = 2.5 and G1 = 1.67, doubling L2 takes G1 to 2.33, just below K,
where the loop has almost no current left. The patch names the committed sizes
line for line, so it has to be made again whenever the sweep chooses other sizes.

Run time
--------

``make sweep-timing`` runs the same sweep twice, with the batches and with one
ngspice run per candidate and corner (the naive flow), at most eight runs at a time
on this machine's eight cores. Both simulated the same 42 candidates, the first
points and their siblings:

=======  ==========================================  ==========================  =======
Mode     Operating points and sweeps                 Start-up bench              Total
=======  ==========================================  ==========================  =======
batched  18 runs of up to 8 candidates, 20.2 s       24 runs, 292.6 s            322.4 s
naive    126 runs of one candidate, 69.9 s           24 runs, 291.2 s            371.2 s
=======  ==========================================  ==========================  =======

Both gave the same IREF, VREF and supply current for all 126 candidate corners
within 0.09 %, the solver's tolerance. The batches take 29 % of the naive flow's
time for the operating points and sweeps. The start-up bench is one run per
candidate in both modes, and its time is set by the crawling candidates that run to
the point limit, so the whole sweep gains only 13 %.

On the extracted layout
-----------------------

``signoff run signoff/olive_ref.toml`` on the sweep's sizes, worst corner of each row:

===========================  ==============  ==========  ==========================
Row                          Worst           Corner      First slice (worst, corner)
===========================  ==============  ==========  ==========================
supply current               15.24 nA        ff_hot      21.07 nA, ff_hot
reference current            1.131 nA        ss_cold     1.195 nA, ss_cold
VREF line sensitivity        0.650 %/V       ff_hot      0.515 %/V, ss_cold
IREF line sensitivity        6.59 %/V        fs_cold     5.77 %/V, ss_cold
VREF TC                      100.6 ppm/C     sf_hot      41.0 ppm/C, ff_hot
start-up time                1496 us         ss_cold     1485 us, ss_cold
area                         7910 um2        -           3764 um2
===========================  ==============  ==========  ==========================

DRC and LVS are clean. The predicted area, 4992 um2, is 37 % below the layout's. The
NMOS rows grow with the 12-segment M1 and the fifteen M8 units, and N1 now runs in
metal3 over the N2 line, because the six M9 units reach past the end of M2
(design review R24).
