# poiseclk build, benches and tests

CELLS := bias pfd pump bbpd dac ring div2 count58 phase_buf clock_buf tdc lock_cmp
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/poiseclk.toml

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all setup netlists lock tuning logic test signoff clean model crossings relock tdc-offset

all: netlists

# Python packages the scripts import
setup: build/.setup
build/.setup: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@touch $@

# Leaf cells from their xschem schematics
netlists: $(NETLISTS)

# xschem exits 1 on some runs when HOME has no .xschem, so the folder is made first.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem "$${HOME:-/tmp}/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# Closed loop on transistors at tt, N = 16, with the late restart that CI's fallback leaves out
lock: setup netlists
	rm -rf build/lock
	signoff sim $(SIGNOFF_CONFIG) transistor_loop --corner tt --out build/lock | tee build/lock.log
	$(PYTHON) scripts/plot_lock.py build/lock plots/lock.png

# Ring bench at tt, writing plots/tuning.png
tuning: setup netlists
	rm -rf build/tuning
	signoff sim $(SIGNOFF_CONFIG) ring --corner tt --out build/tuning | tee build/tuning.log
	$(PYTHON) scripts/plot_tuning.py build/tuning plots/tuning.png

# Start-up logic: cocotb cases around the cycle plant, then the reset test
logic: setup
	rm -rf build/logic
	signoff sim $(SIGNOFF_CONFIG) logic --out build/logic | tee build/logic.log

# Model bench at tt (block runs, bandwidth, jitter budget), writing plots/phase_noise.png
model: setup netlists
	rm -rf build/model
	signoff sim $(SIGNOFF_CONFIG) model --corner tt --out build/model | tee build/model.log
	$(PYTHON) scripts/plot_phase_noise.py build/model plots/phase_noise.png

# Relock through poiseclk_ctrl on transistors at tt, from stored codes 1% off, beside the sequence
# model's. It is outside CI for its CPU time. The model's loop comes from a model bench folder at tt,
# which is run first if there is none.
RELOCK_MODEL_INPUTS ?= build/model/spec/model/tt/sequence_inputs.json
relock: setup netlists
	test -f $(RELOCK_MODEL_INPUTS) || $(MAKE) model
	rm -rf build/relock
	@mkdir -p build/relock
	printf '%s\n' 'include = "signoff/poiseclk.toml"' 'name = "poiseclk-relock"' '' '[[bench]]' \
		'name = "relock"' 'command = "python3 scripts/relock_bench.py"' \
		'cell = [$(foreach cell,$(CELLS),"$(cell)",)]' 'minutes = 300' > build/relock/relock.toml
	RELOCK_MODEL_INPUTS=$(abspath $(RELOCK_MODEL_INPUTS)) signoff sim build/relock/relock.toml relock --corner tt \
		--out build/relock/run | tee build/relock.log

# Quantiser's LSB and offset under 30 mismatch samples at tt, each at the trim of its own search.
# It is outside CI for its CPU time. The samples run one at a time unless POISECLK_SIMULATORS
# gives more slots.
TDC_OFFSET_SAMPLES ?= 30
TDC_OFFSET_OUT ?= build/tdc_offset
tdc-offset: setup netlists
	rm -rf $(TDC_OFFSET_OUT)
	@mkdir -p $(TDC_OFFSET_OUT)
	printf '%s\n' 'include = "signoff/poiseclk.toml"' 'name = "poiseclk-tdc-offset"' '' '[[bench]]' \
		'name = "tdc_offset"' 'command = "python3 scripts/tdc_offset.py measure"' \
		'cell = ["tdc"]' 'minutes = 15' > $(TDC_OFFSET_OUT)/tdc_offset.toml
	signoff sim $(TDC_OFFSET_OUT)/tdc_offset.toml tdc_offset --corner tt --samples $(TDC_OFFSET_SAMPLES) \
		-j $${POISECLK_SIMULATORS:-1} --out $(TDC_OFFSET_OUT)/run > $(TDC_OFFSET_OUT)/run.log 2>&1; \
		simulated=$$?; cat $(TDC_OFFSET_OUT)/run.log; \
		$(PYTHON) scripts/tdc_offset.py summary $(TDC_OFFSET_OUT)/run --samples $(TDC_OFFSET_SAMPLES) \
		> $(TDC_OFFSET_OUT)/summary.log 2>&1; summarised=$$?; cat $(TDC_OFFSET_OUT)/summary.log; \
		test $$simulated -eq 0 && test $$summarised -eq 0

# Measurement code, the integral path's testbench, synthesis and co-simulation
test: setup netlists
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: setup netlists
	signoff run $(SIGNOFF_CONFIG)

# Shortest benches at the corner crossings, outside CI. The ring bench took 13.5 CPU-minutes at
# ss_cold, so it runs only when named (make crossings CROSSING_BENCHES="phases bbpd ring").
CROSSING_BENCHES ?= phases bbpd
crossings: setup netlists
	$(PYTHON) scripts/crossings.py --bench $(CROSSING_BENCHES)

clean:
	rm -rf build
