# PROJECT ENVIRONMENT
# .ci/run builds build/venv. Every target, and every command bench that signoff starts from one, runs on it
# where it exists, since those benches need numpy and scipy.
ifneq ($(wildcard build/venv/bin/python3),)
export PATH := $(CURDIR)/build/venv/bin:$(PATH)
endif

PYTHON ?= python3
CONFIG := signoff/pll.toml
CROSSINGS_CONFIG := signoff/crossings.toml
PASSIVES_CONFIG := signoff/passives.toml
CORNER ?= tt
BLOCK_DECKS := $(wildcard benches/*.sp)

.PHONY: lock lock-whole swaps subdecks tuning power divider divider-bands divider-amplitude divider-sideband divider-supply divider-pvt divider-spread model model-plot logic test unit signoff pending blocks plots lock-copy clean crossings wire-load ilfd-mismatch flow wake\
	layout-plot datasheet ci-times pump-hold

# MAIN JOB
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

tuning power:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# DIVIDER
# The divider bench at one corner (CORNER=ss). Outside CI: every band at the three control points, the
# injection amplitude, the sideband transfer fitted to Adler's equation, and the stand-in for the bias and
# regulator against the blocks themselves, at the 8 GHz band.
DIVIDER_SWEEPS := divider-bands divider-amplitude divider-sideband divider-supply

divider:
	signoff sim $(CONFIG) divider --corner $(CORNER)

$(DIVIDER_SWEEPS):
	$(PYTHON) -m benches.divider --corner $(CORNER) --sweep $(@:divider-%=%)

# DIVIDER OVER PROCESS, SUPPLY AND TEMPERATURE
# Outside CI: the divider's chirp at trim 4 against the VCO at the bands kept for N = 24 and N = 32, at each
# point of PVT_PROCESSES, PVT_SUPPLIES and PVT_TEMPERATURES, JOBS points at once. Each point prints into
# build/divider_pvt/PROCESS_VDD_TEMP.txt and runs in build/divider_pvt/runs/PROCESS_VDD_TEMP; a point that fails
# does not stop the others. python3 -m sim.divider_pvt then writes the table into doc/divider.md, failures
# included, and fails when a point has no output.
PVT_PROCESSES ?= tt ss ff
PVT_SUPPLIES ?= 0.665 0.70 0.735
PVT_TEMPERATURES ?= -40 25 125
PVT_POINTS := $(strip $(foreach process,$(PVT_PROCESSES),$(foreach vdd,$(PVT_SUPPLIES),\
	$(foreach temp,$(PVT_TEMPERATURES),$(process)_$(vdd)_$(temp)))))
PVT_PART = $(word $(2),$(subst _, ,$(1)))
PVT_COMMAND = $(PYTHON) -m benches.divider_pvt --process $(call PVT_PART,$(1),1) --vdd $(call PVT_PART,$(1),2) \
	--temp $(call PVT_PART,$(1),3) --out build/divider_pvt/runs/$(1)

divider-pvt:
	@$(MAKE) --no-print-directory -j$(JOBS) $(PVT_POINTS:%=divider-pvt-run-%)
	$(PYTHON) -m sim.divider_pvt $(PVT_POINTS)

divider-pvt-run-%:
	@mkdir -p build/divider_pvt
	@rm -rf build/divider_pvt/runs/$*
	@echo "$* started"
	@start=$$(date +%s); output=build/divider_pvt/$*.txt; \
	echo '$$ $(strip $(call PVT_COMMAND,$*))' > $$output; \
	$(call PVT_COMMAND,$*) >> $$output 2>&1; status=$$?; \
	echo "exit $$status after $$(($$(date +%s) - start)) s" >> $$output; \
	echo "$* exit $$status"

# DIVIDER SPREAD
# Outside CI, after make divider-pvt: the divider's free-running offset at trim 4 at each point's bands and
# control voltages, for a divider subcircuit given as ILFD=FILE (blocks/ilfd.sp unless set).
divider-spread:
	$(PYTHON) -m benches.divider_spread --jobs $(or $(JOBS),2) $(if $(ILFD),--ilfd $(ILFD)) $(if $(VREG),--vreg $(VREG)) $(if $(TRIM),--trim $(TRIM))

# MODEL
# The model bench at one corner (CORNER=ss). benches/model.py draws the phase noise by source into its run
# folder; model-plot copies the typical one, from make model or from python3 -m benches.model, into doc/.
MODEL_PLOT := $(firstword $(wildcard build/signoff/pll.sim.model/spec/model/tt/phase_noise.png \
	build/model/tt/phase_noise.png))

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

model-plot:
	@test -n "$(MODEL_PLOT)" || { echo "no typical model run in build/" >&2; exit 1; }
	cp $(MODEL_PLOT) doc/phase_noise_tt.png

# LOGIC
# The logic bench runs once: no corner bears on it.
logic:
	signoff sim $(CONFIG) logic

# BLOCK DECKS
blocks: $(BLOCK_DECKS:benches/%.sp=block-%)

block-%:
	$(PYTHON) -m sim.deck benches/$*.sp --corner $(CORNER)

# CROSSINGS
# Outside CI: the tuning bench and every block deck at each crossing of sim/spice.py and at typical, and the
# model bench at each crossing. make -j3 crossings runs three at once, longest first. Each run prints into
# build/crossings/DECK.POINT.txt; a run that fails does not stop the others, and the target fails at its end.
CROSSINGS := typical_cold slow_hot fast_cold fast_hot_low slow_cold_passives_low fast_hot_passives_high
CROSSING_DECKS := $(filter-out standins standin_dividers tuning chkdiv ilfd,$(BLOCK_DECKS:benches/%.sp=%))
CROSSING_RUNS := model.slow_hot $(foreach point,tt $(CROSSINGS),chkdiv.$(point)) \
	$(filter-out model.slow_hot,$(CROSSINGS:%=model.%)) \
	$(foreach deck,ilfd tuning $(CROSSING_DECKS),$(foreach point,tt $(CROSSINGS),$(deck).$(point)))
CROSSING_COMMAND = $(if $(filter tuning model,$(1)),-m benches.$(1),-m sim.deck benches/$(1).sp)

crossings: $(CROSSING_RUNS:%=crossing-run-%)
	@if ls build/crossings/*.failed >/dev/null 2>&1; then \
		echo "failed at the crossings:" $$(cd build/crossings && ls *.failed | sed 's/\.failed$$//') >&2; \
		exit 1; fi

crossing-run-%:
	@mkdir -p build/crossings
	@rm -f build/crossings/$*.failed
	@echo "$* started"
	@$(PYTHON) $(call CROSSING_COMMAND,$(basename $*)) --corner $(patsubst .%,%,$(suffix $*)) \
		> build/crossings/$*.txt 2>&1 || { touch build/crossings/$*.failed; echo "$* failed" >&2; }

# WIRE LOAD
# Outside CI: every bench with corners and the pfd and cp decks at each corner, at the corners' own wire load and
# at twice it (LOADS, in fF). JOBS runs go at once, longest first; the loop bench runs two simulations of its own.
# Each run prints into build/wire_load/BENCH.CORNER.LOAD.txt, and each signoff run has its own folder, since two
# runs of one bench would share build/signoff/pll.sim.BENCH. A run that fails, or gives a row no figure, does not
# stop the others, and the target fails at its end. python3 -m sim.wire_load then writes doc/wire_load.md.
WIRE_BENCHES ?= loop divider power model spur tuning
WIRE_DECKS ?= cp pfd
WIRE_CORNERS ?= tt ss ff
LOADS ?= 0.15 0.3
JOBS ?= 2
# The power row holds at tt alone, so the power bench runs there alone.
WIRE_RUNS := $(filter-out $(foreach corner,$(filter-out tt,$(WIRE_CORNERS)),power.$(corner).%),\
	$(foreach run,$(WIRE_BENCHES) $(WIRE_DECKS),\
	$(foreach corner,$(WIRE_CORNERS),$(foreach load,$(LOADS),$(run).$(corner).$(load)))))
WIRE_PART = $(word $(2),$(subst ., ,$(1)))
WIRE_LOAD = $(patsubst $(call WIRE_PART,$(1),1).$(call WIRE_PART,$(1),2).%,%,$(1))
WIRE_COMMAND = $(if $(filter $(call WIRE_PART,$(1),1),$(WIRE_DECKS)),\
	$(PYTHON) -m sim.deck benches/$(call WIRE_PART,$(1),1).sp,\
	signoff sim $(CONFIG) $(call WIRE_PART,$(1),1) --out build/wire_load/runs/$(1)) \
	--corner $(call WIRE_PART,$(1),2) --at cwire=$(call WIRE_LOAD,$(1))e-15

wire-load:
	@$(MAKE) --no-print-directory -j$(JOBS) $(WIRE_RUNS:%=wire-load-run-%)
	@failed=$$(for run in $(WIRE_RUNS); do test -e build/wire_load/$$run.failed && echo $$run; done); \
	if [ -n "$$failed" ]; then echo "failed at the wire loads:" $$failed >&2; exit 1; fi

# A signoff run exits 1 when a row misses its limit, which is a result here: only a run that ends without a row
# line, or with a row not measured, has failed. The bench's own printout follows signoff's, for its other figures.
wire-load-run-%:
	@mkdir -p build/wire_load
	@rm -rf build/wire_load/$*.failed build/wire_load/runs/$*
	@echo "$* started"
	@start=$$(date +%s); output=build/wire_load/$*.txt; \
	echo '$$ '"$$(echo $(call WIRE_COMMAND,$*))" > $$output; \
	$(call WIRE_COMMAND,$*) >> $$output 2>&1; status=$$?; \
	for log in build/wire_load/runs/$*/spec/*/*/command.log; do \
		test -f $$log && { echo "$$ cat $$log"; cat $$log; } >> $$output; done; \
	echo "exit $$status after $$(($$(date +%s) - start)) s" >> $$output; \
	if [ $$status -ne 0 ] && { test -n "$(filter $(call WIRE_PART,$*,1),$(WIRE_DECKS))" || \
		! grep -q '^row ' $$output || grep -q '^row [^,]*, not measured' $$output; }; then \
		touch build/wire_load/$*.failed; echo "$* failed" >&2; else echo "$* done"; fi

# LOGIC FLOW
# The kit's stock OpenROAD flow on the logic, as the flow bench runs it; layout-plot draws its routed GDS into
# doc/layout.png.
FLOW_GDS := build/signoff/pll.sim.flow/spec/flow/tt/results/asap7/pll_ctrl/base/6_final.gds

flow:
	signoff sim $(CONFIG) flow

layout-plot:
	@test -f $(FLOW_GDS) || { echo "no flow run in build/: make flow" >&2; exit 1; }
	$${PYTHON_EXE:-python3} flow/plot.py $(FLOW_GDS) $(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp doc/layout.png

# DATASHEET
# doc/datasheet.md from the spec tables of the last run of each configuration (make signoff).
datasheet:
	$(PYTHON) -m sim.datasheet build/signoff/pll/spec build/signoff/crossings/spec build/signoff/passives/spec $(if $(RUN),--run "$(RUN)")

# DIVIDER MISMATCH
# Outside CI: ten fixed seeds of delvtrand on every divider device, free-running with injection off.
ilfd-mismatch:
	$(PYTHON) -m benches.ilfd_mismatch --corner $(CORNER)

# PUMP HOLD
# Outside CI: dn held on for 60 ns from each mismatch seed's parked point at the corner's 8 GHz code and control
# voltage, the dummy node against vctrl and the down current's drift. Three seeds run at once, each in a folder
# of its own under build/pump_hold/CORNER.
pump-hold:
	$(PYTHON) -m benches.pump_hold --corner $(CORNER)

# TESTS
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# The crossings and passives runs go beside the main run, not after it. Their printouts go to
# build/signoff/NAME.txt, outside the folders that signoff empties, and are printed after the main run's. All
# three always run, and the target fails when any fails.
# The main run takes SIGNOFF_JOBS cores, more than the machine has, so that every bench at every corner starts
# at once and the loop bench's long chain of runs is not queued behind the others; the benches that run several
# decks at a time give way to the chains (sim/decks.py, yield_cores). Each of the five faults then gets
# SIGNOFF_JOBS / 5 cores, and its corners run side by side.
SIGNOFF_JOBS ?= 18

signoff:
	@mkdir -p build/signoff
	@signoff run $(CROSSINGS_CONFIG) > build/signoff/crossings.txt 2>&1 & crossings=$$!; \
	signoff run $(PASSIVES_CONFIG) > build/signoff/passives.txt 2>&1 & passives=$$!; \
	status=0; signoff run $(CONFIG) -j $(SIGNOFF_JOBS) || status=1; \
	wait $$crossings || status=1; wait $$passives || status=1; \
	echo "$$ signoff run $(CROSSINGS_CONFIG)"; cat build/signoff/crossings.txt; \
	echo "$$ signoff run $(PASSIVES_CONFIG)"; cat build/signoff/passives.txt; exit $$status

# CI TIMES
# The minutes of each stage and the longest benches of finished sign-off runs (RUNS, the folders under
# build/signoff), from the times of signoff's own files.
RUNS ?= build/signoff/pll build/signoff/crossings build/signoff/passives

ci-times:
	$(PYTHON) -m sim.ci_times $(RUNS)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

lock-copy:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec

# WHOLE TRANSISTOR DECK
# Outside CI: the whole deck from the preset for 100 reference cycles, which records its own CPU minutes.
lock-whole:
	$(PYTHON) -m benches.loop --whole 100

# WAKE FROM STANDBY
# Outside CI: the whole deck out of standby at the held voltage, div_rst released and the detector enabled
# together after a reference edge, for 30 reference cycles: the first phase error and the cycles to settle.
wake:
	$(PYTHON) -m benches.loop --wake 30 --corner $(CORNER)

# PLOTS
# doc/tuning_tt.png, tuning_ss.png and tuning_ff.png, and doc/lock_tt.png, are made from build/tuning/CORNER
# (python3 -m benches.tuning --corner CORNER) and build/loop/tt.
plots:
	$(PYTHON) -m sim.plots

# SWAP RUNS
# Outside CI: the loop bench, plus its started-in-lock cycles with behavioural dividers and with ilfd alone.
swaps:
	$(PYTHON) -m benches.loop --swaps

# SUB-DECKS
# Outside CI: the counting runs on the whole deck and on the sub-decks the loop bench uses, at band 4, trim 7
# and a held vctrl of 0.295 V.
subdecks:
	$(PYTHON) -m benches.loop --subdecks 4 7 0.295
