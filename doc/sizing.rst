Sizing of olive_ref by the tool
===============================

The second step of the tool replaces the hand sizing of doc/first_sizing.rst.
``tclsh tool/olive.tcl sweep`` (``make sweep``) sizes the self-cascode core and the
M8/M9 pair for 5 values of K from 3.5 to 5.5. Each K comes with mirrors of two or four
segments of 1 um or 2 um by 20 um, the pair at one or two times its least size,
degeneration stacks of 2, 4 or 8 segments, an output ratio 1/r of 1 or 1/2 and two
sizes of M8C, 480 points in all. The sweep predicts every point at tt, ss_cold and
ff_hot from the ACM parameters of the extraction, checks the headroom of the best
predicted in a batched op at 1.0 V, simulates the best of those that keep it, and
writes the best one as build/sweep/sizes.tcl.
``make sizes`` copies it to design/olive_ref/sizes.tcl, which the schematic
generator and the layout script read, and the sign-off holds the two equal.
``tclsh tool/olive.tcl size --k K`` prints one point.

The base conditions are in the ``sizing`` section of design/olive_ref/spec.tcl: the
IREF window at tt (2 nA to 3 nA, the architecture's target), at most 40 segments a
stack, N = M = 1, the supplies of the benches and the devices that the sweep does not
size (the cascodes, the PC bias and the start-up). The limits come from the
specification table, signoff/olive_ref.limits.toml.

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
PG and D8 at 1.0 V   PG one V_SG6 and the degeneration's drop below VDD, M8C's
                      source one V_GS below VREF; the headroom itself is
                      simulated (see "Degeneration, headroom and the core
                      current")
VREF and ln IREF      every matched device's V_T sigma through the loop model,
sigma                 see "Mismatch and the slow time constant"
slow time constant    the slowest eigenvalue of the loop model with the gate
and t99               capacitances on PG, NG and VREF, t99 = ln 100 of them
area                  gate area times 9.66, the ratio of the first slice
====================  ===========================================================

A point is infeasible when no counts fit, when G2 is not above G1, when i_f1 to
i_f3 leave the model's range of 2 to 20, when i_f8 or i_f9 exceed 0.04, when a
predicted row is missed, or when its simulated headroom is short. The predicted rows are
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
M8, M9, M6, M7, M4 and M11, and the degeneration stacks RD6, RD7, RD4 and RD11).
Each device's V_T sigma is A_VT over the square root of its whole gate area, and its
sensitivity is one Newton step of the settled loop when its V_T rises by 1 mV. A
stack or pair device shifts its own V_T in the model. A mirror device moves the
ratios it takes part in by its own gm/I_D, from the primary fit at its own inversion
level, over 1 + g_ms R, with g_ms = n g_m and n from the gm/ID fit. Its degeneration
stack moves them by 1/V_ov times g_ms R / (1 + g_ms R), with V_ov the supply less the
PMOS V_T0. In the loop itself the mirror current solves I = I_S F^-1((V_P - I R)/U_T),
so the same 1 + g_ms R divides the mirror's transconductance in the slow time
constant. The slow time constant is the eigenvalue of C^-1 dI/dV nearest zero,
with the gate capacitances of the devices on each node and the 1 pF load on VREF.
PC is a separate pole of MBP's gm and is far faster (7 us at tt).

A budget that a point misses does not make it infeasible, because no point of the
present core meets all three (see "The front"). Every simulated point also gets a
simulated sigma: each matched device of every candidate in the batch gets its V_T
1 mV up with ``alter`` on delvto, one op per device, and the shifts are added with
the same V_T sigmas. The same shifts without the mirror devices and their stacks give
the sigma that ideal mirrors would leave. The start-up bench then runs on six points,
three of the least simulated sigma and three of the fastest predicted start-up of the
slowest sample, and the sweep chooses among the points that meet every row of the
specification. Those that meet both budgets come first, then those whose slowest
sample starts within 2000 us, then the rest. Within each, the point whose trim, chosen
from the predictions alone, leaves the least spread uncovered wins, because the
specification's trimmed VREF error follows it, and then the least simulated sigma.

Degeneration, headroom and the core current
-------------------------------------------

Each PMOS mirror device (M4, M6, M7, M11) and the PC bias MBP sit on a degeneration
stack (RD4, RD6, RD7, RD11, RDB) of 0.42 um by 20 um pfet_01v8_lvt segments, every gate
on VSS, so that each segment is a strongly inverted triode device. MBP carries the same
stack as the mirrors, so PC follows the mirrors' drop instead of taking it out of their
V_SD (design review R44). ``tclsh tool/olive.tcl degeneration`` (part of ``make acm``)
simulates one segment at V_SD = 50 mV over the five processes, -40 C to 85 C and 1.0 V
to 1.8 V: 2.42 MOhm at ss, -40 C, 1.0 V, 1.08 MOhm at tt, 27 C, 1.2 V, 0.48 MOhm at ff,
85 C, 1.8 V and 2.11 MOhm at sf, 85 C, 1.0 V. The current is highest at the hot corners
and the resistance falls only to 0.87 of its ss_cold value at sf_hot, so the drop peaks
there at 1.0 V.

M11 and RD11 are r times as long as M6 and RD6, so IOUT carries the core branch over r
while the drop of RD11 equals the others'. The core's IREF window of 2 nA to 3 nA at tt
then applies to IOUT, and the core runs r times higher, which shortens the loop's slow
mode and leaves room for gate area. The supply current is about (4 + 1/r) times the core
branch, which the supply row holds at the trim's worst code.

The headroom at 1.0 V is taken from simulation, because the tool's PG came out 0.2 V
high against the schematic's op on the previous sizes (design review R47). The best 120
predicted points, and the siblings of the simulated ones, run an op at 1.0 V at ss_cold, fs_cold, sf_hot and at ff with 85 C,
eight candidates to a deck, and a point where M8C, M8, a mirror device or a cascode has
less than 4 U_T of V_DS is rejected. On the sweep that chose the present sizes, 115 of
the 140 points checked failed it, most often M6 or M6C at ff, 85 C (56), where M6 and M6C
share the V_SG of M6, M4 at sf_hot (26) and M8 at ss_cold (9). M8C's size is a
choice of the sweep, 4/4 or 1/4, which moves D8 by about 55 mV. The chosen point keeps
121 mV on M4 at ss_cold, 109 mV on M4 at fs_cold (80 mV needed at -40 C), 142 mV on M4
at sf_hot and 129 mV on M6 at ff, 85 C (123 mV needed at 85 C).

``make review`` prints the op of the schematic at sf_hot and 1.0 V
(review/headroom.sp). For the present sizes it gives 21 mV across RD6, RD7 and RD4,
22 mV across RD11 and 3 mV across RDB, 185 mV of V_DS on M8C and 190 mV on M8, and
143 mV to 168 mV of V_SD on the mirrors. The sweep chose two segments, the fewest it
offers, so the degeneration of the present sizes is light: the model's g_ms R is 0.24 at
ss_cold and 0.18 at tt, and about 0.5 at the hot corners.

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

``tclsh tool/olive.tcl sweep --jobs 8`` ran on this machine's eight cores in 609 s: about
65 s to predict the 240 points, 151 s of ngspice for the headroom of the best 120, 57 s
for the operating points, sweeps and simulated shifts of 20 points and their siblings,
322 s for the start-up runs of six, and the rest for the trim. 142 points passed the
predictions and 25 of the 140 checked kept their headroom. No point meets the design
budgets. The sweep chose K = 3.5 (M8 35 units, M9 10), stacks of 6, 4 and 1 segments,
mirrors of two 1 um by 20 um segments on two-segment degeneration stacks, r = 2 and M8C
4/4. Of the points that meet every row, it is the only kind whose slowest sample starts
within 2000 us (1945 us from the simulated t99 and sigma of ln IREF). Its smallest margin
is 14.0 %, on the start-up at ff_hot. The core branch carries 4.0 nA at tt and IOUT half
of it. The trim (doc/trim.rst) then went on M2, 2 fixed and 2 bridged segments, units of
4 to 32 segments, nominal code 13. Four-segment mirrors are not offered (design review
R51). The i_f column is predicted at the nominal code.

======  =============  ======  ======  ========  =====  ======
Device  Model          W (um)  L (um)  Segments  Units  i_f
======  =============  ======  ======  ========  =====  ======
M1      nfet_01v8_lvt  0.5     10      6         1      3.66
M2      nfet_01v8_lvt  0.5     10      4         1      7.45
M3      nfet_01v8_lvt  0.5     10      1         1      9.29
M8      nfet_01v8_lvt  1       8       1         35     0.0067
M9      nfet_01v8_lvt  1       8       1         10     0.0235
M8C     nfet_01v8_lvt  4       4       1         1      -
M6      pfet_01v8_lvt  1       20      2         1      -
M7      pfet_01v8_lvt  1       20      2         1      -
M4      pfet_01v8_lvt  1       20      2         1      -
M11     pfet_01v8_lvt  1       20      4         1      -
M6C     pfet_01v8_lvt  4       2       1         1      -
M7C     pfet_01v8_lvt  4       2       1         1      -
M4C     pfet_01v8_lvt  4       2       1         1      -
M11C    pfet_01v8_lvt  4       2       1         1      -
RD6     pfet_01v8_lvt  0.42    20      2         1      -
RD7     pfet_01v8_lvt  0.42    20      2         1      -
RD4     pfet_01v8_lvt  0.42    20      2         1      -
RD11    pfet_01v8_lvt  0.42    20      4         1      -
RDB     pfet_01v8_lvt  0.42    20      2         1      -
MBN     nfet_01v8_lvt  1       8       1         1      -
MBP     pfet_01v8_lvt  0.42    20      2         1      -
MSI1    pfet_01v8_lvt  0.42    8       1         1      -
MSI2    pfet_01v8_lvt  0.42    8       1         1      -
MSC1    pfet_01v8_lvt  0.42    8       1         1      -
MSC2    pfet_01v8_lvt  0.42    16      1         1      -
MSP     pfet_01v8_lvt  1       20      1         1      -
MSF     nfet_01v8_lvt  0.42    0.5     1         1      -
CS      cap_mim_m3_1   3.5     3.5     1         1      -
MT3     nfet_01v8_lvt  0.5     10      4         1      -
MT2     nfet_01v8_lvt  0.5     10      8         1      -
MT1     nfet_01v8_lvt  0.5     10      16        1      -
MT0     nfet_01v8_lvt  0.5     10      32        1      -
MW3     nfet_01v8_lvt  0.42    1       1         1      -
MW2     nfet_01v8_lvt  0.42    1       1         1      -
MW1     nfet_01v8_lvt  0.42    1       1         1      -
MW0     nfet_01v8_lvt  0.42    1       1         1      -
======  =============  ======  ======  ========  =====  ======

The table is written by the sweep (build/sweep/sizes.rst), and the test
sizing-doc-generated holds this copy to it. i_f is predicted at tt and 27 C.

The front
---------

The points whose start-up was simulated, reduced to those that no other beats in both
the worst simulated sigma of VREF and the slowest sample's t99 (t99 at ss_cold times
exp(2.25 sigma ln IREF)), with the sigma that ideal mirrors would leave at ss_cold and the
spread that the trim, chosen from the predictions, leaves uncovered (build/sweep/front.rst
of the same run):

