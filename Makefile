PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
LIBERTY_SLOW := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

PACKAGES := numpy pytest matplotlib
JOBS ?= 4

.PHONY: all packages test top model model-records plots flow flow-build lorx mismatch timing layout extract layout-png signoff lock clean

all: test timing

# PYTHON PACKAGES
# Installed into the interpreter itself, because an empty HOME has no user
# site.
packages:
	PIP_DISABLE_PIP_VERSION_CHECK=1 PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet --root-user-action=ignore $(PACKAGES)

# TESTS
test: packages
	$(PYTHON) -m pytest -q tests

# MAIN JOB
# The whole circuit at typical: capture, trim, trimmed run and stiff reference.
# The mismatch samples are left out, since each adds a whole-circuit run.
top: packages extract
	$(SIGNOFF) sim signoff/hulda.toml top --corner tt --samples 0

# MISMATCH
# 30 fixed-seed mismatch samples of the array-only staircase at typical, on
# a stiff rail. The spread of INL and full-code amplitude is recorded in the
# mismatch note. The logs are not piped into tee, so that a failed sample
# stops the target.
MISMATCH_LOGS = build/signoff/mismatch.sim.array_staircase/spec/array_staircase/tt_sample_*/post.log
mismatch: packages extract
	mkdir -p build
	$(SIGNOFF) sim -j $(JOBS) tb/mismatch.toml array_staircase --corner tt --samples 30 > build/mismatch.log; \
	  status=$$?; cat build/mismatch.log; exit $$status
	$(PYTHON) -m hulda.staircase --spread $(MISMATCH_LOGS) >> build/mismatch.log; \
	  status=$$?; tail -n 3 build/mismatch.log; exit $$status

# ENVELOPE MODEL
model: packages extract
	$(SIGNOFF) sim signoff/hulda.toml model --corner tt

# The 64-code AM-AM and AM-PM, the AM spectrum over 64 AM periods and the
# trim's spread over capture seeds 1 to 20, at typical. The files are left in
# build/signoff/model_records.sim.model_records/spec/model_records/tt/.
model-records: packages extract
	$(SIGNOFF) sim tb/model_records.toml model_records --corner tt

lorx: extract
	$(SIGNOFF) sim signoff/hulda.toml lorx_startup lorx_loop --corner tt,slow,fast

# LOGIC FLOW
# The stock OpenROAD flow of the logic with its routed reports, as the flow
# bench runs it. ROUTE_ITERATIONS=0 stops detailed routing after its first
# iteration for a quicker development route. flow-build reruns the flow only
# when the RTL or one of the flow's own files is newer than the last complete
# build with the same limit, whose last step writes its stamp.
ROUTE_ITERATIONS ?= 64
FLOW_SOURCES := rtl/hulda_logic.sv tb/hulda_logic_power.sv hulda/flow.py hulda/logic.py \
	$(addprefix flow/,config.mk fastroute.tcl hulda_logic.sdc annotation.tcl report.tcl power.tcl run.sh)
FLOW_DONE := build/flow/done.$(ROUTE_ITERATIONS)
$(FLOW_DONE): $(FLOW_SOURCES)
	ROUTE_ITERATIONS=$(ROUTE_ITERATIONS) flow/run.sh

flow-build: $(FLOW_DONE)

flow:
	flow/bench.sh

# LOGIC TIMING
# A pre-layout synthesis and OpenSTA run of hulda_logic at ss_100C_1v60 and
# ss_n40C_1v60.
timing:
	mkdir -p build/timing
	ln -sfn $(LIBERTY_SLOW) build/timing/corner.lib
	ln -sfn $(FLOW_HOME)/scripts/abc_area.script build/timing/abc_area.script
	TMPDIR=/tmp yosys -q -l build/timing/yosys.log flow/timing.ys
	openroad -exit -no_init flow/timing.tcl > build/timing/timing.log 2>&1
	grep -E '^(stage|scale|past|code|coefficients|refresh|worst)' build/timing/timing.log

# LAYOUT
# The array's GDS, drawn with the klayout module of $(PYTHON_EXE).
layout:
	$(PYTHON_EXE) layout/dac_array.py build/layout/dac_array.gds

# Magic's extraction of the drawn array, and the copy that the whole-circuit
# benches simulate, with the smallest coupling capacitors moved to ground
# and the fingers of each transistor merged into one instance.
extract: layout
	$(SIGNOFF) extract signoff/dac_array.toml dac_array
	$(PYTHON) layout/lump_extraction.py build/extracted/dac_array.spice build/extracted/dac_array_lumped.spice

layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/dac_array.gds doc/plots/dac_array_layout.png

# DATASHEET PLOTS
# Drawn from the tt runs of the model and top benches that `signoff run`
# leaves (CI's runs); set MODEL_RUN and TOP_RUN to use other run folders.
MODEL_RUN ?= build/signoff/hulda/spec/model/tt
TOP_RUN ?= build/signoff/hulda/spec/top/tt
plots: packages layout-png
	$(PYTHON) -m hulda.plots --model $(MODEL_RUN) --top $(TOP_RUN) --out doc/plots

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
