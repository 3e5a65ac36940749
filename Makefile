PYTHON ?= python3
CONFIG := signoff/pll.toml
CONFIGS := $(CONFIG) signoff/crossings.toml
CORNER ?= tt
BLOCK_DECKS := $(wildcard benches/*.sp)

.PHONY: lock lock-whole swaps subdecks tuning power divider divider-bands divider-amplitude divider-sideband divider-supply model model-plot logic test unit signoff pending blocks plots lock-copy clean crossings ilfd-mismatch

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
CROSSINGS := typical_cold slow_hot fast_cold fast_hot_low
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

# DIVIDER MISMATCH
# Outside CI: ten fixed seeds of delvtrand on every divider device, free-running with injection off.
ilfd-mismatch:
	$(PYTHON) -m benches.ilfd_mismatch --corner $(CORNER)

# TESTS
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# Every configuration runs even when one fails, and the target fails at the end.
signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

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

# PLOTS
# doc/tuning_tt.png and doc/lock_tt.png are made from build/tuning/tt and build/loop/tt.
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
