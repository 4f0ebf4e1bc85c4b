SIGNOFF ?= signoff
CONFIG := signoff/buffer.toml
CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C
PYTHON ?= python3
JOBS ?= 4
# the drawn leaves, each from the kit's PCells and standard cells by its own script
LEAVES := core cal_switches nonoverlap comparator

.PHONY: all build cosim netlists layout $(addprefix layout_,$(LEAVES)) extracted $(addprefix extracted_,$(LEAVES)) rules typical test unit signoff powerup cputime top_spread held_spread model_parameters model_fault ccb_worth blc_attempts pd_run plots datasheet clean

all: build

build: cosim netlists extracted

cosim:
	scripts/build_cosim.sh

netlists:
	$(PYTHON) scripts/gen_trim_dac.py

KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
layout: $(addprefix layout_,$(LEAVES))

# the kit's PCell library writes its preprocessed code into the temporary folder under fixed
# names, so each drawing takes a folder of its own; builds of planted faults run side by side
$(addprefix layout_,$(LEAVES)):
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(KLAYOUT) scripts/$@.py; status=$$?; rm -rf $$scratch; exit $$status

# magic's extraction of each drawn leaf, through a configuration that lists the leaves alone, with
# the fingers of each device joined into one; the configurations in signoff/ simulate these netlists
extracted: $(addprefix extracted_,$(LEAVES))

$(addprefix extracted_,$(LEAVES)): extracted_%: layout_%
	$(SIGNOFF) extract scripts/extract_leaves.toml $*
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice build/extracted/$*_merged.spice

# the project's own measure of LU.b and the wide-metal spacing on each drawn leaf
rules: layout
	for leaf in $(LEAVES); do \
	    $(PYTHON) scripts/check_rules.py build/gds/$$leaf.gds || exit 1; \
	done

# the calibrated buffer at typical, both levels, no mismatch
typical: build
	$(SIGNOFF) sim $(CONFIG) top --corner tt_1p20V_27C --samples 0 -j 2

unit: build
	tests/run_unit.sh

# every configuration in signoff/, whole
signoff: build
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

test: unit rules signoff

# power-up with reset released 20 us after vdd is in range, recorded in doc/runs
powerup: build
	mkdir -p doc/runs
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner --at ramp_us=0.1,100 -j 2 --out build/powerup/$$corner || exit 1; \
	done 2>&1 | grep -v '^Not a sign-off' | tee doc/runs/powerup.txt

# cpu time of the top run at the cold corner: the nominal run and two mismatch samples on one
# core (signoff takes no single sample), recorded in doc/runs
cputime: build
	mkdir -p doc/runs
	{ /usr/bin/time -f 'cpu_s_three_runs = %U' $(SIGNOFF) sim $(CONFIG) top --corner ss_1p08V_m40C --at vref=0.35 --samples 2 -j 1 --out build/cputime; } 2>&1 \
	    | grep -v '^Not a sign-off' | tee doc/runs/cputime.txt

# the top bench on 30 mismatch samples at each corner and level, every sample's figures with
# their spread, recorded in doc/runs; a run that prints no figures is listed there and fails the target
TOP_FIGURES := offset_untrimmed_mv,cal_cycles,offset_mv,error_mv,idle_ua,switch_step_mv,code_final
top_spread: build
	rm -rf build/top_spread
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) top --corner $$corner --samples 30 -j $(JOBS) --out build/top_spread/$$corner > /dev/null || true; \
	done
	{ echo 'top bench, 30 mismatch samples at each corner and level, extracted core, switches, nonoverlap block and comparator (make top_spread)'; \
	  $(PYTHON) scripts/run_table.py spread --bench top --figures $(TOP_FIGURES) \
	    --runs $(addprefix build/top_spread/,$(CORNERS)); } > doc/runs/top_spread.txt; \
	status=$$?; tail -n 1 doc/runs/top_spread.txt; exit $$status

# a code searched at one end of the temperature range and read at the other, 40 mismatch samples
# at each corner and level, recorded in doc/runs
held_spread: build
	rm -rf build/held_spread
	for corner in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) held_mismatch --corner $$corner --samples 40 -j $(JOBS) --out build/held_spread/$$corner > /dev/null || true; \
	done
	{ echo 'held_mismatch, 40 mismatch samples at each corner and level, extracted core, switches, nonoverlap block and comparator (make held_spread)'; \
	  $(PYTHON) scripts/run_table.py spread --bench held_mismatch \
	    --figures held_cold_to_hot_mv,held_hot_to_cold_mv,code_cold,code_hot \
	    --runs $(addprefix build/held_spread/,$(CORNERS)); } > doc/runs/held_spread.txt; \
	status=$$?; tail -n 1 doc/runs/held_spread.txt; exit $$status

