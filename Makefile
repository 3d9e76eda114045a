# zaptimeamp build and checks

NGSPICE   = ngspice
VERILATOR = verilator
YOSYS     = yosys
TCLSH     = tclsh

RTL        = rtl/tdc_encoder.sv
COSIM_TOP  = rtl/tdc_encoder_cosim.v
COSIM_DIR  = build/cosim
COSIM_LIB  = $(COSIM_DIR)/tdc_encoder_cosim.so

.PHONY: cosim lint test stimulus typ signoff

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

test: cosim
	$(TCLSH) tests/all.tcl

# bench sources, written by their generator
stimulus:
	$(TCLSH) benches/gen_stimulus.tcl tdc_sweep -release 2.0 -10:0.25:10 > benches/stimulus/tdc_sweep.spice
	$(TCLSH) benches/gen_stimulus.tcl tdc_timing -release 3.5 -pulse 47.5:50.0 -pulse 67.1:68.8 \
		-pulse 87.3:89.0 -lead 2 -trail 17 -50 -20 -10 0 10 20 50 none > benches/stimulus/tdc_timing.spice
	$(TCLSH) benches/gen_stimulus.tcl ta_transfer -rst 3.05:250 -trail 0 -15:1:15 > benches/stimulus/ta_transfer.spice
	$(TCLSH) benches/gen_stimulus.tcl ta_offset -rst 2.5:150 -lead 0 -trail 0 tin > benches/stimulus/ta_offset.spice

signoff: cosim
	signoff run signoff/zaptimeamp.toml

# the whole converter at typical
typ: cosim
	signoff sim signoff/zaptimeamp.toml tdc_sweep --corner typ
