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
	    $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner -j 2 --out build/powerup/$$corner || exit 1; \
	done 2>&1 | grep -v '^Not a sign-off' | tee doc/runs/powerup.txt

# cpu time of one top run on a mismatch sample at the cold corner, recorded in doc/runs
cputime: build
	mkdir -p doc/runs
	{ /usr/bin/time -f 'cpu_s = %U' $(SIGNOFF) sim $(CONFIG) top --corner ss_1p08V_m40C --at vref=0.35 --samples 1 --out build/cputime; } 2>&1 \
	    | grep -v '^Not a sign-off' | tee doc/runs/cputime.txt

clean:
	rm -rf build