=====  ====  ===================  ===========  =  ===  ==========  ==============  ==========================  ================  ===================  ===================================================================================================================================================================================================================================================
Point  K     Mirror (series x W)  RD segments  r  M8C  Pair scale  Sigma VREF (%)  Ideal mirrors, ss_cold (%)  Slowest t99 (us)  Trim shortfall (mV)  Binding
=====  ====  ===================  ===========  =  ===  ==========  ==============  ==========================  ================  ===================  ===================================================================================================================================================================================================================================================
26     3.50  2 x 2                2            2  4/4  1           1.94            1.47                        3714              93.7                 tt: simulated sigma VREF 1.54 %; ss_cold: simulated sigma VREF 1.94 %; ff_hot: simulated sigma VREF 1.39 %; ss_cold: simulated sigma ln IREF 0.205; ss_cold: simulated t99 of the slowest sample 3714 us; simulated: row startup_time ff_hot missed
2      3.50  2 x 1                2            2  4/4  1           2.22            1.48                        1945              102.9                tt: simulated sigma VREF 1.68 %; ss_cold: simulated sigma VREF 2.22 %; ff_hot: simulated sigma VREF 1.44 %; ss_cold: simulated sigma ln IREF 0.232
=====  ====  ===================  ===========  =  ===  ==========  ==============  ==========================  ================  ===================  ===================================================================================================================================================================================================================================================

