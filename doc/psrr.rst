Supply rejection
================

olive_ref has no regulator of its own, so ripple on VDD reaches VREF and IREF through the
core. The pfet mirrors hold their gate PG and cascode gate PC at a fixed distance below VDD,
and their currents follow VDD only through output conductance and through the small
capacitances that the layout adds between VDD-side and ground-side nodes. We quote the
rejection as -20 log10 of the ratio of VREF's ripple to VDD's ripple, so a larger number is
better. For IREF we use the relative change, -20 log10 (\|dIREF\| / IREF) per volt of ripple,
because IREF is a current and only its fractional change is meaningful.

The bench
---------

``benches/psrr.sp`` has the standard loads of the other benches (1 pF on VREF, IOUT into a
diode-connected nfet_01v8_lvt 1/20 through ``vmeas``) and the nominal trim code. Each high TRIM
input follows VDD through an E source, so it carries the ripple as it would on a chip. VDD
carries an AC source of 1 V. The deck runs ``op`` first and keeps the DC current in ``vmeas``,
then sweeps from 0.1 Hz to 1 MHz at 20 points a decade and reads each figure with ``meas ac ...
at=``, which interpolates to the exact frequency. The measures carry the figures' own names,
because signoff judges every line of the form "name = number".

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - psrr_1hz_db
     - -20 log10 \|v(VREF) / v(VDD)\| at 1 Hz, close to the DC value
   * - psrr_100hz_db
     - the same at 100 Hz, the specification's figure
   * - psrr_1khz_db
     - the same at 1 kHz
   * - psrr_10khz_db
     - the same at 10 kHz
   * - iref_psrr_100hz_db
     - -20 log10 (\|i(vmeas)\| / IREF) at 100 Hz, IREF from the operating point

The bench runs at every corner of the specification on the extracted netlist. The row
psrr_100hz asks for at least 40 dB at 100 Hz and is a stretch row, so it gates nothing.

Results
-------

The figures below come from the sign-off run (``signoff run signoff/olive_ref.toml``) that
``.ci/run`` made on a clean clone of commit 6948c3f. The 100 Hz column is the one in its
report.json and spec/values.csv, and the others are read from the same runs' logs.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 12 12 12

   * - Corner
     - Process, VDD, temperature
     - VREF 1 Hz (dB)
     - VREF 100 Hz (dB)
     - VREF 1 kHz (dB)
     - VREF 10 kHz (dB)
     - IREF 100 Hz (dB)
   * - tt
     - tt, 1.2 V, 27 C
     - 53.1
     - 48.6
     - 34.3
     - 36.3
     - 24.5
   * - ss_cold
     - ss, 1.0 V, -40 C
     - 50.4
     - 42.3
     - 30.9
     - 35.7
     - 14.8
   * - ff_hot
     - ff, 1.8 V, 85 C
     - 55.4
     - 52.2
     - 37.2
     - 36.8
     - 30.8
   * - fs_cold
     - fs, 1.0 V, -40 C
     - 47.9
     - 43.8
     - 33.2
     - 37.5
     - 17.3
   * - sf_hot
     - sf, 1.0 V, 85 C
     - 50.4
     - 46.4
     - 31.3
     - 32.4
     - 24.6

The stretch row holds at every corner. The worst corner is ss_cold at 42.3 dB, which leaves
2.3 dB of margin over 40 dB. The two cold corners at 1.0 V are the weakest, and IREF there
moves by 18 % (ss_cold) and 14 % (fs_cold) of its value per volt of 100 Hz ripple. No row
covers IREF's rejection or the higher frequencies, where VREF falls to 31 dB at 1 kHz.

Check in the time domain
------------------------

``review/psrr_tran.sp`` drives the same block and loads from VDD = 1.2 V plus a 100 Hz sine
of 10 mV, starting from the operating point. The run lasts 60 ms with Gear integration and a
10 us maximum step. The first 10 ms let the start of the sine settle, and the last five whole
periods give the amplitude of VREF's 100 Hz component by correlation with a sine and a
cosine, after the window's mean is removed. We use the Fourier component rather than the
peak-to-peak value, because a slow drift of VREF would add to the latter.

