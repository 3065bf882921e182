PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIBERTY_SLOW := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

.PHONY: all test top lorx timing layout layout-png signoff lock clean

all: test timing

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole circuit at typical: capture, trim, trimmed run and stiff reference.
# The mismatch samples are left out, since each adds a whole-circuit run.
top:
	$(SIGNOFF) sim signoff/hulda.toml top --corner tt --samples 0

lorx:
	$(SIGNOFF) sim signoff/hulda.toml lorx_startup lorx_loop --corner tt,slow,fast

# LOGIC TIMING
# A pre-layout synthesis and OpenSTA run of hulda_logic at ss_100C_1v60.
timing:
	mkdir -p build/timing
	ln -sfn $(LIBERTY_SLOW) build/timing/corner.lib
	TMPDIR=/tmp yosys -q -l build/timing/yosys.log flow/timing.ys
	openroad -exit -no_init flow/timing.tcl > build/timing/timing.log 2>&1
	grep -E '^(stage|past|code|worst)' build/timing/timing.log

# LAYOUT
# The array's GDS, drawn with the klayout module of $(PYTHON_EXE).
layout:
	$(PYTHON_EXE) layout/dac_array.py build/layout/dac_array.gds

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dac_array.gds doc/dac_array_layout.png

# SIGN-OFF
signoff:
	set -e; for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
