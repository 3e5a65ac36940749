PYTHON ?= python3
CONFIG := signoff/pll.toml
CORNER ?= tt
BLOCK_DECKS := $(wildcard benches/*.sp)

.PHONY: lock lock-whole swaps tuning power test unit signoff pending blocks plots lock-copy clean ilfd-mismatch

# MAIN JOB
lock:
	signoff sim $(CONFIG) loop --corner $(CORNER)

tuning power:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# BLOCK DECKS
blocks: $(BLOCK_DECKS:benches/%.sp=block-%)

block-%:
	$(PYTHON) -m sim.deck benches/$*.sp --corner $(CORNER)

# DIVIDER MISMATCH
# Outside CI: ten fixed seeds of delvtrand on every divider device, free-running with injection off.
ilfd-mismatch:
	$(PYTHON) -m benches.ilfd_mismatch --corner $(CORNER)

# TESTS
test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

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
