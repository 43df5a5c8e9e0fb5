# ============================================================================
#  Makefile : liftring builds, benches and sign-off
# ============================================================================
SIGNOFF ?= signoff
CONFIG  := signoff/liftring.toml
CORNER  ?= tt
# wire loads of the ring stage and the PFD: 2 is the view CI judges
WIRES   ?= 2
PY      ?= python3

.PHONY: all build sim vco loop bench test unit pending plots tuning-plot lock-plot loop-full check-tools

all: build

# Nothing is compiled for the analog blocks: the netlists are the sources. The logic and
# the model are built inside their benches.
build: check-tools

check-tools:
	@command -v ngspice >/dev/null || { echo "missing tool: ngspice"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "missing tool: signoff (the project's sign-off command)"; exit 1; }
	@$(PY) -c "import numpy" || { echo "missing Python package: numpy"; exit 1; }

# The main job: the closed loop at the typical corner, its figures printed.
sim: build
	$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) loop --corner $(CORNER)

# One bench at one corner while designing: make bench B=vco CORNER=ss_hot
vco: build
	$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) vco --corner $(CORNER)
loop: sim
bench: build
	$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) $(B) --corner $(CORNER)

# The control logic's bench: Verilator cases around the model, Icarus reset test
.PHONY: logic
logic: build
	$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) logic --corner tt

# Tests of the project's own measuring functions (tests/test_*.py), before the sign-off
unit:
	$(PY) -m pytest -q tests

# What CI runs: the tests, the pending list, then the whole sign-off, whose verdict is the
# last line printed; the exit code is signoff's.
test: build unit
	@echo "== signoff/pending: rows not met and parts not built yet (each still run and printed) =="
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'
	@echo
	$(SIGNOFF) run $(CONFIG)

pending:
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# Plots committed under doc/img (generated; each PNG names its generator and its run).
# The tuning curves come from the vco bench at tt, 25 C (signoff runs the vco rows at the
# temperature ends only, so this target asks for 25 C by --at); the lock transient from
# the whole transistor loop (make loop-full first).
plots: tuning-plot lock-plot phase-noise-plot cold-start-plot

tuning-plot: build
	$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) vco --corner tt --at temp=25
	$(PY) tools/plot_tuning.py build/signoff/liftring-w$(WIRES).sim.vco/spec/vco/tt_temp_25.0/vco_table.csv doc/img/tuning_tt.png \
	  "liftring VCO tuning at tt, 25 C, wires = $(WIRES): vco bench on the schematic with junction areas (make tuning-plot, commit $$(git rev-parse --short HEAD))"

lock-plot:
	$(PY) tools/plot_lock.py build/signoff/liftring-w$(WIRES).sim.loop/spec/loop/$(CORNER)/loop_full doc/img/lock_$(CORNER).png \
	  "liftring lock at $(CORNER), every block on transistors (make loop-full, N = 16, 0.4 ns reference lead)"

# The model bench at tt for the phase noise and cold-start plots. Its own exit code is left
# to its rows, and each plot fails when the run wrote nothing for it. MODEL_TT names another
# run's folder (CI's) and MODEL_RUN that run in the captions.
MODEL_TT  ?= build/signoff/liftring-w$(WIRES).sim.model/spec/model/tt
MODEL_RUN ?= the model bench run by make
.PHONY: model-tt phase-noise-plot cold-start-plot
model-tt: build
	$(if $(filter build/%,$(MODEL_TT)),-$(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) model --corner tt)

# Phase noise by source at tt from the model bench's jitter budget
phase-noise-plot: model-tt
	$(PY) tools/plot_phase_noise.py $(MODEL_TT)/budget/phase_noise.csv \
	  doc/img/phase_noise_tt.png \
	  "liftring output phase noise at tt, N = 16, doubled wire loads: jitter budget estimate from $(MODEL_RUN) (make phase-noise-plot)"

# Cold start at tt, N = 16: the model bench's testbench and parameter file run again with a
# trace, which must end exactly as the bench's own run did
cold-start-plot: model-tt
	$(PY) tools/plot_cold_start.py $(MODEL_TT) doc/img/cold_start_tt.png \
	  "liftring cold start at tt, N = 16: the loop model with the control logic, parameters from $(MODEL_RUN) (make cold-start-plot)"

# The datasheet's generated tables from a sign-off build folder (CI's, or build/signoff/liftring-w2
# after signoff run) and the name of that run for the tables' introductions
DATASHEET_BUILD ?= build/signoff/liftring-w$(WIRES)
DATASHEET_RUN   ?= the sign-off run in $(DATASHEET_BUILD)
.PHONY: datasheet-tables
datasheet-tables:
	$(PY) tools/datasheet_tables.py $(DATASHEET_BUILD) --run "$(DATASHEET_RUN)"