# the model's parameters at typical, which the logic benches read
MODEL_RUN := spec/model/tt_1p20V_27C
WAKE_RUN := spec/wake/tt_1p20V_27C_cload_50p_vref_0.3
model_parameters: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt_1p20V_27C --samples 0 -j 1 --out build/model_parameters
	$(SIGNOFF) sim $(CONFIG) wake --corner tt_1p20V_27C --at vref=0.3 --at cload=50p --samples 0 -j 1 \
	    --out build/model_parameters_wake
	wake=$$(sed -n 's/^wake_start_us *= *\([-+0-9.eE]*\)$$/\1/p' build/model_parameters_wake/$(WAKE_RUN)/run.log); \
	[ -n "$$wake" ] || { echo 'no wake_start_us in the wake run'; exit 1; }; \
	wake_ns=$$(awk -v us="$$wake" 'BEGIN { printf "%.1f", us * 1000 }'); \
	{ echo '// generated by make model_parameters: benches/model.py at tt_1p20V_27C, the buffer with its extracted core,'; \
	  echo '// and the wake delay from benches/wake.spice there (vref 0.3 V, 50 pF), from pd falling to out at a tenth of its level'; \
	  sed -n 's/^`define BUFFER_MODEL_PARAMETERS \(.*\)$$/`define BUFFER_MODEL_TT_1P20V_27C \1, .WAKE_DELAY_NS('"$$wake_ns"')/p' \
	    build/model_parameters/$(MODEL_RUN)/buffer_model_parameters.svh; } > rtl/buffer_model_tt_1p20V_27C.svh

# the model bench on a copy with the bias generator's planted fault, beside the clean run, recorded in doc/runs
model_fault: build
	rm -rf build/model_fault
	mkdir -p build/model_fault/copy/build doc/runs
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C build/model_fault/copy
	cp -r build/gds build/cosim build/extracted build/model_fault/copy/build/
	cd build/model_fault/copy && patch -s -p1 < tests/faults/bias_mirror_width.patch
	$(SIGNOFF) sim $(CONFIG) model --corner tt_1p20V_27C --samples 0 -j 1 --out build/model_fault/clean > /dev/null
	cd build/model_fault/copy && $(SIGNOFF) sim $(CONFIG) model --corner tt_1p20V_27C --samples 0 -j 1 --out ../fault > /dev/null
	for run in clean fault; do \
	    grep -E '^[a-z0-9_]+ = ' build/model_fault/$$run/$(MODEL_RUN)/command.log | sed 's/ = / /' | sort > build/model_fault/$$run.txt; \
	done
	echo 'model bench at tt_1p20V_27C, clean and with tests/faults/bias_mirror_width.patch (make model_fault)' > doc/runs/model_fault.txt
	{ echo 'figure clean fault'; join -j 1 -o 1.1,1.2,2.2 build/model_fault/clean.txt build/model_fault/fault.txt; } \
	    | column -t >> doc/runs/model_fault.txt

# the core with and without the bias-line capacitor at equal phase margin, on the schematics,
# recorded in doc/runs
ccb_worth: netlists
	mkdir -p doc/runs
	$(PYTHON) scripts/ccb_worth.py --jobs 2

# the whole buffer with its logic powered down after done and during the search at typical, each
# woken and held or calibrated again, recorded in doc/runs
pd_run: build
	mkdir -p doc/runs
	{ echo 'pd_run, the whole buffer with its logic at tt_1p20V_27C, extracted core (make pd_run): pd high from'; \
	  echo '70 to 80 us after done (during_search=0) or from 30 to 40 us in the search (during_search=1);'; \
	  echo 'errors held over 5 us after the first and the last rise of done'; \
	  $(SIGNOFF) sim scripts/pd_run.toml pd_run --corner tt_1p20V_27C --at during_search=0,1 --samples 0 -j 2 \
	    --out build/pd_run 2>&1 | grep -v '^Not a sign-off'; } | tee doc/runs/pd_run.txt

# the other bias-line variants tried against ccb_worth's aim, recorded in doc/runs
blc_attempts: netlists
	mkdir -p doc/runs
	$(PYTHON) scripts/blc_attempts.py --jobs 2

# datasheet plots from fresh runs, the offsets of the last sign-off run of the buffer and each
# drawn leaf, through a virtual environment of their own that holds what the plot scripts import
SIGNOFF_RUNS ?= build/signoff
PLOT_PYTHON := build/plotenv/bin/python
$(PLOT_PYTHON):
	$(PYTHON) -m venv build/plotenv
	$(PLOT_PYTHON) -m pip install -q --no-cache-dir matplotlib numpy klayout

plots: build $(PLOT_PYTHON)
	$(PLOT_PYTHON) scripts/plot_datasheet.py open_loop loop_gain phase_margin_load psrr calibration noise
	$(PLOT_PYTHON) scripts/plot_datasheet.py offset_trim --run $(SIGNOFF_RUNS)/buffer
	for leaf in $(LEAVES); do \
	    width=600; [ $$leaf = core ] && width=1000; \
	    GDS=build/gds/$$leaf.gds PNG=doc/plots/$${leaf}_layout.png WIDTH=$$width $(PLOT_PYTHON) scripts/plot_layout.py || exit 1; \
	done

# results table of the last sign-off runs
datasheet:
	$(PYTHON) scripts/datasheet_table.py $(SIGNOFF_RUNS)/buffer $(SIGNOFF_RUNS)/core $(SIGNOFF_RUNS)/crossings

clean:
	rm -rf build
