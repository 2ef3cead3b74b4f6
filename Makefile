# pucsarcal build and test targets

NGSPICE  ?= ngspice
IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys
PYTHON_EXE ?= python3

RTL := rtl/sar_controller.sv

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/sar_controller_cosim.so
COSIM_OBJ := $(COSIM_DIR)/sar_controller_cosim_obj_dir
RTL_DIR   := build/rtl

.PHONY: cosim cosim-smoke rtl-test rtl-synth

# controller library for d_cosim
cosim: $(COSIM_LIB)

# vlnggen names the library after the first argument ending in .v, so the wrapper is copied under that name.
# It exits with status 0 even when Verilator fails, so the library and headers are checked afterwards.
$(COSIM_LIB): sim/sar_controller_cosim.sv $(RTL)
	@echo "cosim: building $@"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cp sim/sar_controller_cosim.sv $(COSIM_DIR)/sar_controller_cosim.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- -sv --top-module sar_controller_cosim \
	    sar_controller_cosim.v $(CURDIR)/$(RTL) > vlnggen.log 2>&1
	@if [ ! -f $@ ]; then tail -30 $(COSIM_DIR)/vlnggen.log; echo "cosim: FAILED, no $@"; exit 1; fi
	@$(MAKE) --no-print-directory cosim-ports || (rm -f $@; exit 1)
	@echo "cosim: $@ built"

# Check the port order that the decks rely on (see the wrapper).
.PHONY: cosim-ports
cosim-ports:
	@ports() { grep -o 'VL_DATA([^)]*)' $$1 | sed 's/^VL_DATA([0-9]*,//; s/)$$//' | tr '\n' ' '; }; \
	inputs=$$(ports $(COSIM_OBJ)/inputs.h); \
	outputs=$$(ports $(COSIM_OBJ)/outputs.h); \
	inouts=$$(ports $(COSIM_OBJ)/inouts.h); \
	echo "cosim: inputs [$$inputs] outputs [$$outputs] inouts [$$inouts]"; \
	if [ "$$inputs" != "in,2,0 " ] || [ "$$outputs" != "status,15,0 drive,30,0 " ] || [ -n "$$inouts" ]; then \
	    echo "cosim: FAILED, port order differs from [in,2,0] [status,15,0 drive,30,0]; fix the decks and the wrapper"; \
	    exit 1; \
	fi

# d_cosim smoke test, port order and timing through ngspice
cosim-smoke: $(COSIM_LIB)
	$(NGSPICE) -b tests/rtl/sar_controller_cosim_smoke.cir > $(COSIM_DIR)/smoke.log 2>&1 \
	    || (grep -E 'FAIL|passed' $(COSIM_DIR)/smoke.log; exit 1)
	@grep -E 'cal_done after|passed' $(COSIM_DIR)/smoke.log

# controller testbench in Icarus
rtl-test:
	@mkdir -p $(RTL_DIR)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(RTL_DIR)/sar_controller_tb.vvp \
	    tests/rtl/sar_controller_tb.sv $(RTL)
	$(VVP) -N $(RTL_DIR)/sar_controller_tb.vvp

# synthesis check, no latches allowed
# The kit's clock gate cell comes in as a black box from its Liberty, so it is the only latch that passes.
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

rtl-synth:
	@mkdir -p $(RTL_DIR)
	$(YOSYS) -q -l $(RTL_DIR)/synth.log -p "read_liberty -lib $(STDCELL_LIB); read_slang $(RTL); \
	    synth -top sar_controller; select -assert-none t:\$$*latch* t:\$$_DLATCH*; stat"
	@echo "rtl-synth: no latches"

# split capacitor array layout, and its picture for the documents
# The script also writes the drawn bridge's side beside the layout, which the calibration bench reads.
CDAC_GDS := build/gds/cdac.gds
CDAC_BRIDGE := build/gds/cdac_bridge.spice

$(CDAC_GDS) $(CDAC_BRIDGE) &: layout/cdac.py
	$(PYTHON_EXE) layout/cdac.py $(CDAC_GDS)

.PHONY: cdac-picture
cdac-picture: $(CDAC_GDS)
	$(PYTHON_EXE) layout/plot_cdac.py $(CDAC_GDS) doc/cdac_layout.png