Going from 2.22 % to 1.94 % doubles the slowest sample's start-up, from 1945 us to
3714 us, and the wider mirrors of point 26 also miss the specification's start-up at
ff_hot on the 1 ms ramp. On the sweep that still offered four-segment mirrors, the two
K = 5.5 points of its front reached 1.71 % and 1.77 % but settled 4375 us and 4531 us after
VDD reached 1.0 V on that ramp, because the injectors let go while the supply is still low
and the slow mode takes the rest (design review R29). With ideal mirrors the pair and the
stack leave 1.48 % at ss_cold on the chosen point, and no simulated point came under
1.24 % (design review R46). The chosen point misses the sigma budget on the mirrors, and
its trim leaves the most spread uncovered at the hot corners, which the trimmed VREF error
shows (doc/trim.rst).

Against the mismatch runs
-------------------------

``make check`` runs 40 seeded samples of the op bench on the schematic netlist and
on the extracted layout at tt and ss_cold (``tclsh tool/olive.tcl mc``), and the
tests sigma-* and tau-* (tests/matching.test) hold the predictions in sizes.tcl to
them. The table is from the sizes before the degeneration (K = 4.5) and was not made
again; the tests run on the present sizes in every ``make test``. The time constant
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
simulated, from ``make agree`` on an earlier sizing; the tests run on the present
sizes in every ``make test``, and this table was not made again:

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
simulated shifts were added. It was not run on the present sweep, with its headroom op,
because it runs the whole sweep twice. Both modes simulated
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

