# zaptimeamp build and checks

NGSPICE   = ngspice
VERILATOR = verilator
YOSYS     = yosys
TCLSH     = tclsh

RTL        = rtl/tdc_encoder.sv
COSIM_TOP  = rtl/tdc_encoder_cosim.v
COSIM_DIR  = build/cosim
COSIM_LIB  = $(COSIM_DIR)/tdc_encoder_cosim.so

.PHONY: cosim lint test stimulus typ signoff crossings layout plots results

cosim: $(COSIM_LIB)

# vlnggen names the library after its first .v source and builds in the
# working directory, so it runs inside build/cosim with the wrapper first.
$(COSIM_LIB): $(COSIM_TOP) $(RTL)
	mkdir -p $(COSIM_DIR)
	rm -rf $(COSIM_DIR)/tdc_encoder_cosim_obj_dir
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module tdc_encoder_cosim \
		$(abspath $(COSIM_TOP)) $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_LIB) || { cat $(COSIM_DIR)/vlnggen.log; exit 1; }

lint:
	$(VERILATOR) --lint-only -Wall --top-module tdc_encoder $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module tdc_encoder_cosim $(COSIM_TOP) $(RTL)
	$(YOSYS) -q -p "read_slang $(RTL); synth -top tdc_encoder; check -assert"
	iverilog -g2012 -o /dev/null model/zaptimeamp_model.sv $(RTL)

test: cosim
	$(TCLSH) tests/all.tcl

# bench sources, written by their generator
stimulus:
	$(TCLSH) benches/gen_stimulus.tcl tdc_sweep -release 2.0 -10:0.25:10 > benches/stimulus/tdc_sweep.spice
	$(TCLSH) benches/gen_stimulus.tcl tdc_timing -release 3.5 -pulse 47.5:50.0 -pulse 67.1:68.8 \
		-pulse 87.3:89.0 -warmup 2 -trail 17 -50 -20 -10 0 10 20 50 none > benches/stimulus/tdc_timing.spice
	$(TCLSH) benches/gen_stimulus.tcl tdc_random -release 2.0 -trail 0 -clocks 2 -random 24:2503:10 > benches/stimulus/tdc_random.spice
	$(TCLSH) benches/gen_stimulus.tcl ta_transfer -rst 3.05:250 -trail 0 -15:1:15 > benches/stimulus/ta_transfer.spice
	$(TCLSH) benches/gen_stimulus.tcl ta_offset -rst 2.5:150 -warmup 0 -trail 0 tin > benches/stimulus/ta_offset.spice

signoff: cosim layout
	signoff run signoff/zaptimeamp.toml

# both amplifier stages drawn in KLayout: build/layout/*.gds and doc/layout_*.png
# The kit's PCell library writes its preprocessed modules under a fixed name in the
# temporary folder, so each build takes its own, or two builds at once collide.
LAYOUT_TMP = $(abspath build/layout/tmp)

layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/ta_stages.py

# the whole converter at typical
typ: cosim layout
	signoff sim signoff/zaptimeamp.toml tdc_sweep --corner typ

# crossings of the corners, by hand and never in CI: one bench and corner a run, at
# most CROSSING_JOBS runs at once, then one table against the specification's limits
CROSSINGS        = benches/crossings/crossings.toml
CROSSING_BENCHES = ta_transfer tdc_timing tdc_sweep tdc_random
CROSSING_CORNERS = slow_cold_high fast_hot_low fast_cold_wcs slow_hot_bcs slow_cold_bcs \
                   typ_cold_high fast_hot_high_bcs
CROSSING_JOBS    = 2

crossings: cosim layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		echo $$bench $$corner; done; done | xargs -P $(CROSSING_JOBS) -L 1 sh -c \
		'signoff sim $(CROSSINGS) $$0 --corner $$1 -j 1 --out build/crossings/$$0-$$1 \
		> build/crossings/$$0-$$1.log 2>&1; true'
	$(TCLSH) benches/crossings/table.tcl $(CROSSINGS) build/crossings | tee build/crossings/table.txt

# datasheet curves (doc/*.png) and results table (doc/results.rst) from the last whole
# run of the converter's configuration (make signoff)
RUN = build/signoff/zaptimeamp

plots:
	$(TCLSH) scripts/plots.tcl $(RUN) doc

results:
	$(TCLSH) scripts/results_table.tcl $(RUN) > doc/results.rst.new
	mv doc/results.rst.new doc/results.rst
