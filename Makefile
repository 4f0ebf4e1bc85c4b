SIGNOFF ?= signoff
CONFIG := signoff/buffer.toml
CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C
PYTHON ?= python3

.PHONY: all build cosim netlists typical test unit signoff powerup cputime crossings clean

all: build

build: cosim netlists

cosim:
	scripts/build_cosim.sh

netlists:
	$(PYTHON) scripts/gen_trim_dac.py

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

test: unit signoff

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

# the specification's crossings outside the three corners, recorded in doc/runs
CROSSINGS := ss_1p08V_m40C_bcs ff_1p08V_85C ss_1p08V_85C_wcs
CROSSING_BENCHES := open_loop loop_gain step startup comparator nonoverlap held
crossings: build
	mkdir -p doc/runs
	for corner in $(CROSSINGS); do \
	    for bench in $(CROSSING_BENCHES); do \
	        $(SIGNOFF) sim sweeps/crossings.toml $$bench --corner $$corner -j 4 --out build/crossings/$$corner.$$bench; \
	    done; \
	done 2>&1 | grep -E '^(row|SIGNOFF)' | tee doc/runs/crossings.txt

clean:
	rm -rf build