# datasheet from a finished sign-off run, for example
#   make datasheet RUN_FOLDER=build/signoff RUN_NAME="CI run of 1a2b3c4"
# The curves need matplotlib, which CI does not install.
RUN_FOLDER ?= build/signoff
RUN_NAME ?= sign-off run in $(RUN_FOLDER)

.PHONY: datasheet
datasheet:
	python3 scripts/datasheet.py $(RUN_FOLDER) "$(RUN_NAME)"
	python3 scripts/datasheet_plots.py $(RUN_FOLDER) --out doc

# terms of the real-number model at each corner of the sign-off, kept out of CI
# Each corner's block runs go to build/model-terms/CORNER and its terms to model/terms/CORNER.txt, which is committed.
# The model bench fails where a file that the terms came from has changed since, until this target runs again.
MODEL_TERM_CORNERS := typical slow_cold fast_hot
MODEL_TERMS_RUN ?= make model-terms on $(shell git rev-parse --short HEAD)

.PHONY: model-terms
model-terms: cosim $(CDAC_GDS)
	@mkdir -p build/model-terms model/terms
	@pids=""; \
	for corner in $(MODEL_TERM_CORNERS); do \
	    echo "model-terms: $$corner, log in build/model-terms/$$corner.log"; \
	    MODEL_TERMS_RUN="$(MODEL_TERMS_RUN)" signoff sim checks/model_terms.toml terms --corner $$corner \
	        --out build/model-terms/$$corner > build/model-terms/$$corner.log 2>&1 & \
	    pids="$$pids $$corner:$$!"; \
	done; \
	failed=""; for entry in $$pids; do wait $${entry#*:} || failed="$$failed $${entry%%:*}"; done; \
	for corner in $(MODEL_TERM_CORNERS); do \
	    [ -f build/model-terms/$$corner/spec/terms/$$corner/model_terms.txt ] && continue; \
	    case " $$failed " in *" $$corner "*) ;; *) failed="$$failed $$corner";; esac; \
	done; \
	if [ -n "$$failed" ]; then \
	    for corner in $$failed; do echo "model-terms: FAILED at $$corner, see build/model-terms/$$corner.log"; done; \
	    echo "model-terms: no terms copied, so that every corner's terms come from one run"; exit 1; \
	fi; \
	for corner in $(MODEL_TERM_CORNERS); do \
	    cp build/model-terms/$$corner/spec/terms/$$corner/model_terms.txt model/terms/$$corner.txt; \
	done; \
	echo "model-terms: wrote model/terms/*.txt"

# measurement scripts
.PHONY: measure-test
measure-test:
	python3 -m pytest -q tests

# main job: the whole converter at typical, printing its codes
.PHONY: run
run: cosim $(CDAC_GDS)
	signoff sim signoff/adc.toml convert --corner typical --out build/run
	@cat build/run/spec/convert/typical/post.log

# every test, then the sign-off of both configurations side by side
# Each configuration writes its own log under build/check, which is printed once both have ended. Either one
# failing fails the target. The array's configuration takes a quarter of the cores, rounded up, and the
# converter's all of them, so that the array's nine runs end before the converter's last long runs.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES := $(shell nproc)
ARRAY_CORES := $(shell echo $$(( ($(CORES) + 3) / 4 )))

.PHONY: check
check: measure-test rtl-test rtl-synth cosim cosim-smoke $(CDAC_GDS) $(CDAC_BRIDGE)
	@mkdir -p build/check
	@pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=$(CORES); [ $$name = cdac ] && cores=$(ARRAY_CORES); \
	    echo "== signoff run $$config -j $$cores, log in build/check/$$name.log"; \
	    python3 scripts/cpu_time.py "signoff run $$config" --log build/check/$$name.log -- \
	        signoff run $$config -j $$cores & \
	    pids="$$pids $$!"; \
	done; \
	failed=0; \
	for pid in $$pids; do wait $$pid || failed=1; done; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== log of signoff run $$config"; \
	    cat build/check/$$name.log; \
	done; \
	for config in $(SIGNOFF_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    tail -n 2 build/check/$$name.log | sed "s|^|== $$name: |"; \
	done; \
	if [ $$failed = 1 ]; then echo "check: FAILED, a configuration did not pass or stay open"; exit 1; fi

