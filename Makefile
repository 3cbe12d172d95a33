# loupe-discharge-cdc

PYTHON ?= python3
CORNER ?= tt
RTL = rtl/cdc_clock_gate.sv rtl/cdc_tdc_decode.sv rtl/cdc_ctrl.sv rtl/cdc_ctrl_cosim.sv
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check convert convert-2p2 frontend-ss-cold crossings linearity power refcap sweeps clean

all: build/rtl/cdc_ctrl.vvp

# Icarus image that ngspice runs through d_cosim
build/rtl/cdc_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s cdc_ctrl_cosim $(RTL)

test: all
	$(PYTHON) -m pytest -q tests

# Tests, then every sign-off configuration, then what stays open
check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

SWEEPS = sweeps/cdc_sweeps.toml

# One 5 pF conversion at the typical corner
convert: all
	signoff sim $(SWEEPS) conversion --corner $(CORNER) | grep -E "code|count|fine|done_us|cpu_seconds|timepoints|Error"

# Recorded runs, too long or too special for CI
convert-2p2: all
	signoff sim $(SWEEPS) conversion --corner tt --at cx=2.2p

frontend-ss-cold: all
	signoff sim signoff/cdc.toml frontend --corner ss_cold

# Block benches at the crossings of the supply, temperature and process ranges
CROSSINGS = ss_hv_cold,ff_lv_hot,tt_lv_cold,tt_hv_hot,tt_lv_hot,tt_hv_cold,ss_cold_bcs,ff_hot_wcs
crossings:
	signoff sim sweeps/crossings.toml follower string mux frontend tdc --corner $(CROSSINGS) --out build/crossings

# Whole-converter sweeps, hours of CPU each, kept out of CI
linearity power refcap: all
	signoff sim $(SWEEPS) $@

sweeps: linearity power refcap

clean:
	rm -rf build