``signoff run signoff/olive_ref.toml`` on the present sizes, worst corner of each row
(report.json of that run):

===========================  ==============  ==========  ===============================
Row                          Worst           Corner      Previous sizes (worst, corner)
===========================  ==============  ==========  ===============================
supply current               23.18 nA        ff_hot      28.1 nA, ff_hot
reference current            1.091 nA        ss_cold     1.69 nA, ss_cold
VREF line sensitivity        0.545 %/V       ff_hot      0.75 %/V, ff_hot
IREF line sensitivity        4.71 %/V        ss_cold     5.48 %/V, fs_cold
VREF TC                      124.7 ppm/C     sf_hot      87.5 ppm/C, sf_hot
start-up time                1364 us         ss_cold     1832 us, fs_cold
area                         22155 um2       -           15233 um2
design_startup_leakage       -0.233 %        ff_hot      0.033 %
design_vref_sigma            2.66 %          ss_cold     1.97 %, ss_cold
design_startup_mismatch      5517 us         ss_cold     3609 us
trimmed VREF error           91 of 200       sf_hot      38 of 200
===========================  ==============  ==========  ===============================

Every row of the specification that was met is still met, and DRC and LVS are clean. The
area of 22155 um2 is under the specification's 0.03 mm2. The budget rows and the trimmed
VREF error are listed with these figures in signoff/pending.

Attempts at the design budgets
------------------------------

Each attempt is a design change signed off on the extracted layout. The figures are the
sigma of VREF at ss_cold, the start-up samples above 2000 us out of 80 at ss_cold and
fs_cold, and the trimmed samples above 1 % out of 200.

===  ==============================================  ======  ==========  ==========
#    Design                                          Sigma   Start-up    Trimmed
===  ==============================================  ======  ==========  ==========
0    previous sizes: K = 4.5, mirrors 4 x 0.5/20,    1.97 %  28 (3609    38
     no degeneration, r = 1                                  us)
1    K = 3.5, mirrors 2 x 1/20 on two-segment        2.55 %  19 (6000    90
     stacks, r = 2 (design review R50)                       us)
2    K = 4.5, mirrors 4 x 1/20 on two-segment        3.51 %  80 (6000    197
     stacks, r = 2, trim on M1 (R51)                         us)
3    as 1, MSC2 0.42/16 (present sizes)              2.66 %  25 (5517    91
                                                             us)
===  ==============================================  ======  ==========  ==========

The previous sizes do not keep 4 U_T on M8C at 1.0 V (79 mV at ss_cold and 86 mV at
sf_hot on the schematic), so the sweep no longer offers them. Attempts 1 and 3 differ
only in the compensator MSC2, and attempt 2 also missed four rows of the specification.
No attempt meets either budget, and they stay listed with their best figures. The lever
left is the start-up: the points of the front with lower sigma miss the start-up row on
the 1 ms ramp at ff_hot, which the start-up circuit of design review R29 sets.
