# olive-bias

olive-bias retargets the resistorless nanowatt reference of the dissertation "Low Power
Circuit Design Methodology with Layout Dependent Effect-aware Leakage Current Reduction"
(chapter 3) to SKY130. Its first block, `olive_ref`, is a self-biased current and voltage
reference for a wearable sensor whose coin cell sags to 1.0 V. A self-cascode MOSFET takes
the place of the resistor, and VREF is taken from its gate.

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 V to 1.8 V |
| VSS | ground | substrate and NMOS bulks |
| VREF | output | reference voltage, about 0.53 V at tt. It drives gates only, at most the 1 pF of gate load that the benches put on it. The start-up slows as the load grows, and a larger load can take it past the specification's row at the cold corners |
| IOUT | output | reference current IREF, about 2.0 nA at tt, sourced from VDD |
| TRIM3 to TRIM0 | input | 4-bit trim code, TRIM3 the most significant bit, digital at VDD level (high is the block's VDD, low is 0 V) |

The benches apply the nominal trim code, which the schematic build writes as four parameters
`trim_bit3` to `trim_bit0` in build/schematic/trim_code.spice. Each TRIM input follows the
supply of its own copy of the block, also during a ramp. The op bench also reads the supply
current at all 16 codes, because the specification limits the worst of them.

The first sizing was worked by hand in doc/first_sizing.rst. The sizing tool, run as
`tclsh tool/olive.tcl COMMAND`, now makes the sizes:

| Command | Make target | What it does |
|---|---|---|
| `extract` | `make acm` | ACM parameters of every device at every corner and temperature (doc/acm_extraction.rst, results in doc/acm_parameters.rst) |
| `timing` | `make acm-timing` | the extraction once per corner against once per device and temperature |
| `size --k K` | | one point of the K sweep, printed; exits non-zero when the point is infeasible |
| `mismatch` | `make acm` | the kit's V_T mismatch coefficients from seeded samples, gate capacitance per area and the pair's source coefficient (build/acm/mismatch.tcl) |
| `degeneration` | `make acm` | the resistance of one degeneration segment at every process, temperature and supply (build/acm/degeneration.tcl) |
| `sweep` | `make sweep` | K with the mirrors' length and width, the pair's size, the degeneration, the output ratio, M8C and MBP, predicted (with VREF sigma and the loop's slow time constant), the headroom of the best predicted from a batched op at 1.0 V, the best of those simulated, the best written as build/sweep/sizes.tcl with the front in build/sweep/front.rst (doc/sizing.rst); `make sizes` copies it to design/olive_ref/sizes.tcl |
| `sweep-timing` | `make sweep-timing` | the sweep's batched runs against one run per candidate and corner |
| `agree` | `make agree` | the predictions in sizes.tcl against the op bench on the schematic netlist |
| `mc --bench B --corner C --samples N` | | seeded mismatch samples of one bench through `signoff sim`, with their statistics in build/mc/, which the matching tests read |
| `campaign` | `make mc` | a mismatch campaign on the extracted layout: any benches, corners and sample count (`make mc BENCHES="op line temp startup" CORNERS="tt ss_cold" SAMPLES=200 SEED=1`; by default every bench that takes mismatch samples, all five corners, 200 samples and seed 1; the leakage and calibrated benches refuse samples and are left out), with the statistics of every figure and the yield of every row in build/mc/summary.csv |
| `yield-doc` | `make yield-doc` | doc/mismatch_yield.rst and doc/mismatch_yield.csv from the last campaign's summary |
| `calibrate --corner C [--seed N]` | | the trim's calibration on one sample of the schematic or extracted netlist, with the code it chose |
| `calibrate --write FILE` | `make calibration` | the trim bench, benches/trim.sp, from the sense of the trim law in sizes.tcl |

The start-up (doc/startup.rst) has a bench and a run of its own:

| Command | Make target | What it does |
|---|---|---|
| `tclsh benches/leakage.tcl` | sign-off bench | IREF shift from the start-up's off-state leakage, and the supply current with the core held off |
| `tclsh review/startup_matrix.tcl NETLIST` | `make startup-matrix` | start-up after ramps, power-off gaps and dips at every process, temperature and supply, written to build/startup/ |

The trim (doc/trim.rst) has two benches and a run of its own:

| Command | Make target | What it does |
|---|---|---|
| benches/trim.sp | sign-off bench | the calibration of every mismatch sample, with the supply current and IREF at the chosen code |
| `tclsh benches/calibrated.tcl` | sign-off bench | the line and start-up benches at the code that calibration picks for the corner's own sample |
| `tclsh benches/calibrated_temp.tcl` | sign-off bench | the temperature bench at the code that calibration picks at 27 C, for every mismatch sample |
| `tclsh review/best_code.tcl NETLIST` | `make best-code` | the chosen code against all 16 codes on 8 seeded samples at tt, ss_cold and ff_hot, and the code table of doc/trim.rst |

The mirrors' degeneration (doc/sizing.rst) has two review runs in `make review`:

| Command | What it does |
|---|---|
| review/headroom.sp | node voltages, V_DS of M8, M8C, the mirrors and cascodes and the drop of each degeneration stack at sf_hot, 1.0 V; at ss_cold and sf_hot it feeds the agreement test of PG and D8 |
| `tclsh review/rdb_shorted.tcl` | the block with MBP's degeneration shorted, whose PC, V_SD of M6 at ss_cold and line sensitivity at ff_hot `make review` prints beside the block's own |
| `tclsh review/mirror_draw.tcl` | a degenerated mirror pair alone in 200 seeded samples, its sigma and g_m/I against the tool's prediction |

The supply rejection (doc/psrr.rst) has a bench and a run of its own:

| Command | Make target | What it does |
|---|---|---|
| benches/psrr.sp | sign-off bench | AC rejection of VREF at 1 Hz, 100 Hz, 1 kHz and 10 kHz and of IREF at 100 Hz |
| review/psrr_tran.sp, review/line_slope.sp | `make review` | at tt, VREF's 100 Hz ripple from a transient with 10 mV on VDD, and the DC slopes around 1.2 V, beside the AC bench in build/review/psrr-tt.out |

The mismatch yield of every row, from a campaign of `make mc`, is in doc/mismatch_yield.rst.

The design review table is doc/design_review.rst.

## Building and checking

Two commands, from a clone:

    make          # ACM parameters, the K sweep, schematic, netlist and layout, built from source on sky130A
    make check    # the project's tests, then the whole sign-off

`make` needs tclsh, ngspice, xschem and Magic, with the sky130A kit under `$PDK_ROOT`
(default /opt/pdk). `make check` also needs the `signoff` command, the sign-off tool
that the project relies on; it runs the kit's DRC, LVS with Magic and netgen, extraction and
every bench on the extracted netlist at the five corners of the specification. Only a last
line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every open item is listed, with
its reason, in signoff/pending.

## Layout of the repository

| Path | Contents |
|---|---|
| tool/ | the sizing tool, olive.tcl and its modules |
| design/olive_ref/ | spec.tcl (the tool's base conditions), sizes.tcl (written by the sweep), the schematic generator and the generated schematic |
| layout/ | Magic Tcl layout scripts |
| benches/ | ngspice decks of the specification's benches |
| review/ | runs of the design review that are not benches, `make review` |
| signoff/ | olive_ref.toml, the locked specification table and the pending list |
| doc/ | design notes and the design review table |
| tests/ | tcltest suites; tests/cases/ for our own inputs, tests/faults/ for the patches of the faults |
