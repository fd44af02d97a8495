Design review
=============

This table carries the findings of the review of the architecture (the olive-bias
design review, R1 to R9) and the cases found since. The start-up of this slice, the
cascode gate of M8C taken from VREF and the PC bias were not in the plan; they were
put through a second pass after they were built, working only from the
requirements and the change, with 348 ngspice runs on the extracted layout. Its
decks were not kept in the project; R13 to R17 come from it, and the project's own
decks repeat the failing cases. Each row gives the failing case,
its severity, the fix or the reason there is none, and the test or run that covers
it. Figures name the run that made them. ``make review`` repeats the review runs on
the schematic netlist; the sign-off figures come from ``signoff run
signoff/olive_ref.toml``.

R36 to R40 come from a review of the trim before its sign-off, run on the schematic netlist of
the first trim design (M2 carrying the units) by a reviewer who had no part in it, from the
requirements and the change alone, with over 250 ngspice runs whose decks were not kept in
the project. It found no failure in the switches' off-state leakage (2.4 pA per switch at
ff_hot against 284 pA in the smallest unit when on), in the order of the steps (none went
backwards in 200 samples), in the search (the chosen code was the nearest of the 16 on all 200
samples) or in the wiring, and a reversed bit order failed the 1 % limit on 8 of 9 runs at tt.
The sweep's later rounds (R34, R42) came back to the same design, so the review ran on the
design that is signed off.

R43 to R47 answer the third review round of the plan ("Design review of the olive-bias plan",
section "Third round", D1 to D5), which reviewed the degenerated mirrors and the core
current apart from IREF before they were built. R48 to R51 were found while the change was
built, by the sweep's own headroom check, its start-up runs and the sign-off.

