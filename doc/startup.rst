Start-up
========

The core of olive_ref has a second stable state with no current in it, so a start-up
circuit injects current while the core is off and lets go once the core conducts. The
first slice held its state on a capacitor that nothing discharged, and a short power-off
at -40 C, a dip or leakage at 85 C could leave the block off (design review R13 to R15).
The start-up described here compares a mirrored copy of IREF with a small floor current
instead, so its state follows the core.

Operation
---------

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Device
     - Size (um)
     - Role
   * - MSP
     - pfet_01v8_lvt 0.5/20
     - one segment of the mirror on PG, so it copies IREF times the mirrors' series count
       (four) into SX
   * - MSF
     - nfet_01v8_lvt 0.42/0.5, gate on VSS
     - the floor: its off-state current holds SX low while MSP carries only its own leakage
   * - CS
     - MIM, sized by the tool
     - sets how long the injectors stay on once MSP conducts
   * - MSI1, MSI2
     - pfet_01v8_lvt 0.42/8, gates on SX
     - inject from VDD into VREF and NG while SX is low
   * - MSC1, MSC2
     - pfet_01v8_lvt 0.42/8, MSC2 r times as long, gates on VDD
     - always off; their leakage goes into PG and IOUT

On a supply ramp SX starts low, so MSI1 and MSI2 conduct and lift VREF and NG. M8C and the
pair then pull PG down, the mirrors conduct, and MSP charges SX to VDD, which turns the
injectors off. In operation MSP sits in triode at the top of SX and carries only MSF's
leakage, 20 pA to 27 pA at 85 C and 1.8 V in a run of the schematic netlist, well under a
tenth of the core current. If the
core current goes away while VDD is up, MSP stops and the floor pulls SX down again.

The injectors are low-threshold devices because a regular pfet_01v8 needs about 1.05 V of
gate drive at -40 C, which SX does not give after a short power-off (R13). Their length
trades the drive at -40 C against their leakage at 85 C.

Sizing
------

``tclsh tool/olive.tcl sweep`` sizes MSP and CS from the core it has chosen (``size::startup``).
MSP is one segment of M6, so its copy ratio follows the mirrors' series count. CS is the MIM
square that MSP, carrying that copy of the predicted IREF at tt, charges to the trip level of
0.5 V in 1.5 us, a 4 um square at the chosen point. A release time of 12 us (an 11.5 um
square) left VREF overshooting to 0.96 V on a 10 us ramp at fs, -40 C, and the
specification's start-up row reached 2020 us at fs_cold on the extracted layout. The short
release costs the supply events below, which need the injectors on for longer (R29).

The sweep runs the start-up bench at fs_cold and sf_hot as well as at its own three corners,
and because it simulates the schematic while the extracted layout has started up to a fifth
slower at the cold corners, it takes 20 % off every start-up margin before it compares points. MSI,
MSC and MSF are fixed in design/olive_ref/spec.tcl.

Leakage compensation
--------------------

An injector that is off still leaks from VDD into its node: at ff, 85 C, one 0.42/8 device
carries 89.7 pA with V_SG = 0 and V_SD = 1.3 V. Following the dissertation (section 3.5, the
leakage-compensated start-up), a matched always-off device goes on each other node fed by the
mirror, so that VREF (M1), PG (M8), NG (M9) and IOUT each receive one device's leakage. The
ratios I8/I1 and K I9/I8 that the core solves for then keep their values, and IREF into IOUT
keeps the core current over r, both to first order. IOUT passes on the core branch over the
output ratio r, so MSC2 is r times as long as the others and leaks about 1/r as much (design
review R50).

The leakage bench (``benches/leakage.tcl``, a command bench of the sign-off) finds the four
devices in the netlist by model, width and a length of a whole multiple of 8 um and compares IREF as built with IREF of a copy of the
netlist without them. It also prints the supply current with the core held off.

The sign-off run of this change printed, on the extracted layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - IREF (nA)
     - IREF shift, compensated
     - IREF shift, without MSC1 and MSC2
     - Supply with the core held off
   * - ff_hot (1.8 V, 85 C)
     - 3.989
     - +0.050 %
     - +7.66 %
     - 75 pA, 0.43 % of 17.7 nA
   * - sf_hot (1.0 V, 85 C)
     - 3.484
     - +0.0002 %
     - +0.033 %
     - 18 pA, 0.12 % of 15.2 nA