# checks of the ripple bench kept out of CI, each recording its result even when it fails
# ripple-zero runs the bench with no ripple, which must read no code shift. ripple-mismatch runs the whole
# converter with 30 mV of ripple on mismatch samples 1 and 2, the fewest that the sign-off takes, so that the
# comparator and the array are not symmetric.
.PHONY: ripple-zero ripple-mismatch
ripple-zero: cosim $(CDAC_GDS)
	@mkdir -p build/ripple-zero
	@echo "ripple-zero: ripple bench at typical with no ripple, result in build/ripple-zero/result.txt"
	@signoff sim checks/ripple_zero.toml ripple --corner typical --out build/ripple-zero/run \
	    > build/ripple-zero/result.txt 2>&1 || echo "ripple-zero: ended with status $$?" >> build/ripple-zero/result.txt
	@$(MAKE) --no-print-directory judge-ripple RESULT=build/ripple-zero/result.txt ROW=supply_ripple_zero

RIPPLE_CORES ?= 2

ripple-mismatch: cosim $(CDAC_GDS)
	@mkdir -p build/ripple-mismatch
	@echo "ripple-mismatch: ripple bench at typical on mismatch samples 1 and 2, result in build/ripple-mismatch/result.txt"
	@signoff sim checks/ripple_mismatch.toml ripple --corner typical --samples 2 -j $(RIPPLE_CORES) --out build/ripple-mismatch/run \
	    > build/ripple-mismatch/result.txt 2>&1 || echo "ripple-mismatch: ended with status $$?" >> build/ripple-mismatch/result.txt
	@$(MAKE) --no-print-directory judge-ripple RESULT=build/ripple-mismatch/result.txt ROW=supply_ripple_mismatch

.PHONY: judge-ripple
judge-ripple:
	@cat $(RESULT)
	@grep -q "^row $(ROW), met" $(RESULT) || { echo "$(ROW): FAILED, see $(RESULT)"; exit 1; }
	@if grep -q -E "missed|ended with status" $(RESULT); then echo "$(ROW): FAILED, see $(RESULT)"; exit 1; fi
	@echo "$(ROW): met"

# block benches at the crossing corners, outside CI; make -j3 crossings runs three at once
CROSSING_BENCHES := sampler_hold sampler_droop sampler_settle sampler_track comparator_decision comparator cdac_lsb_range drivers_settle array
CROSSING_CORNERS := slow_hot fast_hot_low fast_cold_high slow_bcs fast_wcs
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)/$(corner)/result.txt))
# The whole-converter convert bench, for its inputs about zero, runs only at the two fast crossings, where the held
# plates leak most.
CROSSING_RUNS += build/crossings/convert/fast_cold_high/result.txt build/crossings/convert/fast_hot_low/result.txt

.PHONY: crossings crossing-runs FORCE
crossings: crossing-runs
	@echo "crossings: every result"
	@cat $(CROSSING_RUNS) | grep -E '^row |^crossings:|ngspice' || true
	@missing=0; for result in $(CROSSING_RUNS); do \
	    grep -q '^row ' $$result || { echo "crossings: no row judged in $$result"; missing=1; }; \
	done; \
	if grep -q -E 'missed|^crossings: .* status' $(CROSSING_RUNS) || [ $$missing = 1 ]; then \
	    echo "crossings: FAILED, see the rows above"; exit 1; \
	fi
	@echo "crossings: every row met"

crossing-runs: $(CROSSING_RUNS)

$(CROSSING_RUNS): $(CDAC_GDS) $(COSIM_LIB)

# Each run records its own result, so one failure does not stop the others.
build/crossings/%/result.txt: FORCE
	@mkdir -p $(@D)
	@bench=$(word 1,$(subst /, ,$*)); corner=$(word 2,$(subst /, ,$*)); \
	echo "crossings: $$bench at $$corner"; \
	signoff sim crossings/adc.toml $$bench --corner $$corner --out $(@D)/run > $@ 2>&1 \
	    || echo "crossings: $$bench at $$corner ended with status $$?" >> $@

FORCE:
