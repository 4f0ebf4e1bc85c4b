SIGNOFF ?= signoff
CONFIG := signoff/buffer.toml
CORNERS := tt_1p20V_27C ss_1p08V_m40C ff_1p32V_85C
PYTHON ?= python3

.PHONY: all build cosim netlists layout rules typical test unit signoff powerup cputime clean

all: build

build: cosim netlists layout

cosim:
	scripts/build_cosim.sh

netlists:
	$(PYTHON) scripts/gen_trim_dac.py

# the drawn core, from the kit's PCells and standard cells
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/layout_core.py

# the project's own measure of LU.b and the wide-metal spacing on the drawn core
rules: layout
	$(PYTHON) scripts/check_rules.py build/gds/core.gds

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

clean:
	rm -rf build
