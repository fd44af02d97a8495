Trim and calibration
====================

VREF is trimmed by changing the width of one self-cascode device. Four binary units of the
stack segment (nfet_01v8_lvt 0.5 um by 10 um) sit beside the lower part of that device, each
through a switch to the device's source, and the TRIM inputs turn the switches on. The sweep
chooses the device, how many of its segments the units bridge, the unit size and the nominal
code. The choice below is the one in design/olive_ref/sizes.tcl, made by ``make sweep``.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Device
     - Size
     - Role
   * - M2
     - 4 segments in series
     - lower self-cascode device; its first 2 segments from N1 are fixed, the last 2
       (tap M2_2 to N2) are bridged by the units
   * - MT3, MT2, MT1, MT0
     - 4, 8, 16 and 32 segments in series
     - units from the tap M2_2 to their switch, gates on VREF
   * - MW3, MW2, MW1, MW0
     - nfet_01v8_lvt 0.42/1
     - switches from each unit to N2, gates on TRIM3 to TRIM0

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Description
   * - TRIM3 to TRIM0
     - trim code, TRIM3 the most significant bit; a high bit is the block's own VDD. The
       inputs must always be driven, because a level of 0.6 V already turns a switch on
       (design review R39).

A unit that is on widens M2, and VREF rises: the law's sense is +1 at every corner. The
nominal code, 13, is the code nearest 0.535 V at tt without mismatch. It is the untrimmed
setting of every other bench, which reads it from build/schematic/trim_code.spice. The map
from ports to units lives once, in the ``trim`` map of sizes.tcl, and the schematic writer,
the layout script and that file all read it.

Why the units bridge part of the device
---------------------------------------

The code steps must stay under 1.6 % of the target (8.6 mV), so that every VREF between two
codes lands within 0.8 % of the target on one of them. A binary unit beside the whole device
changes S by its own share, so the smallest step asks for a unit of about 3.5 % of the
device's S at the bottom of the range. M2 alone has the S of one segment over 4, so that unit
would be more than 100 segments long, past the 40 segments a stack may hold (design review R3).
Beside only the last 3 of M2's 5 segments, a unit changes M2's S by the bridged part's share of
its resistance, so the 40-segment unit of TRIM0 gives steps of 0.6 % to 1.8 % of the target at
tt. The price is a law that flattens towards the top code, because the bridged part can only go
to zero resistance.

The sweep
---------

