# ---------------------------------------------------------------------------
# Makefile   Issrim simulation, trim, tests and sign-off
# ---------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
BUILD  ?= build

TCLSH   ?= tclsh
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim trim unit signoff test layout model offset plots clean

# whole converter at one condition
sim:
	$(TCLSH) tcl/bench.tcl sim $(CORNER) $(TEMP) $(VDD) $(BUILD)/sim/$(CORNER)_$(TEMP)_$(VDD)

# production trim at 27 C and 1.8 V
trim:
	$(TCLSH) tcl/bench.tcl trim $(CORNER) 27 1.8 $(BUILD)/trim/$(CORNER)

# project tests
unit:
	$(TCLSH) tests/run.tcl

# sign-off of every configuration
signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

test: unit signoff
	@echo "== signoff/pending"
	@cat signoff/pending

layout:
	@echo "make layout: the drawn core is not built yet (listed in signoff/pending)"; exit 1

model:
	@echo "make model: the real-number model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf $(BUILD)

# ix offset spread of gm and rect over 20 mismatch samples, typical corner
offset:
	$(TCLSH) tcl/offset.tcl 20 $(BUILD)/offset

# datasheet plots from the last sign-off run (needs gnuplot)
plots:
	$(TCLSH) tcl/plots.tcl