R52 to R54 come from the first mismatch campaign (doc/mismatch_yield.rst, 200 samples at tt and
ss_cold) and from the PSRR bench (doc/psrr.rst). The cause in R52 was found by a probe of the
campaign's own sample decks, which replayed each sample's V_T shifts one device at a time on the
nominal deck; its decks were not kept in the project.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The uncascoded core moves with VDD: M8's drain follows the supply and the
       self-cascode multiplies the error in K I9/I8 by its gain. The review saw
       17.6 %/V on VREF and 144 %/V on IREF at tt. Our uncascoded variant of the
       first sizing (``review/uncascoded.tcl``, ``make review``) gives 12.0 %/V
       and 91 %/V at tt, 11.1 %/V and 64 %/V at ff with 1.8 V and 85 C, and a
       VREF TC of 107 ppm/C and 246 ppm/C, so the case holds.
     - high
     - NMOS cascode M8C with its gate on VREF, low-voltage PMOS cascodes on every
       mirror, biased by MBN and MBP. The same runs on the cascoded schematic give
       0.30 %/V and 2.3 %/V at tt, 0.25 %/V and 1.5 %/V at ff, 85 C, and
       20 ppm/C and 38 ppm/C.
     - ``make review``; line and temp benches in the sign-off at all five
       corners. The tool's prediction of the line sensitivities and the TC is
       compared with the line and temperature sweeps at tt by the tests
       sense-tt-FIGURE (doc/sizing.rst); four of six miss (R20, R21).
   * - R2
     - 2/20 mirrors give 2.7 % to 6 % sigma on VREF through the gain of the
       self-cascode.
     - high
     - The earlier prediction left out the stack and took the kit's coefficient
       as one for a pair of devices, and 40 samples of the K = 2.5 sizes on the
       schematic gave 4.2 % at tt against its 1.8 %. The sweep now adds every
       matched device through a loop model with the pair's source coefficient,
       with coefficients measured from 400 kit samples a geometry (5.31 mV um
       and 9.67 mV um), and also simulates each point's shifts. Lowering the
       gain with K = 4.5 and four-segment mirrors took the extracted sigma to
       1.32 % to 2.15 % over the five corners. The 1.3 % budget is not met
       (R25).
     - design_vref_sigma in the sign-off (40 samples, five corners); tests
       sigma-vref-* against 40 samples on the schematic and on the extracted
       layout (``make mc``).
   * - R3
     - A binary width trim of M2 about code 8 cannot reach the spread and breaks
       the 40-segment rule.
     - high
     - Not built in this slice: the trim is sized inside the sweep.
     - The trim issue (olive:trim, olive:calibration).
   * - R4
     - The loop gain near 0.8 makes the slow mode 5 to 10 times C/g_m; the first
       core had not settled after 10 ms with a crude injector.
     - high
     - Start-up injects into VREF and NG from a MIM-held node until the mirrors
       conduct. The PMOS mirror gate area is kept to 20 um2 per device and M8,
       M9 to 8 um2 per unit, because the PG and NG capacitances set the slow
       mode. At ss_cold the schematic starts in 1256 us (10 us ramp) and
       1184 us (1 ms ramp), and a 2 mV kick on VREF decays with 301 us
       (126 us at tt), so t99 is about 4.2 slow time constants. On the
       extracted layout the sign-off gives 1485 us at ss_cold, the worst of the
       five corners, against 2000 us. The resized block (K = 4.5, four-segment
       mirrors, 0.66 pF on PG at tt) starts in 1899 us at fs_cold on the
       extracted layout, and a kick on PG of the K = 2.5 sizes decays with the
       same 150 us (tt) and 311 us (ss_cold) as the last decade of the start-up,
       so PG and the loop gain, not VREF, set the slow mode. The sweep now
       predicts that mode from the node capacitances (R26).
     - ``make review`` (startup bench and ``review/kick.sp`` at ss_cold);
       startup bench in the sign-off at all five corners; tests kick-rc and
       kick-rc-slower hold the kick measurement to an RC of known time constant;
       tests tau-tt and tau-ss_cold against the last decade of a start-up.
   * - R5
     - A bit-reversal fault planted in the schematic writer only breaks LVS.
     - medium
     - Not built in this slice: one trim map in sizes.tcl for schematic and
       layout.
     - The trim issue (fault:trim_bits_reversed).
   * - R6
     - V_T(V_DS) fitted from unsaturated points hides M8's DIBL.
     - medium
     - The extraction fits V_T(V_DS) on saturated sweeps only, at V_DS of 0.2 V
       to 1.2 V, with n and I_SQ held (doc/acm_extraction.rst). At tt and 27 C
       Beta is 8.3 mV/V for the M8/M9 unit and 1.0 mV/V for the mirror segment,
       and the output conductance of M8 is 24.6 %/V alone and 0.17 %/V under
       its cascode (``make acm``).
     - Tests acm-beta-second-reading (Beta against the gate shift at constant
       current) and acm-output-second-simulation (against ngspice's gds/I_D);
       the line prediction comes with the sizing issue.
   * - R7
     - Segments of different length differ by 6 % in I_SQ and 1 mV to 2 mV in
       V_T0. Our first sizing lands 7 % low on IREF and 11 mV high on VREF, from
       the narrow 0.5 um segment against the 2 um estimate (doc/first_sizing.rst).
     - high
     - One segment shape for M1, M2 and M3 (done in the first slice). The
       extraction sweeps that segment, 0.5 um by 10 um, with its source at
       0.1 V at every corner and temperature (``make acm``).
     - Tests sizing-expand and sizing-schematic hold the stacks to the table;
       acm-complete holds the extraction to every device, corner and
       temperature. The predictions stored in sizes.tcl agree with the op bench
       on the schematic within 3.5 % at tt, 11.5 % at ss_cold and 5.3 % at
       ff_hot for IREF, VREF and i_f1 to i_f9 (``make agree``, tests
       agree-CORNER-FIGURE, limit 20 %). The model holds only with the pair
       below i_f = 0.04 and the stack above i_f = 2, which the sweep now
       requires (doc/sizing.rst, "Where the model holds").
   * - R8
     - ``alterparam`` with ``reset`` draws a new mismatch sample.
     - medium
     - Not built in this slice: codes are switched with ``alter``.
     - The calibration issue (olive:calibration).
   * - R9
     - The trim row and its fault may bring CI near 60 minutes.
     - medium
     - One model load per sample, at most six operating points per calibration.
     - The CI log's wall time, read at every landing.
   * - R10
     - Calibration moves IREF and the start-up time away from the nominal code:
       trimming M2 down 28 mV at i_f1 = 3 leaves IREF at 0.64 of its nominal
       value and the slow mode 1.55 times longer, yet every row but the supply
       current and the trim runs at the nominal code.
     - high
     - Not built yet: the op, line and startup benches must also run at the code
       that calibration picks at each process corner, against the same limits.
     - Listed in signoff/pending under olive:trim and olive:calibration.
   * - R11
     - The start-up figure can pass when the block never starts or has not
       settled, if the final values are read at the end of the transient.
     - high
     - The startup bench takes its final values from the operating point at the
       same corner and supply, and a ramp that does not end within 1 % of it is
       given the whole run (6000 us) as its time.
     - Tests startup-end-past-limit, startup-end-under-limit,
       startup-fast-worse and startup-slow-worse on a stand-in block.
   * - R12
     - The plan asks the start-up to work for every ramp from 10 us to 1 ms, but
       the startup bench tries only the two ends. In a draft run, not kept, an
       earlier start-up failed at ff with the 1 ms ramp and passed with 10 us.
     - medium
     - None needed so far: on the extracted layout all 25 runs of five ramps
       (10 us, 30 us, 100 us, 300 us, 1 ms) at the five corners start and end
       within 1 % of the operating point. The slowest is 1500 us at ss, -40 C
       with the 10 us ramp. These runs use the kit's nominal resistor and
       capacitor sections, not the corner's high or low ones.
     - ``make ramps`` (``review/ramp.sp`` on the extracted netlist); tests
       ramp-iref-late, ramp-short, ramp-end-past-limit and ramp-no-length.
   * - R13
     - A short power-off at a cold corner: the block does not restart. SX keeps
       0.25 V to 0.39 V when VDD has gone, because it drains only through MSP
       into the well, and the regular-threshold injectors (about 1.05 V at
       -40 C) no longer conduct on the next ramp. At ss_cold, 10 us off and a
       10 us ramp leave the block off; at fs_cold, 100 us off and a 1 ms ramp
       do the same. The startup bench starts from 0 V with SX discharged, so it
       does not see this. tt, sf_hot and ff_hot restart within 1375 us.
     - high
     - Partly mended. The comparator start-up (doc/startup.rst) has
       low-threshold injectors of 0.42 um by 8 um and a floor on SX, and the
       block no longer stays off: it restarts, but creeps after a 10 us gap at
       ss_cold and after 100 us off with a 1 ms ramp at fs_cold, because the
       injectors let go early (R29). Draft runs of the first slice, not kept,
       had tried a discharge PMOS on SX, short low-threshold injectors (about
       1 nA of leakage at ff, 85 C) and NMOS injectors coupled to VDD.
     - Tests startup-power-cycle-ss-cold and startup-power-cycle-fs-cold
       (``review/supply_drop.sp`` on the extracted netlist), listed as misses;
       startup-power-cycle-tt passes.
   * - R14
     - Once SX is charged the zero-current state is stable. With VDD held and
       the core discharged, all of seven initial states but one stay off for
       20 ms at tt, ss_cold and fs_cold. A dip of VDD to 0.4 V to 0.6 V for 1 ms at the
       cold corners reaches this state or creeps for 2.5 ms to 5 ms; the
       dip is below the 1.0 V of the supply range.
     - high
     - Open. The comparator start-up follows the core's current, but after a
       1 ms dip at ss_cold it lets go with the core at a few percent of IREF, and
       the core creeps (R29).
     - Test startup-dip-ss-cold and the dip cases of the start-up matrix, listed
       as misses.
   * - R15
     - Ramps longer than 1 ms at 85 C: at ff, a 2 ms ramp to 1.0 V lets SX
       follow VDD by leakage before the core can start, and the block starts
       late from its own leakage (7.7 ms in the second pass).
     - medium
     - Mended in part: the floor MSF now holds SX low against MSP's leakage, and
       the 2 ms ramp settles 2182 us after VDD reaches 1.0 V, no longer 7.7 ms.
       It still misses 2000 us, because the injectors let go while VDD is low.
       Every 10 ms ramp at 85 C in the start-up matrix passes.
     - Test startup-ramp-2ms-ff-hot (``review/ramp.sp``), listed as a miss; the
       start-up matrix.
   * - R16
     - The injectors' off-state leakage into VREF and NG.
     - low
     - The low-threshold injectors of the comparator start-up leak far more
       (89.7 pA each at ff, 85 C, 1.3 V), almost all of it channel current: a
       hand estimate of the drain junction gives 49 fA. Matched always-off
       devices on PG and IOUT compensate it, and the leakage bench gives an IREF
       shift of +0.050 % at ff_hot and +0.0002 % at sf_hot, against +7.66 % and
       +0.033 % without them. The first slice's claim that the junction
       dominated was not repeated by this estimate. Under mismatch see R30.
     - Leakage bench in the sign-off (design_startup_leakage at ff_hot and
       sf_hot); ``review/leakage_uncompensated.sh`` in ``make review``.
   * - R17
     - M8C, gated from VREF, keeps M8 saturated everywhere (V_DS8 132 mV to
       212 mV) but is itself down to 82 mV at sf, -40 C, 1.0 V, where IREF moves
       6.4 %/V between 1.0 V and 1.2 V against 4.9 %/V above.
     - low
     - None needed now: the line rows hold at every corner. Worth a wider M8C
       when the mirrors are resized for matching.
     - Line bench in the sign-off.
   * - R18
     - The two fits of the extraction disagree. On every device the gm/ID fit
       gives n 11 % to 20 % and I_SQ 39 % to 74 % below the primary fit at tt
       and 27 C, against 5 % and 10 % asked. The kit's gm/ID peaks near
       i_f = 3e-4 and falls more gently than a constant-n ACM curve, so the
       primary n depends on its window: 1.27 from 0.001 to 0.1, 1.43 from 0.01
       to 20 and 1.44 from 1 to 10 for the stack segment at tt and 27 C.
     - high
     - Open. The fits are right for what they measure (both recover synthetic
       ACM curves to 0.1 %), but no single parameter set describes a device
       from weak to moderate inversion. The sizing step must take each
       device's parameters at the inversion level where it works. It now takes
       the gm/ID fit for the stack and the pair and the primary fit for the
       mirrors, and its agreement test holds within 20 % at tt, ss_cold and
       ff_hot (R7).
     - Tests acm-agree-DEVICE-CORNER (25 cases) and acm-hand-point-primary,
       listed as misses; ``tclsh review/acm_window.tcl tt`` in ``make review``.
   * - R19
     - The gm/ID of pfet_01v8_lvt at -40 C stays between 0.65 and 0.69 of its
       peak from i_f = 1 to 7, so the 2/3 reading lands on a shoulder: I_SQ
       3.8 nA at -40 C against 14.7 nA at 27 C for the mirror segment at tt.
       A one-off run at 2 um width (not kept) showed the same.
     - medium
     - Open. The gm/ID I_SQ of pfet_01v8_lvt must not be used at -40 C. The
       sizing issue takes the mirrors' parameters from a fit at their own
       inversion level.
     - Test acm-agree-mirror-tt and the others of the mirror, listed as
       misses.
   * - R20
     - The predicted line sensitivities at tt are a quarter of the simulated
       ones on the sweep's point (VREF 0.122 %/V against 0.449 %/V, IREF
       0.98 %/V against 3.54 %/V) and five times low at ss_cold. On the first slice at
       tt, V(N1) - V(N2) moves 0.10 mV from 1.0 V to 1.8 V, and M8's
       conductance with the mirror ratio explains 0.06 mV. The M8 and M9 units
       alone at the core's node voltages show I9/I8 moving 0.12 % while I7/I6
       moves 0.03 %, so current outside the mirrors reaches NG or D8 and grows
       with VDD. The start-up injector MSI2 on NG is the likely source.
     - medium
     - Open. The prediction leaves out the injectors' off-state current. It
       goes with the leakage compensation (olive:startup_leakage); the
       ss_cold part is not explained yet. The line rows are judged by
       simulation in the sweep and by the sign-off, so no design rests on
       this prediction.
     - Tests sense-tt-vref_ls and sense-tt-iref_ls, listed as misses.
   * - R21
     - The predicted VREF slope misses by a steady -30 uV/K to -50 uV/K: on
       the first slice +32 ppm/C predicted against -17 ppm/C simulated at tt,
       on the sweep's point +2 ppm/C against -97 ppm/C. The zero-TC level of
       the model is therefore too low, and the chosen point's VREF TC on the
       extracted layout is 101 ppm/C at sf_hot against 41 ppm/C for the first
       slice.
     - medium
     - Open in the model: the extracted V_T0 of the gm/ID fit falls 0.19 mV/K,
       the primary fit's 0.29 mV/K, and neither gives the core's slope. The
       sweep gives every simulated point a sibling whose k3 cancels the
       simulated slope (98 ppm/C to 12 ppm/C at tt on K = 2.5), but its score
       is the smallest margin of any row, so it kept the point with the higher
       TC, which is bound by the line sensitivity. Still inside the
       specification's 150 ppm/C.
     - Tests sense-tt-vref_tc and sense-tt-vref_slope, listed as misses.
   * - R22
     - The plan asked for all candidates of a corner in one ngspice run. ngspice's
       subcircuit expansion grows faster than the instance count: 0.11 s for one
       candidate, 26 s for 24 and about 75 s for 36, against 0.8 s of analysis.
       A sweep that starts from scratch at 1.0 V or -40 C also sent the whole
       deck into gmin stepping.
     - medium
     - Batches of eight candidates flattened to kit devices, the predicted node
       voltages as ``.nodeset``, and every sweep starting at the op's supply
       and temperature (``make sweep-timing``, doc/sizing.rst).
     - ``make sweep-timing``; test sweeps-* on the sweep order.
   * - R23
     - At tt, five of fifteen candidates crawled through the 1 ms ramp of the
       start-up bench near VDD = 0.4 V for over ten minutes, with time steps of
       a few nanoseconds. A chosen point with this behaviour would stall the
       sign-off.
     - medium
     - The sweep runs the start-up bench on the eight best-ranked candidates
       that meet the other rows, stops a run after 20000 time points (12000
       before the mirrors grew) and counts it as not started, even when both
       ramps were inside 1 % at the stop; three of the eight candidates of the
       last sweep stopped at tt. The cause in the
       start-up circuit is not known and goes with the new start-up
       (olive:startup_leakage).
     - Tests startup-read-stopped and startup-read-stopped-early on the reader.
   * - R24
     - The layout placed M3 and M2 side by side under M1 and ended there when
       M3 and M2 were longer than M1. With M3 of one segment the VREF via to
       M8C's gate fell between the M3 and M2 gate bars and broke the metal1
       spacing (KLayout m1.2, Magic met1.2).
     - low
     - M1 moves right when the lower row is longer, and the via lands on the
       gate bar on the same side of the N2 riser as M8C's gate. When M9's units
       reach past the end of M2, N1 runs in metal3 over the N2 line and the
       capacitor keeps 1.4 um of metal3 spacing. DRC and LVS are clean on the
       sweep's point.
     - DRC and LVS in the sign-off.
   * - R25
     - Matching against start-up. No point of the sweep over K (2 to 8), mirror
       length (2, 4, 8 segments) and pair size (one or two times) meets the
       sigma budget and the start-up of the slowest sample together. Of the
       points that ran the start-up, point 62 (chosen) has 2.48 % and 1618 us at
       ss_cold, 175 has 2.29 % and 2176 us, and 194 has 1.99 % and 1947 us but
       crawls at tt; the slowest sample needs 3100 us or more on every one. On
       the extracted layout the chosen block gives 2.15 % at ss_cold and 4808 us
       for the slowest of 80 start-up samples, with 54 over 2000 us.
     - high
     - Taken: a lower self-cascode gain through K = 4.5 (Q 7.7 %, outside the
       dissertation's range) and four-segment mirrors, which halve the sigma of
       the K = 2.5 sizes and keep every row of the specification. The mirrors
       carry 9.3 mV of the predicted 11.3 mV at ss_cold and hold PG's
       capacitance, so the front calls for mirrors set by strongly inverted,
       source-degenerated devices with their gates on a rail, and a higher core
       current. Not built yet; it changes the core and gets its own review first.
     - design_vref_sigma and design_startup_mismatch, listed in signoff/pending
       with these figures; the front in doc/sizing.rst from build/sweep/table.csv.
   * - R26
     - The predictions hold at tt but not at ss_cold on the schematic: sigma
       of VREF 2.06 % against 3.11 % (40 samples), sigma of ln IREF 0.224
       against 0.366, slow time constant 204 us against 375 us. At tt they are
       23 %, 23 % and 26 % low. 40 samples of the extracted layout give 2.15 %
       and 0.256 at ss_cold, inside 25 % of the prediction, so the sigma gap is
       partly the width of a 40-sample estimate. On the K = 2.5 sizes the model's loop gain was 3.9
       against 4.7 from an injection into NG, so the loop sits closer to unity
       gain than the model says; the pair's source coefficient of 0.928 closed a
       third of that gap.
     - medium
     - The sweep takes its choice from the simulated shifts and start-up runs,
       not from the predictions, so the chosen block is judged by simulation.
       The rest of the gap in the loop gain is not found yet.
     - Tests sigma-*-ss_cold and tau-ss_cold, listed misses; sigma-*-extracted.
   * - R27
     - With eight-segment mirrors or a doubled pair, the VREF line sensitivity at
       ff_hot misses 1 %/V on most points of the sweep (29 points), and with
       four-segment mirrors it doubles (0.67 %/V to 1.36 %/V for K = 2.5). These
       are the points with the lowest sigma.
     - medium
     - Found in the review of the resize (R28): the mirrors sit at about
       180 mV of V_SD, near their saturation edge, and from 1.0 V to 1.8 V the
       sources of M7C and M4C rise 16 mV against 11 mV for M6C, whose drain is
       PG. I7/I6 and I4/I6 rise 0.62 % and 0.88 %. Ideal PMOS cascodes take the
       chosen point from 0.72 %/V to 0.13 %/V at ff_hot, two-segment mirrors to
       0.34 %/V, an ideal M8C only to 0.59 %/V. The sweep rejects the points
       that miss by simulation; the chosen point gives 0.72 %/V on the
       extracted layout. The line prediction (R20) leaves this conductance out
       near the saturation edge, which is a likely part of its factor of four.
     - VREF line sensitivity row in the sign-off; the sweep's line runs.
   * - R28
     - Review of the resize (K = 4.5, four-segment mirrors), run on the
       schematic and extracted netlists from the requirements and the change
       alone. Sigma of VREF over 120 samples at ss_cold is 2.78 % (schematic)
       and 2.57 % (extracted), so the 40-sample 2.15 % is partly luck; the split
       is M6 32 %, M9 19 %, M7 18 %, M1 13 %, M2 10 % of the variance, and the
       budget needs all three groups 2.2 times lower. 20 (ss_cold) and 19
       (fs_cold) of 40 start-up samples exceed 2000 us: IREF overshoots about
       6.5 times at the release and then decays with a time constant that scales
       as 1/IREF (1.5 ms for a 0.40 nA sample). Dips to 0 V to 0.6 V at the cold
       corners take 10 ms to 21 ms to recover (820 us to 2225 us on the old
       sizes), and a 1 ms or 3 ms ramp at fs, 85 C, 1.0 V takes 8.9 ms because
       MSP's leakage keeps SX at VDD. Untrimmed, 9 to 14 of 40 samples a corner
       exceed 150 ppm/C, and 3 to 4 of 40 fall under 0.7 nA at the cold corners.
       M8C falls under 4 U_T of V_DS in 6 of 40 samples at ss_cold. No second
       DC solution was found from a zero-current nodeset at 12 cases. Note that
       the start-up bench's two copies draw their own mismatch, so the worst of
       the two ramps of a sample is two devices, not one.
     - high
     - The specification's rows hold at nominal, the start-up at 5 % margin.
       The mismatch start-up and the sigma stay listed (R25). The dips, the hot
       slow ramps and the release overshoot go to the new start-up
       (olive:startup_leakage, R13 to R15); the mismatch TC and IREF wait for the
       trim (olive:trim), whose rows are per sample.
     - The reviewer's decks and logs were not kept in the project; the listed
       start-up misses and design_startup_mismatch cover the start-up cases.
   * - R29
     - Review of the comparator start-up before it was built, run on its schematic
       netlist from the requirements and the change alone (about 360 event runs at the
       five processes, three temperatures and both supplies, 12 seeded mismatch samples
       at ss and fs, -40 C, and DC searches from three nodesets at 30 conditions). It found
       no second stable state and 10 failing events against 30 for the first slice's
       start-up. At 1.0 V, 1 ms dips to 0.3 V to 0.7 V at -40 C and 27 C (ss, sf, tt) and a
       10 us gap at sf, -40 C settle in 2180 us to 8642 us. During the event MSP drains SX
       to the dip's level, so SX starts at 0.44 V to 0.54 V on the return, the injectors
       have only about 0.5 V of drive, and MSP releases them with IREF near 5 %, from where
       the core creeps. On the extracted layout the matrix shows the same cases.
     - high
     - Open. Draft runs on the extracted layout, not kept, tried injectors three times
       wider, injectors of half the length and a copy of one half or one quarter of the
       current in MSP. The first two left the creep, and the slower release pushed the 10 us
       ramp at ss, -40 C to 2054 us and 2181 us, past the specification's start-up row.
       A start-up that tells a creeping core from a running one needs a floor current that
       tracks IREF, which no device of the kit gives without a reference of its own.
     - The start-up matrix (``make startup-matrix``, tests startup-matrix-*); the failing
       cases are listed misses, with startup-power-cycle-ss-cold and startup-dip-ss-cold.
   * - R30
     - The leakage compensation rests on large terms cancelling. At ff_hot the leakage of
       MSI2 alone moves IREF by -7.3 % and that of MSC1 by +9.8 %; the 0.42 um by 8 um
       devices have about 6 mV of V_T sigma, about 14 % in leakage. In 20 seeded samples
       (gmin 1e-15) the shift has a sigma of 1.3 % at ff_hot, 10 of 20 samples exceed 1 %
       (worst -2.4 %), and at fs, 85 C, 1.8 V the sigma is 4.4 %. sf_hot stays within
       0.01 %.
     - high
     - Open. design_startup_leakage judges the nominal sample, which holds. Less leakage per
       device (longer injectors) weakens their drive at -40 C, which R29 already lacks.
     - The review's runs only; the leakage bench refuses a mismatch sample, because removing
       four devices changes the other devices' draws.
   * - R31
     - The floor MSF of 0.42 um by 4 um leaked 3.9 to 229 times less than MSP's off state at
       85 C, so it did not hold SX, and on one candidate of the sweep it left the start-up
       bench's operating point at ss_cold unsolved (gmin and source stepping failed).
     - medium
     - MSF is 0.42 um by 0.5 um. It carries 20 pA to 27 pA at 85 C and 1.8 V in operation,
       and the same candidate's operating point converges. Its off-state current against
       MSP's at 85 C was not measured again.
     - Sign-off benches at the five corners and 40 mismatch samples; the sweep's start-up
       runs.
   * - R32
     - Release overshoot on a 10 us ramp at 1.0 V: IREF reaches 380 % (ss, -40 C) and 591 %
       (fs, -40 C) of its final value against 198 % and 264 % for the first slice, because
       the injectors are low-threshold devices with the full supply on their gates and CS
       held them on for 12 us at tt. On the extracted layout the specification's start-up
       row rose to 2020 us at fs_cold.
     - high
     - CS is sized for 1.5 us (a 4 um square at the chosen point), and the sweep runs the
       start-up bench at fs_cold and sf_hot too. The sweep simulates the schematic, and the
       extracted layout started up to a fifth slower at the cold corners, so the sweep's
       start-up margins give up 20 % before a point can win.
     - Start-up row in the sign-off at the five corners; tests startup-score-* and
       startup-sizing-*.
   * - R33
     - The designer's event runs used ngspice's default gmin of 1e-12, which moves the
       operating point by 1 % to 3.9 % against 1e-15 and adds about 5 % to t99 at -40 C.
     - low
     - The leakage bench runs at gmin 1e-15. The matrix and the start-up bench keep the
       sign-off's settings, so their figures are comparable with the start-up row.
     - None.
   * - R34
     - The sweep's first trim (M2, 2 fixed and 3 bridged segments, units of 5 to 40 segments)
       was predicted with steps of at most 1.47 % and a range of 60 mV at tt. On the extracted
       layout its steps reached 9.62 mV (1.80 %) from code 0 to 1 at tt and its range 83 mV:
       the core equations give a leverage of the trimmed device about three quarters of the
       simulated one at tt and 0.6 of it at the cold corners.
     - high
     - The sweep simulates the chosen design's code table at the five corners, maps the
       predictions of every design onto it by a straight line per corner and chooses again
       until the design repeats or three rounds have run. With the largest step limited over
       all codes, this led to M1 (R42); with the limit over the codes that the spread uses, the
       three rounds ended on the first design, whose steps there stay within 1.57 %.
     - The map's simulated tables and ``scale`` in sizes.tcl; the extracted table in
       doc/trim.rst (``make best-code``); tests trim-fit and trim-fit-one-code.
   * - R35
     - A binary unit beside the whole of M1 or M2 must change S by about 3.5 % at the bottom of
       the range, which takes a unit of more than 100 segments, past the 40 that a stack may
       hold (R3).
     - medium
     - The units bridge only the last segments of the device, from a tap to its source, so a
       unit changes S by the bridged part's share of the device's resistance. The sweep
       chooses the split.
     - Tests trim-count-*, trim-nodes-*; LVS of the tap and the units in the sign-off.
   * - R36
     - Review of the trim before the sign-off, on the first design's schematic (40 seeded
       samples at every corner, each calibrated and then run at all 16 codes in the same run).
       The range does not reach the target: 35 of 40 samples at sf_hot (worst 6.04 %, code 15)
       and 18 of 40 at ff_hot (3.34 %) stay above 1 %, and at ss_cold and fs_cold one sample
       each ends at code 0 at 1.07 % and 2.25 %. The VREF sigma of the samples at the nominal
       code, 1.65 % to 2.94 %, is above the 1.3 % the range was sized for (R25).
     - high
     - Open. On this core the range cannot cover the process spread and the mismatch with
       steps under 1.6 %; the sweep reports what each corner leaves uncovered (for the chosen
       design 26.2 mV and 32.6 mV below at ss_cold and fs_cold, 24.8 mV and 39.1 mV above at
       ff_hot and sf_hot). The degenerated mirrors and the core current apart from IREF (R25)
       are to bring the sigma down, and the sweep then sizes the trim anew.
     - The trim row in the sign-off, 40 samples at every corner; its pending row carries the
       worst figure.
   * - R37
     - The same review: IREF at the calibrated code is above 6 nA on 24 of 40 samples at
       ff_hot (6.57 nA at most) and 11 of 40 at sf_hot (6.59 nA). IREF moved 4.4 times over the
       16 codes at tt, because the trim moves VREF through i_f1 and IREF follows it (about 1/56
       per mV with M2 carrying the trim, 1/76 per mV with M1).
     - high
     - The sweep predicts IREF at every corner's calibrated code and the supply current at the
       worst code, and the second round chose M1, whose side effect per mV is smaller. IREF
       stays tied to the trim until the core current is set apart from IREF (R25). The sign-off
       judges the design that this review ran on (R42).
     - design_calibrated_iref and design_calibrated_supply_current in the sign-off, 40 samples
       at every corner.
   * - R38
     - The same review: the cold corners calibrate to a lower VREF and so a lower IREF, and
       the start-up slows with it. At the nominal sample the 10 us ramp took 2950 us at ss_cold
       (code 5) and 3993 us at fs_cold (code 3), and 20 of 20 seeded samples at their
       calibrated codes took 2684 us to 4478 us. Without the units' gate on VREF the slowest
       code still took 5616 us, so the low current is the main cause.
     - high
     - Open, with R29 and R25: the slow mode scales as 1 / IREF, and the units' 375 um2 of
       gate on VREF add to it. A reset state of code 0 is the slowest start with M2 carrying
       the trim.
     - design_calibrated_startup in the sign-off at every corner's own sample.
   * - R39
     - The same review: a TRIM input at 0.3 V between the rails puts VREF between two codes,
       and 0.6 V already counts as a 1.
     - low
     - The TRIM inputs must always be driven; README and doc/trim.rst say so. A pull-down
       would draw current whenever the bit is high.
     - None.
   * - R40
     - The same review: with M2 carrying the trim, the IREF line sensitivity at code 0 of the
       nominal sample was 10.86 %/V at ss_cold and 10.89 %/V at fs_cold, against 10 %/V.
       Code 0 was not a calibrated code there.
     - low
     - None needed for the rows at the nominal code; the line benches run at each corner's
       calibrated code as well.
     - design_calibrated_line_vref and design_calibrated_line_iref in the sign-off.
   * - R41
     - With the trim's floating unit nodes in the extracted layout, the start-up matrix's
       10 ms power-off gap at fs, 85 C, 1.0 V crawled at about 0.2 us per time point with the
       supply off, and would have run for more than an hour. The nodes drift by microvolts
       from junction leakage, against ngspice's default vntol of 1 uV. The schematic netlist,
       which has no junction areas, finished in under a minute.
     - medium
     - The event deck of the matrix sets vntol to 10 uV. On the extracted layout the 10 ms gap
       at fs, 27 C settled in 894.7 us before and 894.0 us after. The start-up bench of the
       sign-off keeps the sign-off's settings, so the matrix no longer has exactly the same
       ones (R33).
     - The start-up matrix (``make startup-matrix``).
   * - R42
     - The sweep first ranked trim designs by the worst corner's uncovered spread, clipped to
       the spread itself, and kept only designs whose every step was under 1.6 %. The corners
       that no design can cover then tie, and the tie went to the smallest units: M1 with 4
       fixed and 2 bridged segments and units of 2 to 16 segments, whose range at tt was 45 mV
       against 83 mV. On the extracted layout it left 84 of the 200 trimmed samples above 1 %
       (8.2 % at worst, fs_cold), against 55 of 200 for the first design on the schematic.
     - high
     - The uncovered spread, below and above the table and between codes, is summed over the
       corners, and the step limit holds over the codes that the spread uses, where a sample
       can land. The sweep chose the first design again.
     - Tests trim-coverage-*; the trim row in the sign-off.
   * - R43
     - Third round D1: at sf_hot and 1.0 V a 30-segment stack under shrunk mirrors drops
       177 mV, because the core current is three times its ss_cold value while a segment's
       resistance falls only to 0.87 of it (2.42 MOhm against 2.11 MOhm per segment, from
       ``tclsh tool/olive.tcl degeneration``). M8C was left 1.2 mV of V_DS.
     - high
     - The headroom is simulated, not predicted: an op at 1.0 V at ss_cold, fs_cold, sf_hot
       and ff with 85 C of the best 120 predicted points, each device of M8C, M8, the mirrors
       and their cascodes held to 4 U_T of V_DS. The degeneration's segment count is a
       choice of the sweep, so the drop is judged where it peaks. On the present sizes the
       sf_hot op gives 21 mV across each mirror stack and 185 mV on M8C.
     - Tests headroom-just-under, headroom-just-over, headroom-worst-first and
       headroom-worst-second; review/headroom.sp at sf_hot in ``make review``.
   * - R44
     - Third round D2: with only the mirrors degenerated, PC stays where MBP puts it and
       M6's V_SD at ss_cold falls from 154 mV to 58 mV.
     - high
     - MBP has its own stack RDB, equal to the mirrors'. On the present sizes (2 segments)
       ``make review`` gives, with RDB and with RDB shorted: PC 373.5 mV and 375.1 mV, V_SD
       of M6 122.8 mV and 121.5 mV at ss_cold; VREF line sensitivity 0.547 %/V and
       0.542 %/V and IREF 2.01 %/V and 1.75 %/V at ff_hot. With 3.4 mV across RDB at
       sf_hot the stack moves little at these sizes; the review's 30-segment case was not
       built.
     - review/rdb_shorted.tcl in ``make review``.
   * - R45
     - Third round D3: the mirrors work in moderate inversion, and the current error of a
       degenerated mirror must use its own g_m/I. The first version of the model took n from
       the gm/ID fit and the level from the primary fit, which gave 28.5 /V against 19.1 /V
       from ngspice (+49 %) on a 4 x 2/20 mirror over 8 segments at ss_cold.
     - high
     - g_m/I comes from the primary fit at the device's own level, and g_ms = n g_m with n
       from the gm/ID fit. On the present sizes at ss_cold (2 x 1/20 over 2 segments,
       1.67 nA): g_m/I 19.65 /V against 19.04 /V (+3.2 %), and the sigma of ln(I7/I6)
       0.0342 predicted against 0.0378 in 200 seeded samples (-9.5 %).
     - review/mirror_draw.tcl; test mirror-draw-bounds (25 % on sigma, 10 % on g_m/I).
   * - R46
     - Third round D4: with ideal mirrors the pair and the stack still leave 1.67 % to
       1.80 % at ss_cold, so larger mirrors alone cannot meet 1.3 %.
     - high
     - The sweep computes the sigma that ideal mirrors leave for every simulated point and
       writes it in its front (doc/sizing.rst, "The front"). On the present sweep it is
       1.24 % to 1.73 % at ss_cold, 1.48 % for the chosen point; only points with K = 5.5
       come under 1.3 %, and none of them meets the start-up row.
     - The front in doc/sizing.rst; design_vref_sigma in the sign-off.
   * - R47
     - Third round D5: the tool's PG of 0.478 V at ss_cold was the op supply's (1.2 V),
       while the simulated op at 1.0 V put PG at 0.279 V and M8C at 107 mV.
     - medium
     - sizes.tcl carries PG, D8 and the drop predicted at 1.0 V for the four headroom
       corners, and the headroom itself is simulated (R43).
     - Tests headroom-pg-ss_cold, headroom-d8-ss_cold, headroom-pg-sf_hot and
       headroom-d8-sf_hot (20 mV against the schematic's op).
   * - R48
     - At ff, 85 C and 1.0 V, M6 and its cascode M6C share M6's V_SG, because M6C's drain is
       PG. With 2 um wide mirrors V_SG6 is under the 8 U_T (247 mV) that both need, and 40
       of the 142 points checked by the sweep failed there.
     - medium
     - None in the circuit; the check rejects such points, and the sweep's mirror widths
       of 1 um and 2 um and MBP's series count set where PC splits V_SG6.
     - The sweep's headroom check.
   * - R49
     - The start-up bench measured VDD's crossing of exactly 1.0 V. At ss_cold, where the
       supply is 1.0 V, a time point landed on the ramp's end and the measure failed, which
       stopped the sweep.
     - low
     - The crossing is measured at 0.999 V, and a start-up run that cannot be read makes its
       candidate infeasible instead of stopping the sweep.
     - The start-up bench in the sign-off; sweep runs.
   * - R50
     - The first point that the new sweep chose (K = 3.5, mirrors 2 x 1/20 on two-segment
       stacks, r = 2) shifted IREF by 1.47 % at ff_hot through the start-up's leakage
       (design_startup_leakage, met at 0.033 % before). The injector MSI1 leaks into VREF,
       the loop takes that current out of the core branch, and IOUT passes the loss on over
       r, while the compensator MSC2 adds its whole leakage to IOUT. The two cancel only at
       r = 1: the same netlist cut back to r = 1 gave 0.047 %.
     - high
     - MSC2 is r times as long as the other three start-up pfets, so it leaks about 1/r as
       much, and the leakage bench takes a compensator of a whole multiple of their length.
       On the same r = 2 netlist with MSC2 at 0.42/16 the shift was -0.23 % at ff_hot and
       -0.001 % at sf_hot.
     - design_startup_leakage in the sign-off; tests leakage-ratio-two and
       leakage-ratio-half.
   * - R51
     - With MSC2 scaled (R50), the sweep chose K = 4.5 with four 1 um by 20 um mirror segments
       and r = 2, whose trim then went on M1 at nominal code 0 with sense -1, because its core
       VREF of about 0.49 V at tt lies below the target. On the extracted layout the block
       missed four rows of the specification: IREF 0.317 nA at ss_cold, IREF line
       sensitivity 10.27 %/V at fs_cold, VREF TC 162.8 ppm/C at sf_hot and no start-up
       within 6000 us at ss_cold; 197 of the 200 trimmed samples were above 1 %. The sweep
       simulates a point's rows before its trim is chosen, and its own trim check listed
       the 26 mV to 28 mV left uncovered at every corner, but nothing made the point
       infeasible.
     - high
     - The mirrors' series count is held at two in spec.tcl, which leaves the point of R50
       (K = 3.5, r = 2) as the sweep's choice. Judging a point by its rows with the trim in
       place, and moving on to the next point when they miss, is not built yet. The trimmed
       VREF error row in signoff/pending gives this as part of its reason.
     - The sign-off of the chosen point.
   * - R52
     - Under mismatch the line sensitivity spreads far past its nominal figure: at ss_cold the
       IREF line sensitivity is above 10 %/V on 18 of 200 samples (15.96 %/V at worst, 4.71 %/V
       nominal) and the VREF line sensitivity above 1 %/V on 7 (1.61 %/V); at tt 2 of 200 are
       above 1 %/V. Every segment of a degeneration stack has its gate on VSS, so its V_SG is
       VDD and a stack's resistance falls about fivefold from 1.0 V to 1.8 V (2.42 MOhm to
       0.49 MOhm per segment at ss, -40 C in build/acm/degeneration.tcl). The stacks' damping
       of the mirrors' V_T mismatch, 1 + g_ms R, weakens by the same amount, so a mismatched
       M6 and M7 makes the mirror ratios, and the loop's current, drift with VDD. In the worst
       sample M6 and M7 are 3.5 mV and 3.6 mV off, and their shifts alone give 15.05 %/V of
       its 15.96 %/V; with the stacks' gates held at a fixed VDD - 1.2 V the same sample gives
       2.66 %/V. Over the 200 samples the shifts of M6 and M7 explain 79 % of the variance.
     - high
     - Not built yet. On the same 200 samples, one segment per stack leaves 1 sample above
       10 %/V (10.72 %/V), and no degeneration leaves none (8.62 %/V at worst) at a cost of 7 %
       in the sigma of ln IREF (0.261 to 0.279). A degeneration whose resistance does not follow
       VDD keeps both, but its gate bias cannot be made from 1.0 V. The loop model does not
       predict the spread yet, and none of these variants was run at the other corners or at
       start-up.
     - Tests yield-iref_line_sensitivity-ss_cold, yield-vref_line_sensitivity-ss_cold and
       yield-vref_line_sensitivity-tt, listed as misses.
   * - R53
     - The PSRR of VREF at 100 Hz is 42.3 dB at ss_cold against the stretch row's 40 dB. At tt
       it is 4.5 dB under its DC value, and at ss_cold IREF moves 18 % per volt of 100 Hz
       ripple (14.8 dB). The loss between DC and 100 Hz comes from the layout's coupling between the
       nodes that follow VDD (PG, PC, SX) and NG and VREF: the schematic netlist gives 52.7 dB at
       tt against 48.6 dB extracted.
     - low
     - None: the stretch row holds at every corner and no row limits IREF's rejection. Shielding
       NG and VREF from PG is the first step if the margin must grow (doc/psrr.rst).
     - The psrr bench in the sign-off; tests psrr-ac-transient and psrr-dc-slope.
   * - R54
     - The campaign finds rows met at the nominal sample that mismatch breaks: the VREF TC
       holds on 143 of 200 samples at tt (236 ppm/C at worst) and 161 at ss_cold, the start-up
       on 129 of 200 at ss_cold (6 not settled when the run ends at 6000 us), and IREF at
       1.2 V at ss_cold on 190 of 200 (0.430 nA at worst).
     - high
     - None yet. The VREF TC spreads with a sigma of about 50 ppm/C at the nominal code, as
       design_calibrated_vref_tc does after the trim; the start-up and IREF follow from the
       sigma of ln IREF of about 0.25 at ss_cold (R25, R26, R29).
     - Tests yield-vref_temperature_coefficient-tt and -ss_cold, yield-startup_time-ss_cold
       and yield-reference_current-ss_cold-vdd1.2, listed as misses.
   * - R55
     - The README gave IREF as 2.5 nA at tt (mean 2.06 nA in the mismatch campaign) and no
       bound on VREF's load, which slows the start-up.
     - low
     - Port table corrected, VREF held to 1 pF.
     - Op and startup benches.