The sweep sizes the trim for the core it has already chosen, so the core's current level is not
yet weighed against the trim's side effects on IREF and the start-up. For that core it tries M1
and M2, 0 to 6 fixed and 1 to 6 bridged segments and
units of 1 to 5 segments (TRIM0's unit has 8 times as many). Each design's code table comes
from the core equations at the five corners with the series count of the trimmed device at
each code, the on-resistance of the switches in series with their units and the off-state
leakage of the open switches across the bridged part, both from the stack device's ACM fit at
the corner's own temperature. A design is kept when its table is monotonic, the supply current
at its worst code stays under 50 nA, and the largest step between the codes that the corner's
spread uses is under 1.6 % of the target. The spread is 2.25 sigma of the predicted VREF
mismatch around the nominal code's VREF. A sample lands on a code when its VREF there is within
0.8 % of the target less 2.25 sigma of the units' own mismatch, and the two end codes stay
spare. What the spread leaves uncovered, below the table, above it and between codes, is summed
over the five corners, and the design with the least wins; of the designs within 2 mV of it,
the one with the fewest unit segments, because every unit segment adds gate capacitance on
VREF.

The core equations give about three quarters of the simulated leverage at tt and only 0.6 of
it at the cold corners (design review R34). The sweep therefore simulates the chosen design's
table at all five corners on its schematic, maps the predictions of every design onto the
simulation by a straight line per corner, and chooses again until the design repeats or three
rounds have run. The map records the simulated VREF per predicted VREF of the last round
(``scale``: 1.38 at tt, 1.72 at ss_cold, 1.26 at ff_hot, 1.73 at fs_cold and 1.25 at sf_hot)
and the simulated table of the final design, and the predictions of sizes.tcl are those of the
core at the nominal code with the units' gates on VREF.

Even so the table cannot hold this core's spread. The sweep's own check leaves 34.8 mV above the
table at sf_hot and 20.4 mV at ff_hot, where the samples low in VREF cannot be lifted to the
target, and 27.8 mV and 23.1 mV between the codes at ss_cold and fs_cold, where 2.25 sigma of
the units' own mismatch leaves little of the 0.8 % allowance (design review R36).

Calibration
-----------

``tclsh tool/olive.tcl calibrate --corner C [--seed N] [--netlist schematic|extracted]`` runs
the calibration on one sample and prints the code, VREF, its error, and the supply current and
IREF at 1.2 V at that code. The same control script is the trim bench, benches/trim.sp,
written from the sense in the map by ``tclsh tool/olive.tcl calibrate --write`` (``make
calibration``); the sign-off holds the committed bench equal to it. It is a successive
approximation: from TRIM3 down, a bit stays set while VREF is still on the side of the target
that the sense gives (at or below it for sense +1), and the code it ends on is then compared
with the next code up, the nearer one kept. That costs five or six operating points. The code
is switched with ``alter`` on four bit sources inside one ngspice run, so the run keeps its
mismatch sample (design review R8, test calibration-same-sample). Each TRIM input is a
behavioural source of the block's own supply times its bit.

The bit order is not read from the map. The search always treats TRIM3 as the largest step,
so a map that wires the bits in reverse makes it land on a wrong code; that is the
specification's fault trim_bits_reversed, planted by tests/faults/trim_bits_reversed.patch.

Code table
----------

The table below is VREF at each code on the corners' own samples of the extracted layout,
from ``make best-code`` (review/best_code.tcl), which also calibrates 8 seeded samples at each
of the three corners and lists every code of each sample, so that the code the search chose
can be held against the one nearest the target (tests calibration-best-code-*).

.. include:: trim_table.rst

As a hand check of one step, take TRIM3 turning on from code 7 to code 8 at tt. M2's series
count is 2 + 1 / (1/3 + 1/10 + 1/20 + 1/40) = 3.967 segments at code 7 and 2 + 1 / (1/3 + 1/5)
= 3.875 at code 8, so ln S2 rises by ln(3.967 / 3.875) = 0.0235. The sweep's leverage at tt,
211.4 mV per unit of ln S2 (from the nominal code to the next), gives a step of +4.97 mV.
The sweep's simulated table and the extracted layout both have +5.11 mV, 3 % more.

Results
-------

The figures below come from the sign-off in ``.ci/run`` on a clean clone of commit 0b550c3 (the
extracted layout, 40 seeded samples per corner for the trim bench), on the sizes before the
degenerated mirrors. The trimmed error held at tt, ss_cold and fs_cold and failed at the hot
corners, where the top code cannot lift the low samples to the target. On the present sizes
(K = 3.5, M2 of four segments, units of 4 to 32 segments, nominal code 13) the sign-off of
this change left 91 of the 200 samples above 1 %: all 40 at sf_hot (10.4 % at worst), 37 of
40 at ff_hot, 6 at tt, 5 at fs_cold and 3 at ss_cold (design review R51).

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 18 20 18

   * - Corner
     - Codes chosen
     - Samples above 1 %
     - Worst error (%)
     - IREF at 1.2 V, chosen code (nA)
     - Supply at 1.2 V, chosen code (nA)
   * - tt
     - 6 to 13
     - 0 of 40
     - 0.47
     - 2.92 to 3.35
     - 12.9 to 14.4
   * - ss_cold
     - 0 to 9
     - 0 of 40
     - 0.70
     - 0.77 to 1.01
     - 3.4 to 4.3
   * - ff_hot
     - 11 to 15
     - 4 of 40
     - 2.28
     - 5.50 to 6.45
     - 24.5 to 28.6
   * - fs_cold
     - 0 to 7
     - 0 of 40
     - 0.72
     - 0.71 to 0.91
     - 3.1 to 3.9
   * - sf_hot
     - 15 (all)
     - 34 of 40
     - 4.77
     - 4.93 to 6.67
     - 21.9 to 29.8

The chosen code was the nearest of the 16 on all 27 runs of ``make best-code`` (8 seeded
samples and the corner's own at tt, ss_cold and ff_hot). The supply current at 1.2 V stays
under 50 nA at every code of every corner (28.1 nA at ff_hot's worst code), but IREF at the
chosen code passes 6 nA on 35 samples at ff_hot and 15 at sf_hot (design review R37).

At the code that calibration picks for each corner's own sample the line sensitivities hold
(VREF 0.43 %/V to 0.75 %/V, IREF 2.98 %/V to 7.29 %/V), and so does the start-up at tt (873 us,
code 10), ff_hot (862 us, code 15) and sf_hot (349 us, code 15). At ss_cold (code 5) and
fs_cold (code 3) it takes 3435 us and 4663 us, because those codes carry about half the
nominal code's IREF (design review R38).

With the trim map's bits reversed (tests/faults/trim_bits_reversed.patch on a copy, rebuilt
and extracted), 132 of the 200 samples end above 1 %, 34 of 40 at tt. The sign-off cannot count
that catch while the row misses without the fault.
