# olive_ref: schematic, netlist, layout and sign-off

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
BUILD := build

SCHEMATIC := $(BUILD)/schematic/olive_ref.sch
TRIM_CODE := $(BUILD)/schematic/trim_code.spice
CALIBRATION := $(BUILD)/calibrate/trim.sp
BEST_CODE := $(BUILD)/calibrate/best_code.csv
NETLIST := $(BUILD)/netlist/olive_ref.spice
LAYOUT := $(BUILD)/layout/olive_ref.gds
EXTRACTED := $(BUILD)/extracted/olive_ref.spice
ACM := $(BUILD)/acm/params.csv
MISMATCH := $(BUILD)/acm/mismatch.tcl
DEGENERATION := $(BUILD)/acm/degeneration.tcl
SWEEP := $(BUILD)/sweep/sizes.tcl
AGREE := $(BUILD)/agree/results.tcl
TOOL := $(wildcard tool/*.tcl)

.PHONY: all acm acm-doc acm-timing sweep sizes sweep-timing agree mc yield-doc startup-matrix calibration best-code trim-table schematic netlist layout test check review ramps clean

all: acm sweep schematic netlist layout calibration

# ACM parameters of every device, corner and temperature, one ngspice run per corner
acm: $(ACM) $(MISMATCH) $(DEGENERATION)

$(ACM): tool/olive.tcl tool/acm.tcl tool/deck.tcl tool/parse.tcl tool/run.tcl tool/extract.tcl tool/report.tcl design/olive_ref/spec.tcl
	tclsh tool/olive.tcl extract

# V_T mismatch coefficients and gate capacitance per area, three ngspice runs at a time on the shared cores
$(MISMATCH): $(ACM) tool/mismatch.tcl design/olive_ref/spec.tcl
	tclsh tool/olive.tcl mismatch --jobs 3

# resistance of one degeneration segment at every process, temperature and supply
$(DEGENERATION): tool/degeneration.tcl tool/olive.tcl design/olive_ref/spec.tcl
	tclsh tool/olive.tcl degeneration

acm-doc: $(ACM)
	cp $(BUILD)/acm/acm_parameters.rst doc/acm_parameters.rst

# the same sweeps once per corner and once per device and temperature, timed side by side
acm-timing:
	tclsh tool/olive.tcl timing

# the K sweep: every point predicted, the feasible ones simulated at tt, ss_cold and ff_hot
sweep: $(SWEEP)

$(SWEEP): $(ACM) $(MISMATCH) $(DEGENERATION) $(TOOL) design/olive_ref/spec.tcl design/olive_ref/schematic.tcl signoff/olive_ref.limits.toml
	tclsh tool/olive.tcl sweep

# the schematic and the layout read the committed sizes, which the sign-off holds equal to the sweep's
sizes: $(SWEEP)
	cp $(SWEEP) design/olive_ref/sizes.tcl

sweep-timing: $(ACM) $(DEGENERATION)
	tclsh tool/olive.tcl sweep-timing

# the sizes' predictions against the operating point of the schematic netlist
agree: $(AGREE)

$(AGREE): $(NETLIST) design/olive_ref/sizes.tcl $(TOOL)
	tclsh tool/olive.tcl agree

# 40 seeded mismatch samples of the op on the schematic netlist, which the matching tests read
MC_SCHEMATIC := $(BUILD)/mc/op-tt-schematic.tcl $(BUILD)/mc/op-ss_cold-schematic.tcl

$(BUILD)/mc/op-%-schematic.tcl: $(NETLIST) $(TRIM_CODE) signoff/olive_ref.toml
	tclsh tool/olive.tcl mc --bench op --corner $* --samples 40 --netlist schematic

# the same on the extracted layout, which the sign-off's rows judge
MC_EXTRACTED := $(BUILD)/mc/op-tt-extracted.tcl $(BUILD)/mc/op-ss_cold-extracted.tcl

$(BUILD)/mc/op-%-extracted.tcl: $(EXTRACTED) $(TRIM_CODE) signoff/olive_ref.toml
	tclsh tool/olive.tcl mc --bench op --corner $* --samples 40 --netlist extracted

# a mismatch campaign on the extracted layout, for example
#   make mc BENCHES="op line temp startup" CORNERS="tt ss_cold" SAMPLES=200 SEED=1
# every bench of the sign-off that takes samples, and every corner, when BENCHES or CORNERS is empty
BENCHES ?=
CORNERS ?=
SAMPLES ?= 200
SEED ?= 1

mc: $(LAYOUT) $(TRIM_CODE)
	tclsh tool/olive.tcl campaign --benches "$(BENCHES)" --corners "$(CORNERS)" --samples $(SAMPLES) --seed $(SEED)

# doc/mismatch_yield.rst and its csv from the last campaign's build/mc/summary.csv
yield-doc:
	tclsh tool/olive.tcl yield-doc

# the schematic's op at 1.0 V at the headroom corners, which the agreement test holds the
# predicted PG and D8 against
HEADROOM := $(BUILD)/review/headroom-ss_cold.out $(BUILD)/review/headroom-sf_hot.out
HEADROOM_ss_cold := ss 1.0 -40
HEADROOM_sf_hot := sf 1.0 85

$(BUILD)/review/headroom-%.out: $(NETLIST) $(TRIM_CODE) review/headroom.sp benches/run.sh
	mkdir -p $(dir $@)
	benches/run.sh $(NETLIST) review/headroom.sp $(HEADROOM_$*) > $@.part
	mv $@.part $@

# the supply rejection at tt on the extracted layout three ways: the AC bench, a transient with 10 mV
# of 100 Hz ripple, and the line slopes that bound it at DC
PSRR := $(BUILD)/review/psrr-tt.out

$(PSRR): $(EXTRACTED) $(TRIM_CODE) benches/psrr.sp review/psrr_tran.sp benches/line.sp review/line_slope.sp benches/run.sh
	mkdir -p $(dir $@)
	for bench in benches/psrr.sp review/psrr_tran.sp benches/line.sp review/line_slope.sp; do \
	    benches/run.sh $(EXTRACTED) $$bench tt 1.2 27 || exit 1; \
	done > $@.part
	mv $@.part $@

# start-up after every supply event at every process, temperature and supply, on the extracted layout
STARTUP := $(BUILD)/startup/matrix.csv

startup-matrix: $(STARTUP)

$(STARTUP): $(EXTRACTED) $(TRIM_CODE) review/startup_matrix.tcl review/event.sp tool/run.tcl tool/parse.tcl tool/extract.tcl
	tclsh review/startup_matrix.tcl $(EXTRACTED)

# the trim bench, written from the sense of the trim law in sizes.tcl
calibration: $(CALIBRATION)

$(CALIBRATION): design/olive_ref/sizes.tcl tool/calibrate.tcl tool/olive.tcl
	mkdir -p $(dir $@)
	tclsh tool/olive.tcl calibrate --write $@

# calibration against all 16 codes on seeded samples of the extracted layout
best-code: $(BEST_CODE)

$(BEST_CODE): $(EXTRACTED) $(TRIM_CODE) review/best_code.tcl tool/calibrate.tcl design/olive_ref/sizes.tcl
	tclsh review/best_code.tcl $(EXTRACTED)

schematic: $(SCHEMATIC) $(TRIM_CODE)
netlist: $(NETLIST)
layout: $(LAYOUT)

# the schematic writer puts the nominal trim code beside the schematic
$(SCHEMATIC) $(TRIM_CODE) &: design/olive_ref/schematic.tcl design/olive_ref/sizes.tcl
	mkdir -p $(dir $(SCHEMATIC))
	tclsh design/olive_ref/schematic.tcl $(SCHEMATIC)

# xschem writes the absolute path of the schematic on its first line, which we drop
$(NETLIST): $(SCHEMATIC)
	mkdir -p $(dir $@) $(BUILD)/xschem/.xschem
	HOME=$(abspath $(BUILD)/xschem) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory' --command 'set lvs_netlist 1; xschem netlist' \
	    -o $(BUILD)/xschem -N olive_ref.spice $(SCHEMATIC)
	test -s $(BUILD)/xschem/olive_ref.spice
	{ echo '* olive_ref netlist, written by xschem from the generated schematic'; \
	  grep -v '^\*\* sch_path' $(BUILD)/xschem/olive_ref.spice; } > $@

$(LAYOUT): layout/olive_ref.tcl layout/stack.tcl layout/degeneration.tcl design/olive_ref/sizes.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/olive_ref.tcl) < /dev/null
	test -s $@

$(EXTRACTED): $(NETLIST) $(LAYOUT) $(TRIM_CODE)
	signoff extract signoff/olive_ref.toml olive_ref
	test -s $@

test: $(ACM) $(MISMATCH) $(DEGENERATION) $(SWEEP) $(SCHEMATIC) $(TRIM_CODE) $(CALIBRATION) $(NETLIST) $(EXTRACTED) $(AGREE) $(MC_SCHEMATIC) $(MC_EXTRACTED) $(STARTUP) $(BEST_CODE) $(HEADROOM) $(PSRR)
	tclsh tests/all.tcl

# the sign-off runs even when a test fails, and either one fails the target
check: all $(EXTRACTED) $(AGREE) $(MC_SCHEMATIC) $(MC_EXTRACTED) $(STARTUP) $(BEST_CODE) $(HEADROOM) $(PSRR)
	tclsh tests/all.tcl; tests=$$?; \
	signoff run signoff/olive_ref.toml; signoff=$$?; \
	test $$tests -eq 0 && test $$signoff -eq 0

# design review runs on the schematic netlist
review: $(NETLIST) $(ACM) $(PSRR)
	mkdir -p $(BUILD)/review
	tclsh review/uncascoded.tcl > $(BUILD)/review/uncascoded.spice
	for corner in "tt 1.2 27" "ff 1.8 85"; do \
	    for bench in line temp; do \
	        benches/run.sh $(BUILD)/review/uncascoded.spice benches/$$bench.sp $$corner | sed 's/^/uncascoded /'; \
	        benches/run.sh $(NETLIST) benches/$$bench.sp $$corner | sed 's/^/cascoded /'; \
	    done; \
	done
	benches/run.sh $(NETLIST) benches/startup.sp ss 1.0 -40
	benches/run.sh $(NETLIST) review/kick.sp ss 1.0 -40
	benches/run.sh $(NETLIST) review/kick.sp tt 1.2 27
	benches/run.sh $(NETLIST) review/source_slope.sp tt 1.2 27
	benches/run.sh $(NETLIST) review/gmid.sp tt 1.2 27
	benches/run.sh $(NETLIST) review/headroom.sp sf 1.0 85
	tclsh review/rdb_shorted.tcl > $(BUILD)/review/rdb_shorted.spice
	for netlist in $(NETLIST) $(BUILD)/review/rdb_shorted.spice; do \
	    name=$$(basename $$netlist .spice); \
	    benches/run.sh $$netlist review/headroom.sp ss 1.0 -40 | grep -E 'pc_v|vsd_m6_v' | sed "s/^/$$name /"; \
	    benches/run.sh $$netlist benches/line.sp ff 1.8 85 | sed "s/^/$$name /"; \
	done
	tclsh review/acm_window.tcl tt
	review/leakage_uncompensated.sh
	tclsh review/mirror_draw.tcl
	cat $(PSRR)

# start-up from ramps between the bench's two, on the extracted layout
ramps: $(EXTRACTED)
	for corner in "tt 1.2 27" "ss 1.0 -40" "ff 1.8 85" "fs 1.0 -40" "sf 1.0 85"; do \
	    for ramp in 10u 30u 100u 300u 1m; do \
	        benches/run.sh $(BUILD)/extracted/olive_ref.spice review/ramp.sp $$corner ramp=$$ramp | sed "s/^/$$ramp /"; \
	    done; \
	done

clean:
	rm -rf $(BUILD)
