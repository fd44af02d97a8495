ACM extraction
==============

The first command of the sizing tool, ``tclsh tool/olive.tcl extract`` (``make acm``),
measures the ACM parameters that every later step of the tool uses. It writes one
ngspice deck per corner, runs the five decks in parallel and fits n, I_SQ and V_T0 of
each device at each temperature. The generated table of results is
doc/acm_parameters.rst. This note explains how the figures are made and where they
can and cannot be trusted.

Runs
----

Each deck loads the kit's combined library once, at its corner, and holds every
device of the extraction with its own sources. Its control section steps the
temperature with ``option temp`` through -40 C, 27 C and 85 C and runs every sweep at
each. A run has its own folder, build/acm/runs/CORNER, and one thread
(OMP_NUM_THREADS=1). The number of runs at once is the core count, at most five,
or ``--jobs N``.

The decks set ``gmin`` to 1e-15 S and ``abstol`` to 1e-18 A. With ngspice's default
abstol of 1 pA, the currents below a few picoamperes came back as noise, and the
native device at ff and 85 C printed a negative current at V_G = -0.6 V. With
the default gmin, a floor of gmin times V_D (0.6 pA) hid the weak-inversion
currents of the long devices at -40 C.

The devices and their biases are set in design/olive_ref/spec.tcl:

======  =============  ===================================================
Device  Model          Purpose
======  =============  ===================================================
stack   nfet_01v8_lvt  the common segment of M1, M2 and M3, source at 0.1 V
pair    nfet_01v8_lvt  one unit of M8 and M9, source at 0.05 V
mirror  pfet_01v8_lvt  one segment of the PMOS mirrors
native  nfet_03v3_nvt  the longest length its bins allow (0.9 um)
plan    nfet_01v8_lvt  2 um by 10 um, the geometry of the plan's estimate
======  =============  ===================================================

Every device is swept in V_G at V_DS of 0.2 V to 1.2 V in steps of 0.2 V, all
saturated. For the output conductance, a diode-connected copy fed by the operating
current sets the gate, and the drain of a second copy is swept from 0.2 V to 1.2 V.
A third copy sits under its cascode, whose gate follows the mirror gate at a fixed
offset, and the cascode's drain is swept from 0.5 V to 1.2 V. The offsets are those
of the first slice at tt, 1.2 V and 27 C: M8C's gate (VREF) sits 0.19 V above NG,
and PC sits 0.04 V below PG. The cases are M8 (0.5 nA a unit, with an NMOS cascode
4/4), M9 (1.25 nA a unit) and the mirror stack of two segments (2.5 nA, with a PMOS
cascode 4/2). For M8 the slope is also taken locally at 0.2 V, near its working
V_DS of 0.14 V to 0.2 V, where it is 31 %/V at tt and 27 C against 24.6 %/V over
the whole sweep (build/acm/output.csv, column local_pct_per_v).

Reading the output
------------------

The reader of ngspice's output knows every line that a good run prints. Our own
lines start with ``olive`` and mark the corner, the temperature, each sweep with its
point count, its points and its end. ngspice's lines are checked as well: the
temperature of each "Doing analysis" line must match the section it falls in, and
the row count of each analysis must match the sweep that follows. Any other line,
such as an ``Error:`` from the control section (ngspice still exits with 0 then),
fails the run with its line number. A missing corner or temperature section, a
missing sweep or point, a non-positive current and a failed ngspice run all fail
the command. Each run is checked against the list of sweeps that its deck was
written with, so nothing can be left out without an error. The tests are in
tests/extraction.test, on the output of a small deck in tests/cases/acm.

Fits
----

The primary fit is least squares of the ACM current in the log domain, over the
points whose measured level I_D / I_S lies between 0.01 and 20. That window spans
the inversion levels of the block's devices in the first sizing (M8 and M9 near
0.03 to 0.08, M1 to M3 at 3 to 9, the mirrors near 10). The window moves with the
fitted I_S, so the fit is repeated until the set of points stops changing. Where a
point on the edge makes the set alternate, the fit takes the union of the
alternating sets. The drain term i_r is kept in the model, so a sweep at low V_DS is
fitted correctly too.

The second fit reads gm/ID off the same curve: n from its largest value, V_T0 where
it has fallen to 2/3 of that (i_f = 3, where V_P = V_S) and I_S as a third of the
current there. V_T(V_DS) holds n and I_SQ of the primary fit and fits V_T0 alone at
each V_DS. The output conductance is the slope of ln I_D against V_DS, in %/V.

The fits are tested on synthetic ACM curves (tests/acm.test), where both recover n,
I_SQ and V_T0 to better than 0.1 %.

Where the two fits disagree
---------------------------

