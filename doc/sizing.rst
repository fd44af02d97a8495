Sizing of olive_ref by the tool
===============================

The second step of the tool replaces the hand sizing of doc/first_sizing.rst.
``tclsh tool/olive.tcl sweep`` (``make sweep``) sizes the self-cascode core and the
M8/M9 pair for 25 values of K from 2 to 8, each with mirrors of two, four or eight
segments and with the pair at one or two times its least size, predicts every point
at tt, ss_cold and ff_hot from the ACM parameters of the extraction, simulates the
points that the predictions let through, and writes the best one as
build/sweep/sizes.tcl.
``make sizes`` copies it to design/olive_ref/sizes.tcl, which the schematic
generator and the layout script read, and the sign-off holds the two equal.
``tclsh tool/olive.tcl size --k K`` prints one point.

The base conditions are in the ``sizing`` section of design/olive_ref/spec.tcl: the
IREF window at tt (2 nA to 3 nA, the architecture's target), at most 40 segments a
stack, N = M = 1, the supplies of the benches and the devices that the sweep does not
size (the cascodes, the PC bias and the start-up). The mirrors keep their 0.5 um by
20 um segment, and the sweep chooses how many are in series. The limits come from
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
VREF and ln IREF      every matched device's V_T sigma through the loop model,
sigma                 see "Mismatch and the slow time constant"
slow time constant    the slowest eigenvalue of the loop model with the gate
and t99               capacitances on PG, NG and VREF, t99 = ln 100 of them
area                  gate area times 9.66, the ratio of the first slice
====================  ===========================================================

A point is infeasible when no counts fit, when G2 is not above G1, when i_f1 to
i_f3 leave the model's range of 2 to 20, when i_f8 or i_f9 exceed 0.04, when the
headroom is negative, or when a predicted row is missed. The predicted rows are
the supply current, the reference current, both line sensitivities, the VREF TC and
the area and, from the slow time constant, the start-up time. Q = V_DS2/(V_DS1 +
V_DS2) is recorded for every point and flagged when it lies outside the
dissertation's 4 % to 6 %.

Mismatch and the slow time constant
-----------------------------------

Matching and start-up pull against each other. Gate area lowers the V_T spread of the
pair and the mirrors, but it loads NG and PG, and the last percent of a start-up is
the loop's own slow mode, which no start-up circuit shortens. The sweep therefore
predicts both for every point and holds them to our own design budgets, which are in
``budgets`` of spec.tcl:

==============================  ========  =============================================
Budget                          Limit     Why
==============================  ========  =============================================
sigma of VREF, every corner     1.3 %     what the sixteen trim codes can absorb
sigma of ln IREF, ss_cold       0.10      the slowest of 40 samples must still start
t99 of the slowest sample,      2000 us   t99 at the nominal point times
ss_cold                                   exp(2.25 sigma ln IREF), because the slow
                                          mode scales as 1/IREF
==============================  ========  =============================================

``tclsh tool/olive.tcl mismatch`` (part of ``make acm``) measures what the
predictions need from the kit. The only mismatch of the kit's FETs is a V_T shift of
sw_mm_vth0/sqrt(W L) per instance. 400 diode-connected copies of two geometries per
device type at tt and 27 C give, from sigma(V_GS) times sqrt(W L):

===============  ========  ==============  ==============  =======================
Model            W/L (um)  A_VT (mV um)    Kit (mV um)     Ratio
===============  ========  ==============  ==============  =======================
nfet_01v8_lvt    0.5/10    5.43            5.456           0.995
nfet_01v8_lvt    2/20      5.19            5.456           0.952
pfet_01v8_lvt    0.5/20    9.63            10.89           0.884
pfet_01v8_lvt    2/20      9.71            10.89           0.891
===============  ========  ==============  ==============  =======================

The PMOS V_GS moves only 0.91 of each copy's own V_T shift at 1 nA, so the
measured coefficient of the PMOS sits 11 % under the kit's parameter, and the sweep
uses the measured means (5.31 mV um and 9.67 mV um). The same run records the gate
capacitance per area of the stack, pair and mirror devices at i_f = 0.01 to 10 at
tt, ss and ff and the three temperatures (3.0 fF/um2 to 4.9 fF/um2 for the NMOS,
2.0 fF/um2 to 4.1 fF/um2 for the PMOS at tt and 27 C), and the pair's source
coefficient s = -U_T d ln I_D / d V_S at i_f = 0.01, which is 0.928 at tt and 27 C
rather than the ideal 1.

Both predictions come from a loop model (tool/loop.tcl) with three slow nodes (PG,
NG and VREF). The stack is the core's ACM solve, the pair follows its source with s
and its V_T falls with its own V_DS by the extracted Beta, M8's drain follows VREF
through M8C, and the mirror outputs are M6's current times their ratios. N1 and N2
are solved at every step because they settle fast against the gate nodes.

The sigma of VREF and of ln IREF at IOUT adds up every matched device (M1, M2, M3,
M8, M9, M6, M7, M4 and M11). Each device's V_T sigma is A_VT over the square root
of its whole gate area, and its sensitivity is the change of the settled loop when
its V_T rises by 1 mV. A stack or pair device shifts its own V_T in the model. A
mirror device moves the ratios it takes part in by gm/I_D per volt, with n from the
mirror's gm/ID fit, which is the weak-inversion slope itself, and the level from the
primary fit. The slow time constant is the eigenvalue of C^-1 dI/dV nearest zero,
with the gate capacitances of the devices on each node and the 1 pF load on VREF.
PC is a separate pole of MBP's gm and is far faster (7 us at tt).

A budget that a point misses does not make it infeasible, because no point of the
present core meets all three (see "The front"). Every simulated point also gets a
simulated sigma: each matched device of every candidate in the batch gets its V_T
1 mV up with ``alter`` on delvto, one op per device, and the shifts are added with
the same V_T sigmas. The start-up bench then runs on the eight best-ranked points,
and the sweep chooses among the points that meet every row of the specification:
the largest margin among those that meet all our budgets, else the least simulated
sigma of VREF among those whose slowest sample starts within 2000 us, else the
fastest start-up of the slowest sample.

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
others. On the sweep of the previous sizes this took the simulated VREF TC at tt of the K = 2.4
point (12/4/2) from 62 ppm/C to 15 ppm/C (12/4/3), and that of the K = 2.5 point
(12/4/1) from 98 ppm/C to 12 ppm/C (12/4/3).

The eight best-ranked candidates that meet every row in these runs then run the
specification's start-up bench (benches/startup.sp, both ramps), one run per
candidate and corner. At tt, some candidates crawl through their 1 ms ramp near VDD
= 0.4 V for over ten minutes (design review R23). A start-up run therefore stops
after 20000 time points, and a stopped run counts as a missed start-up even when
both ramps were inside 1 % at the stop, because nothing shows that they stay there.

The start-up bench also runs at fs_cold and sf_hot, which the predictions leave out, because
fs_cold is where the extracted layout starts slowest. The sweep simulates the schematic, and
the extracted layout has started up to a fifth slower at the cold corners (design review R32),
so every start-up margin gives up 20 % (startup_guard in spec.tcl) before points are compared.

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
corners. Inside that range the 42 candidates simulated by the sweep of the previous sizes miss by
+2 % to +24 % at tt, -17 % to +42 % at ss_cold and +1 % to +19 % at ff_hot. The
largest misses are points with only two or three segments in M2, which the range
does not yet exclude.

The chosen point
----------------

``make sizes`` ran the sweep on this machine's eight cores in 543 s: 433 s for the
points, of which 307 s went to the start-up runs, and about 110 s for the trim. It made 197 points, the 150 of K,
mirror length and pair size and 47 siblings, and 24 met every row. The most common
misses in simulation were the VREF TC and the VREF line sensitivity at ff_hot. The line
sensitivity at ff_hot misses for most points with eight-segment mirrors or a doubled
pair, so the lowest sigmas of the sweep are not reachable with these devices (design
review R27). No point meets the design budgets. The sweep chose K = 4.5 (M8 27 units,
M9 six), stacks of 5, 4 and 2 segments and mirrors of four segments: the fastest
start-up of the slowest sample among the points that meet every row. With the
comparator start-up and the guard, its smallest margin is 1.4 %, on the start-up at
fs_cold. Q is 7.7 %, outside the dissertation's range, because the lower gain that
matching needs takes i_f1 down to 2.1 and G1 up to 2.6. The trim (doc/trim.rst) then
went on M2, which grows from 4 to 5 segments, 2 fixed and 3 bridged by the units MT3 to
MT0 through the switches MW3 to MW0. The i_f column is predicted at the nominal code.

======  =============  ======  ======  ========  =====  =======
Device  Model          W (um)  L (um)  Segments  Units  i_f
======  =============  ======  ======  ========  =====  =======
M1      nfet_01v8_lvt  0.5     10      5         1      2.61
M2      nfet_01v8_lvt  0.5     10      5         1      6.49
M3      nfet_01v8_lvt  0.5     10      2         1      9.63
M8      nfet_01v8_lvt  1       8       1         27     0.00743
M9      nfet_01v8_lvt  1       8       1         6      0.0334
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
MSI1    pfet_01v8_lvt  0.42    8       1         1      -
MSI2    pfet_01v8_lvt  0.42    8       1         1      -
MSC1    pfet_01v8_lvt  0.42    8       1         1      -
MSC2    pfet_01v8_lvt  0.42    8       1         1      -
MSP     pfet_01v8_lvt  0.5     20      1         1      -
MSF     nfet_01v8_lvt  0.42    0.5     1         1      -
CS      cap_mim_m3_1   4       4       1         1      -
MT3     nfet_01v8_lvt  0.5     10      5         1      -
MT2     nfet_01v8_lvt  0.5     10      10        1      -
MT1     nfet_01v8_lvt  0.5     10      20        1      -
MT0     nfet_01v8_lvt  0.5     10      40        1      -
MW3     nfet_01v8_lvt  0.42    1       1         1      -
MW2     nfet_01v8_lvt  0.42    1       1         1      -
MW1     nfet_01v8_lvt  0.42    1       1         1      -
MW0     nfet_01v8_lvt  0.42    1       1         1      -
======  =============  ======  ======  ========  =====  =======

The table is written by the sweep (build/sweep/sizes.rst), and the test
sizing-doc-generated holds this copy to it. i_f is predicted at tt and 27 C.

The front
---------

The simulated points that ran the start-up show the contradiction. The sigma is the
worst of the three corners from the simulated shifts, and the slowest sample's t99 is
t99 at ss_cold times exp(2.25 sigma ln IREF):

=====  ====  ========  =====  =====  ==========  ===========  =====================
Point  K     Mirrors   M8:M9  sigma  sigma       t99 ss_cold  slowest sample
                                     ln IREF     (us)         (us)
=====  ====  ========  =====  =====  ==========  ===========  =====================
62     4.5   4 x 20    27:6   2.48   0.288       1618         3097 (chosen)
174    4.5   4 x 20    27:6   2.60   0.289       1688         3241 (k3 = 4)
175    4.5   4 x 20    54:12  2.29   0.258       2176         3891
194    5.75  4 x 20    46:8   1.99   0.220       1947         3198, crawls at tt
185    5     4 x 20    50:10  1.98   0.220       2196         3606, crawls at tt
=====  ====  ========  =====  =====  ==========  ===========  =====================

The best point of each kind is therefore point 62 for the least sigma within the
start-up row (2.48 % at ss_cold, 1618 us), and there is none within the sigma
budget. Going from 2.5 % to 2.0 % costs 330 us to 580 us of start-up at ss_cold,
and the slowest sample needs 3100 us at best. The
predicted split of point 62 at ss_cold is 9.3 mV from the mirrors, 4.7 mV from the
pair and 4.3 mV from the stack, of 11.3 mV, and 0.18 of the 0.22 sigma of ln IREF
comes from the mirrors. The mirrors hold PG's capacitance and most of the sigma, so
the front calls for mirrors whose ratio is set by strongly inverted, source-
degenerated devices with their gates on a rail, which lower gm/I_D of the matched
pair without loading PG (design review R25). That change is not built yet.

Against the mismatch runs
-------------------------

``make check`` runs 40 seeded samples of the op bench on the schematic netlist and
on the extracted layout at tt and ss_cold (``tclsh tool/olive.tcl mc``), and the
tests sigma-* and tau-* (tests/matching.test) hold the predictions in sizes.tcl to
them. The time constant
is measured on the last decade of IREF's approach in a 10 us ramp
(tests/cases/decay.sp), from its last fall below 10 % to its last fall below 1 %.

==================  ========  =========  ===================  ===================
Figure              Corner    Predicted  Schematic (error)    Extracted (error)
==================  ========  =========  ===================  ===================
sigma of VREF       tt        1.73 %     2.24 % (-23 %)       1.56 % (+11 %)
sigma of VREF       ss_cold   2.06 %     3.11 % (-34 %)       2.15 % (-4 %)
sigma of ln IREF    tt        0.139      0.181 (-23 %)        0.128 (+9 %)
sigma of ln IREF    ss_cold   0.224      0.366 (-39 %)        0.256 (-13 %)
slow time constant  tt        144 us     196 us (-26 %)       not run
slow time constant  ss_cold   204 us     375 us (-46 %)       not run
==================  ========  =========  ===================  ===================

The bands are 25 % for the sigmas and 30 % for the time constant. All four sigmas
of the extracted layout and the tt figures of the schematic are inside, and the
ss_cold figures of the schematic are listed misses (design review R26). The two
netlists hold the same 72 devices and the same seeds, but the seeds fall on the
devices in netlist order, so the two runs are different draws of 40 samples. The review
of the resize (design review R28) ran 120 samples at ss_cold and got 2.78 % on the
schematic and 2.57 % on the extracted layout, so the prediction is 20 % to 26 % low
there, and the 40-sample runs are wide. The corners share their draws, so the
second corner is not a second witness.
The simulated shifts give 2.48 % at ss_cold, between the two runs. On the previous sizes
(K = 2.5) the
loop model's gain d ln IREF / d ln K was 3.9 against 4.7 from a 1 % injection into
NG in simulation, and its slow time constant 107 us against 150 us from a kick on PG,
so the model's loop is still too far from unity gain.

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
IREF (nA)  2.798 / 2.544 (+10.0 %)       1.162 / 1.191 (-2.4 %)        4.425 / 3.936 (+12.4 %)
VREF (V)   0.5244 / 0.5215 (+0.5 %)      0.5467 / 0.5468 (-0.0 %)      0.4988 / 0.4966 (+0.4 %)
i_f1       2.133 / 1.938 (+10.1 %)       2.106 / 2.158 (-2.4 %)        2.148 / 1.906 (+12.7 %)
i_f2       5.545 / 5.031 (+10.2 %)       5.475 / 5.598 (-2.2 %)        5.584 / 4.944 (+12.9 %)
i_f3       8.104 / 7.353 (+10.2 %)       8.002 / 8.181 (-2.2 %)        8.161 / 7.228 (+12.9 %)
i_f8       0.00607 / 0.00549 (+10.5 %)   0.00574 / 0.00585 (-1.9 %)    0.00640 / 0.00564 (+13.4 %)
i_f9       0.0273 / 0.0248 (+10.0 %)     0.0258 / 0.0264 (-2.3 %)      0.0288 / 0.0256 (+12.3 %)
=========  ============================  ============================  ============================

Every figure is within the specification's 20 %; the worst is i_f8 at ff_hot,
13.4 % high. The tests agree-CORNER-FIGURE (tests/agreement.test) fail at 20.5 %
either way.

Line and temperature at tt
--------------------------

The same run compares the predicted sensitivities with the line and temperature
sweeps at tt. No limit is set, but the tests sense-tt-FIGURE fail on a wrong sign or
a ratio outside 0.5 to 2:

==========================  =========  =========  =====
Figure at tt                Predicted  Simulated  Ratio
==========================  =========  =========  =====
VREF line (%/V)             0.094      0.413      0.23
IREF line (%/V)             0.76       3.39       0.23
VREF TC, box (ppm/C)        27.7       109        0.25
IREF TC, box (ppm/C)        8140       6710       1.21
VREF end-point slope        +0.9       -109       -0.01
IREF end-point slope        +8140      +6710      1.21
==========================  =========  =========  =====

Four of the six miss and are listed in signoff/pending (design review R20 and R21).
The line sensitivities come out at about a quarter of the simulated ones, even with
the pair's source coefficient in the model. On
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
on the extracted layout is 110 ppm/C at sf_hot against 41 ppm/C (ff_hot) for the
first slice. It still meets the specification's 150 ppm/C.

The fault of the sizing
-----------------------

tests/faults/scm_lower_length_doubled.patch doubles the segment length of M2 in
sizes.tcl. The sign-off applies it to a copy, rebuilds the schematic, the netlist
and the layout, and the reference current falls to 0.053 nA to 0.28 nA at the five
corners, so the fault is caught (``signoff run signoff/olive_ref.toml``, check
faults). With K = 4.5 and G1 = 2.6, doubling L2 takes G1 to 4.2, just below K,
where the loop has almost no current left. The patch names the committed sizes
line for line, so it has to be made again whenever the sweep chooses other sizes.

Run time
--------

``make sweep-timing`` runs the same sweep twice, with the batches and with one
ngspice run per candidate and corner (the naive flow), at most eight runs at a time
on this machine's eight cores. The figures below are from the sweep of the previous
sizes, K alone from 2 to 6, before the mirror lengths, the pair sizes and the
simulated shifts were added; it has not been run again since. Both modes simulated
the same 42 candidates, the first points and their siblings:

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

===========================  ==============  ==========  ===============================
Row                          Worst           Corner      Previous sizes (worst, corner)
===========================  ==============  ==========  ===============================
supply current               17.26 nA        ff_hot      15.24 nA, ff_hot
reference current            1.202 nA        ss_cold     1.131 nA, ss_cold
VREF line sensitivity        0.720 %/V       ff_hot      0.650 %/V, ff_hot
IREF line sensitivity        5.78 %/V        fs_cold     6.59 %/V, fs_cold
VREF TC                      109.7 ppm/C     sf_hot      100.6 ppm/C, sf_hot
start-up time                1899 us         fs_cold     1496 us, ss_cold
area                         11622 um2       -           7910 um2
design_vref_sigma            2.15 %          ss_cold     not run (4.2 % at tt on the
                                                         schematic, 40 samples)
design_startup_mismatch      4808 us         ss_cold     not run
===========================  ==============  ==========  ===============================

Every row of the specification is still met, with the start-up at fs_cold 5 % inside
its limit. DRC and LVS are clean. Our two rows are not met and are listed with these
figures in signoff/pending. The sigma of VREF is 1.32 % to 2.15 % over the five
corners, and 54 of the 80 start-up samples at ss_cold and fs_cold take longer than
2000 us. The layout needed one change: with M3 and M2 together longer than M1, the
check that M2 ends under M1's N1 contact compared two equal coordinates and failed on
rounding, and it now allows 1 nm.