# The whole transistor loop at one corner (over 90 min at tt: too long for CI, which runs the
# two-run form). It outgrows the loop bench's 90 minutes, so it runs through a configuration
# of its own in build/ that adds patience to the project's and leaves CI's limit alone. Its
# result is recorded in doc/loop-full.md, failures too.
LOOP_FULL_PATIENCE ?= 3
loop-full: build
	mkdir -p build
	printf 'include  = "$(CONFIG)"\npatience = $(LOOP_FULL_PATIENCE)\n' > build/loop-full.toml
	LIFTRING_LOOP=full $(SIGNOFF) sim build/loop-full.toml -D wires=$(WIRES) loop --corner $(CORNER) 2>&1 | tee build/loop-full-$(CORNER).log

# The reversed pump trim bus (tests/faults/reversed_trim.patch) on a copy of the project, loop
# bench at one corner (about 20 min: outside CI). Passes only when the bench rejects the copy.
# The corner must be one whose trim reads differently reversed: tt and ss_hot pick 4 and 10,
# which read the same, and ff_cold picks 2, which reads as 8.
REVERSED_CORNER ?= ff_cold
.PHONY: loop-reversed-trim
loop-reversed-trim: build
	rm -rf build/reversed-trim && mkdir -p build/reversed-trim
	git ls-files -z | xargs -0 cp --parents -t build/reversed-trim
	cd build/reversed-trim && patch -p1 < tests/faults/reversed_trim.patch
	-cd build/reversed-trim && $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) loop --corner $(REVERSED_CORNER) 2>&1 | tee ../reversed-trim-$(REVERSED_CORNER).log
	@grep -E '^(band|trim|charge_ratio|charge_ok|correction_ok|locked_settle|locked) = ' \
	  build/reversed-trim/build/signoff/liftring-w$(WIRES).sim.loop/spec/loop/$(REVERSED_CORNER)/command.log
	@grep -q '^locked = 0' build/reversed-trim/build/signoff/liftring-w$(WIRES).sim.loop/spec/loop/$(REVERSED_CORNER)/command.log \
	  && echo "reversed trim: rejected by the loop bench (locked = 0)" \
	  || { echo "reversed trim: not rejected, or the bench did not run to its verdict"; exit 1; }