The uncompensated figures come from ``review/leakage_uncompensated.sh`` (part of
``make review``), which applies ``review/leakage_uncompensated.patch`` to a copy of the design
and runs the bench on its schematic netlist. Our budget design_startup_leakage allows 1 % at
both corners. Note that the compensation cancels large terms: at ff_hot one injector alone moves
IREF by several percent, so V_T mismatch among the four devices can still break the budget
(R30), which the bench does not see because it runs the nominal sample only.

Hand estimate of one injector's junction leakage at ff, 85 C: the drain of 0.42 um by 0.29 um
has AD = 0.1218 um2 and a sidewall of 1.0 um (PD less W). With the kit's jss and jsws scaled
from 30 C to 85 C (a factor of 335 with njs 1.3632 and xtis 5.2), the area gives 0.9 fA and the
sidewall 48.5 fA, 49.4 fA in all, which the simulation with the same AD and PD repeats. The
junction is therefore 0.06 % of the 89.7 pA. The rest is channel current, so the
compensation depends on matching V_T and V_SD of the four devices rather than their drain
areas.

Start-up matrix
---------------

``make startup-matrix`` runs ``review/startup_matrix.tcl`` on the extracted layout: every process
at -40 C, 27 C and 85 C and at 1.0 V and 1.8 V, with supply ramps from 0 V, gaps at 0 V and a
1 ms dip to 0.5 V. The block must be within 1 % of its operating point (VREF and IREF) 2 ms
after VDD is back. Each case is a test (startup-matrix-PROCESS-TEMP-VDD-EVENT), and the cases
that miss are listed in signoff/pending.

.. include:: startup_matrix.rst

The table above was made by ``make startup-matrix`` on the working tree of the change that
degenerated the mirrors (its first line names the parent commit), with the present sizes
(K = 3.5, r = 2) at the nominal trim code 13. 247 of the 270 cases settle within 2000 us, and
the 23 that miss are listed in signoff/pending with their figures. Two of them are new and
were not analysed: the 10 ms ramp at tt, 85 C, 1.0 V, which is still 99 % off 4000 us after
the ramp, and the 10 ms ramp at fs, 27 C, 1.8 V (2987 us). The rest of this section describes
the matrix of the trim change, made in 501 s with eight runs at a time, with the nominal trim
code 10 on M2. 235 of the 270 cases settle within 2000 us. Every case at 1.8 V but fs,
85 C with a 1 ms ramp passes, and the slowest passing case is ff, 85 C, 1.0 V after a 1 ms
ramp at 1923 us.

Open cases
----------

The 35 cases that miss are all at 1.0 V but one. Most are gaps and dips at -40 C and 27 C: during
the event MSP drags SX down only to the level the supply fell to, so on the return the injectors
get about 0.5 V of gate drive, and MSP releases them once the core carries a few percent of
IREF. From there the core climbs on its own slow mode, which scales as 1/IREF. The others are
ramps at sf, -40 C (2842 us to 2944 us), a 10 ms ramp at fs, 27 C, and a 1 ms ramp at fs,
85 C, where the injectors also let go too early. Seven cases are new with the trim and were not
analysed: a 10 ms gap at tt, -40 C, a 10 ms ramp at ss, -40 C, a 100 us gap at ss, 27 C, at
fs, 27 C and at fs, 85 C, and a 10 us gap at ff, -40 C, all at 1.0 V, and the 1 ms ramp at fs,
85 C, 1.8 V, which ends 0.9 % off. The trim adds 375 um2 of gate on VREF, which slows the slow mode at
every code (design review R38). A floor current that tracks IREF would
hold the injectors on until the core is near its operating point, but every floor that the kit
offers without a reference of its own (an off device, a native device at zero V_GS, a long
device with its gate on a rail) varies with temperature or supply by far more than the factor
of two or three that would allow. Each missing case is listed in signoff/pending, and the
design review carries the attempts (R29).

The review of the design (R29) found no second stable state on the schematic netlist: operating
points from three nodesets (core at zero with SX
at VDD, at VDD/2, and core partly on) at the thirty conditions gave only the running state.