On this kit the two fits do not agree within 5 % on n and 10 % on I_SQ. At tt and
27 C the gm/ID fit gives n 11 % to 20 % lower and I_SQ 39 % to 74 % lower than the
primary fit. Of the 75 devices, corners and temperatures, only the mirror segment
at fs and 85 C agrees, so all 25 device and corner cases are listed as misses in
signoff/pending, each with its figures. The cause is the shape of the kit's curves, not the fitting.
The gm/ID of nfet_01v8_lvt peaks near i_f = 3e-4 and then falls more gently than
the constant-n ACM form allows. At i_f = 0.01 it is already 3.4 % below its peak,
where ACM expects 0.2 %, and at i_f = 0.1 it is 12 % below, where ACM expects 2 %.
A single n cannot follow that, so the n that the primary fit finds depends on the
window. The run ``tclsh review/acm_window.tcl tt`` (part of ``make review``) fits
the stack segment at tt and 27 C over several windows:

===============  =====  =========  ========  ==============
Window (i_f)     n      I_SQ (nA)  V_T0 (V)  rms of ln I_D
===============  =====  =========  ========  ==============
gm/ID            1.272  131.2      0.465     -
0.001 to 0.1     1.272  7.6        0.354     0.0013
0.01 to 1        1.312  32.6       0.405     0.0055
0.01 to 20       1.430  215.7      0.474     0.0140
0.1 to 10        1.473  253.5      0.480     0.0021
1 to 10          1.439  232.3      0.478     0.0012
===============  =====  =========  ========  ==============

In weak inversion alone, n agrees with the gm/ID plateau, but I_SQ and V_T0 are not
fixed by such a window. Between 1 and 10, the fit is good to 0.1 % with n near 1.44.
The gm/ID reading takes n from the first region and I_S from the second, so it
matches neither. Note that the first sizing's IREF, which depends on I_SQ at
i_f near 3, came out 7 % under its prediction from the plan's 141 nA, and the gm/ID
I_SQ of the stack segment (131 nA) would have predicted it within 1 %. The sizing step must
therefore choose its parameters by the inversion level at which each device works,
and the agreement of its predictions with simulation is what decides.

pfet_01v8_lvt has a second problem at -40 C. Its gm/ID falls to 0.69 of the peak
near i_f = 1 and then stays between 0.65 and 0.69 up to i_f = 7 (counted in the
units of its own I_S) before it falls again, so the 2/3 crossing lands on a
shoulder. The gm/ID I_SQ of the mirror segment
is 3.8 nA at -40 C against 14.7 nA at 27 C. A one-off run with the mirror width
raised to 2 um (not kept) showed the same shoulder, so it is not a narrow-width
effect of the 0.5 um segment.

Checks against a hand point and second simulations
--------------------------------------------------

The plan estimated n = 1.27, V_T0 = 0.46 V and I_SQ = 141 nA for nfet_01v8_lvt 2/10
at tt and 27 C from gm/ID. The gm/ID fit of the same device gives 1.236, 0.452 V and
119.4 nA, inside the test's bounds of 10 %, 30 mV and 30 %, which catch a factor of 2
and a sign error (acm-hand-point-gmid). The primary fit gives 1.418, 0.484 V and
227.6 nA, outside them, for the reason above (acm-hand-point-primary, a listed miss).

Beta is read a second way from the raw sweeps, as the shift of V_G at a constant
current of I_S between V_DS = 0.2 V and 1.2 V, and agrees within 25 % at tt and 27 C
(acm-beta-second-reading). The output conductance of M8 at tt and 27 C, 24.6 %/V,
is compared with gds/I_D that ngspice reports for the same device at V_DS = 0.7 V,
24.4 %/V (acm-output-second-simulation).

Run time
--------

``make acm-timing`` runs the same sweeps twice, side by side: once as the five
decks of the extraction, and once as one deck for each corner, device and
temperature, each with its own model load. With five runs at a time on this
machine (8 cores) it printed:

========  ============  ===========  =============
Mode      ngspice runs  Model loads  Wall time (s)
========  ============  ===========  =============
combined  5             5            27.1
split     75            75           53.0
========  ============  ===========  =============

A second run, while two other ngspice runs shared the machine for part of it, gave
27.3 s and 60.3 s. Both modes gave the same 525 sweeps, within 6e-6 of each current (the last printed digit,
where the matrix holds other devices). A model load takes about 3.5 s, so the split
runs spend about 260 s of their CPU time loading the library 75 times. A combined
deck pays for it in another way, because every sweep point solves all the devices of
the deck, and its sweeps take about 1.4 s a device and temperature against 0.7 s
alone. On the 2 cores of CI the extraction takes about a minute.