# The jitter budget's sensitivity to the flicker's scale, outside CI: the model bench at tt
# with the budget's noise runs repeated at each scale of FLICKER_SCALES, then at the scale
# that reaches the random jitter row (from the default and the first scale). The figures are
# the log's "flicker" notes; the bench's own exit code is left to its rows.
FLICKER_SCALES ?= 10,30
.PHONY: flicker-sensitivity
flicker-sensitivity: build
	-LIFTRING_FLICKER=$(FLICKER_SCALES) $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) model --corner tt \
	  --out build/flicker 2>&1 | tee build/flicker-tt.log
	@grep -E '^# flicker' build/flicker/*/model/tt/command.log \
	  || { echo "flicker sensitivity: the bench printed no flicker figures"; exit 1; }

# The loop model's ring gain x0.62 (tests/faults/model_gain_062.patch) on a copy of the
# project, loop bench at tt (about 25 min: outside CI). Passes only when the bench prints
# the agreement and model_agreement's limit rejects it.
AGREE_MAX := $(shell sed -n '/^name = "model_agreement"/,/^max/s/^max = //p' signoff/liftring.limits.toml)
.PHONY: loop-model-gain
loop-model-gain: build
	rm -rf build/model-gain && mkdir -p build/model-gain
	git ls-files -z | xargs -0 cp --parents -t build/model-gain
	cd build/model-gain && patch -p1 < tests/faults/model_gain_062.patch
	-cd build/model-gain && $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) loop --corner tt 2>&1 | tee ../model-gain-tt.log
	@grep -E '^(band|trim|agree_ii_pct|agree_i_pct|agree_pct|locked) = ' \
	  build/model-gain/build/signoff/liftring-w$(WIRES).sim.loop/spec/loop/tt/command.log
	@test -n "$(AGREE_MAX)" || { echo "model gain: no model_agreement limit read"; exit 1; }
	@awk -v lim=$(AGREE_MAX) '/^agree_pct = / {seen = 1; if ($$3 + 0 > lim) bad = 1} \
	  END {exit !(seen && bad)}' build/model-gain/build/signoff/liftring-w$(WIRES).sim.loop/spec/loop/tt/command.log \
	  && echo "model gain x0.62: rejected by model_agreement (agree_pct over $(AGREE_MAX)%)" \
	  || { echo "model gain x0.62: not rejected, or the bench did not print its agreement"; exit 1; }

# The model's parameter sets for the logic's bench: the model bench at each corner, each
# run's parameter file copied to tests/cases/ with the run it came from in its first line.
# signoff sim exits 1 while a row of the bench is unmet or unprinted (the jitter estimate is
# not built), so the copy goes by the parameter file, which the bench writes only once
# every block has been measured, and which signoff removes before each run.
# The crossings get sets of their own, which the PFD and pump bench's pick reads there:
# each is a corner and the --at settings that differ from the corner's own, written sorted
# by name and with values as %g prints them, because the bench finds its set by that name.
MODEL_CORNERS   ?= tt ss_hot ff_cold
MODEL_CROSSINGS ?= ss_hot/temp=-40 ff_cold/temp=125/vdd=0.665 \
                   ss_hot/cscale=0.8/rscale=0.8 ff_cold/cscale=1.2/rscale=1.2
.PHONY: model-params
model-params: build
	for c in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) model --corner $$c; \
	  $(PY) benches/modelbench.py copy-params $$c \
	    build/signoff/liftring-w$(WIRES).sim.model/spec/model/$$c/model.params tests/cases/model_$$c.params || exit 1; \
	done
	for x in $(MODEL_CROSSINGS); do \
	  c=$${x%%/*}; s=$${x#*/}; name=$${c}_$$(echo $$s | tr '/=' '__'); out=build/model-params/$$name; \
	  rm -rf $$out; \
	  $(SIGNOFF) sim $(CONFIG) -D wires=$(WIRES) model --corner $$c --out $$out $$(echo $$s | sed 's#^#--at #; s#/# --at #g'); \
	  set -- $$out/spec/model/*/model.params; test $$# -eq 1 || { echo "$$name: $$# parameter files"; exit 1; }; \
	  $(PY) benches/modelbench.py copy-params "$$c $$(echo $$s | tr '/' ' ')" $$1 tests/cases/model_$$name.params || exit 1; \
	done

# The single-load view beside the doubled one that CI judges: every row at wires = 1, then
# doc/wire-loads.md from both reports. DOUBLE names the wires = 2 run's report (CI's), and
# DOUBLE_COMMIT its commit when that is not the checkout's HEAD. signoff exits 1 when a row
# is missed at wires = 1, which the document reports, so only a higher code stops here; a
# run that left no report stops the tool. JOBS limits the cores that signoff uses.
DOUBLE        ?= build/signoff/liftring-w2/report.json
DOUBLE_COMMIT ?=
WIRES_LEFT_OUT := Faults are left out of the single-load run (--only spec), because each reruns a bench to show that a planted bug is caught, which does not bear on wire loads.
.PHONY: wire-loads
wire-loads: build
	$(SIGNOFF) run $(CONFIG) -D wires=1 --only spec $(if $(JOBS),-j $(JOBS)); rc=$$?; [ $$rc -le 1 ] || exit $$rc
	$(PY) tools/wire_loads.py --single build/signoff/liftring-w1/report.json --double $(DOUBLE) \
	  $(if $(DOUBLE_COMMIT),--double-commit $(DOUBLE_COMMIT)) --left-out "$(WIRES_LEFT_OUT)" \
	  --out doc/wire-loads.md

# Each block's shortest bench once at the crossings of the corners (slow and cold, fast and
# hot at low supply, passives against transistors), two cases at a time with one ngspice
# run each: doc/crossings.md. Exits 1 when a run fails or a row is missed, after writing
# the document.
CROSSING_BENCHES ?= vco model pfdcp
.PHONY: crossings
crossings: build
	LIFTRING_JOBS=1 $(PY) tools/crossings.py $(CROSSING_BENCHES)

# The control logic through the kit's stock ORFS asap7 flow, timed at the slow and fast
# Liberty corners (the flow bench's script, in build/flow), and its routed layout drawn
# from that run's GDS into doc/img.
PYTHON_EXE ?= python3
FLOW_WORK  := build/flow
.PHONY: flow flow-plot
flow:
	$(PY) flow/flow.py --work $(FLOW_WORK)

flow-plot: flow
	$(PYTHON_EXE) tools/plot_layout.py $(FLOW_WORK)/results/asap7/liftring_ctrl/base/6_final.gds \
	  doc/img/layout_logic.png \
	  "liftring_ctrl routed on ASAP7 by the stock ORFS flow (make flow-plot at commit $$(git rev-parse --short HEAD))"