.. list-table::
   :header-rows: 1
   :widths: 44 18 18 20

   * - Run at tt
     - Ripple
     - VREF at 100 Hz
     - Rejection (dB)
   * - ``benches/run.sh build/extracted/olive_ref.spice benches/psrr.sp tt 1.2 27``
     - AC
     -
     - 48.64
   * - ``benches/run.sh build/extracted/olive_ref.spice review/psrr_tran.sp tt 1.2 27``
     - 10 mV
     - 36.99 uV
     - 48.64
   * - the same deck with 5 mV
     - 5 mV
     - 18.49 uV
     - 48.64
   * - the same deck with 20 mV
     - 20 mV
     - 73.99 uV
     - 48.64

The 5 mV and 20 mV runs used scratch copies of the deck in which only the ``amplitude``
parameter differs; they are not kept in the repository. The transient and the AC figure agree to 0.002 dB, and VREF's amplitude scales with
the ripple, so the block is linear at these levels.

Estimate from the line sensitivity
----------------------------------

At DC the rejection follows from the slope of VREF against VDD. The line bench
(``benches/run.sh build/extracted/olive_ref.spice benches/line.sp tt 1.2 27``) gives
vref_ls_pct_per_v = 0.357 and iref_ls_pct_per_v = 2.69. With VREF = 0.5354 V at 1.2 V, the
end-point slope is 1.91 mV/V. ``review/line_slope.sp`` sweeps VDD from 1.15 V to 1.25 V in steps of 10 mV
and gives the slope at 1.2 V itself (``benches/run.sh build/extracted/olive_ref.spice
review/line_slope.sp tt 1.2 27``). The AC bench at 1 Hz (psrr_1hz_db, 53.10 dB) lands on the
local slope's 53.10 dB, which the test psrr-dc-slope holds within 0.5 dB.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Slope at tt
     - VREF (dB)
     - IREF (dB)
   * - end points, 1.0 V and 1.8 V
     - 54.4
     - 31.4
   * - 1.15 V to 1.25 V
     - 53.3
     - 30.1
   * - 1.19 V to 1.21 V
     - 53.1
     - 29.9
   * - AC bench at 100 Hz
     - 48.6
     - 24.5

The local slope at 1.2 V is about 15 % steeper than the end-point slope, which is why the
end points promise 1.3 dB more than the block has at its operating point. At 100 Hz the
rejection is already 4.5 dB below the local DC value for VREF and 5.4 dB below it for IREF.

What sets the rejection
-----------------------

At DC the figure comes from the core itself rather than from the start-up. Removing the
injector MSI2 from a scratch copy of the schematic netlist raised the local DC rejection only
from 53.1 dB to 53.3 dB (review/line_slope.sp at tt). The fall between DC and 100 Hz comes from the
layout. The schematic netlist has 52.7 dB at 100 Hz, against 48.6 dB extracted, and the 1 pF
on VREF plays no part below 1 kHz. NG and VREF are high-impedance nodes carrying a few nA,
and a few femtofarads from a node that follows VDD (PG, PC, SX or VDD itself) inject a current
that the core cannot tell apart from a change of its own balance. Note that PG and PC must
follow VDD closely, so their own capacitance to VSS (12 fF and 4.3 fF) also costs rejection.
We found this by deleting groups of capacitors from scratch copies of the extracted netlist
and running the psrr bench on each at tt with benches/run.sh. The copies are not kept in the
repository.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Netlist at tt
     - VREF 100 Hz (dB)
     - VREF 1 kHz (dB)
     - IREF 100 Hz (dB)
   * - extracted, as built
     - 48.6
     - 34.3
     - 24.5
   * - extracted, without the 1 pF load on VREF
     - 48.6
     - 33.8
     - 24.5
   * - without the 6 capacitors from NG to the VDD side (13.7 fF, 7.0 fF of it to PG)
     - 50.4
     - 37.4
     - 26.2
   * - without the 6 capacitors from VREF to the VDD side (9.1 fF, 6.1 fF of it to PG)
     - 49.5
     - 35.7
     - 25.2
   * - without the capacitors from PG, PC, SB and SX to VSS (35.4 fF)
     - 49.9
     - 36.4
     - 25.7
   * - without the 5 capacitors from IOUT to the VDD side (41.0 fF)
     - 48.7
     - 34.3
     - 26.0
   * - without the 55 capacitors between the VDD side and the ground side
     - 52.4
     - 44.0
     - 29.5
   * - without all 241 capacitors
     - 52.6
     - 44.7
     - 29.6
   * - schematic netlist
     - 52.7
     - 46.1
     - 29.7

The coupling between the two sides thus accounts for nearly all of the loss. The routes of
PG and PC past NG and VREF are the first place to look if the margin at ss_cold must grow,
for example by shielding NG and VREF with VSS where PG runs beside them.
