# ---------------------------------------------------------------------------
# Makefile   Issrim simulation, trim, tests and sign-off
# ---------------------------------------------------------------------------

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
BUILD  ?= build

TCLSH    ?= tclsh
SIGNOFF  ?= signoff
NETGEN   ?= netgen
IVERILOG ?= iverilog
MAGIC    ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT   := build/layout
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim trim unit signoff test layout rtl model model_parameters offset plots clean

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

test: unit rtl layout signoff
	@echo "== signoff/pending"
	@cat signoff/pending

# drawn core: GDS, full-rule DRC, LVS against the schematic, capacitance
# Magic crashes with no HOME at all, so one is given where it is unset.
layout: export HOME ?= $(CURDIR)/$(LAYOUT)
layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set"; exit 1; }
	@mkdir -p $(LAYOUT)
	$(MAGIC) layout/core.tcl
	$(MAGIC) layout/drc.tcl
	$(MAGIC) layout/extract.tcl
	@# netgen reads no inline comments, and Magic names a resistor of the kit's
	@# 1.41 um width after the width
	sed -e 's/[[:space:]]\$$ .*//' \
		-e 's/sky130_fd_pr__res_high_po \( *\)w=1\.41 /sky130_fd_pr__res_high_po_1p41 \1/' \
		spice/core.spice > $(LAYOUT)/core_schematic.spice
	$(NETGEN) -batch lvs "$(LAYOUT)/core_lvs.spice core" "$(LAYOUT)/core_schematic.spice core" \
		layout/lvs.tcl $(LAYOUT)/lvs.txt > $(LAYOUT)/netgen.log
	@grep -q "Final result: Circuits match uniquely" $(LAYOUT)/lvs.txt \
		&& ! grep -q "Property errors were found" $(LAYOUT)/lvs.txt \
		|| { echo "make layout: LVS fails, see $(LAYOUT)/lvs.txt"; exit 1; }
	@echo "make layout: DRC and LVS clean; $(LAYOUT)/core.gds, $(LAYOUT)/core_pex.spice"

# control logic compiled for Icarus, as ngspice's d_cosim loads it
rtl:
	@mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -Wall -o $(BUILD)/rtl/issrim_ctl rtl/issrim_ctl.sv

# crest-factor and dynamic-range sweeps of the real-number model at the three
# corners, from the committed parameter files; writes doc/model_sweeps.rst and
# the model's plots (needs Icarus and gnuplot)
model:
	$(TCLSH) tcl/sweeps.tcl

# the model's parameter files from the model bench's last run (RUN= one or more
# spec folders of signoff runs, by default the sign-off's)
model_parameters:
	$(TCLSH) tcl/model.tcl install $(or $(RUN),$(BUILD)/signoff/issrim/spec)

clean:
	rm -rf $(BUILD)

# ix offset of gm and rect over 20 mismatch samples at the typical corner, before
# and after the null; RUN=contributors varies one group of devices at a time
offset:
	$(TCLSH) tcl/offset.tcl $(or $(RUN),null) 20 $(BUILD)/offset/$(or $(RUN),null)

# datasheet plots from the last sign-off run (needs gnuplot); PLOTS=startup
# draws one, RUN= names another run's spec folder
plots:
	$(TCLSH) tcl/plots.tcl $(or $(RUN),$(BUILD)/signoff/issrim/spec) $(PLOTS)

# block benches once at the four corner crossings, tabled in doc/crossings.rst
.PHONY: crossings
crossings:
	@test -n "$(PDK_ROOT)" || { echo "make crossings: PDK_ROOT is not set"; exit 1; }
	SIGNOFF="$(SIGNOFF)" $(TCLSH) tcl/crossings.tcl

# ---------------------------------------------------------------------------
# control logic
# ---------------------------------------------------------------------------

.PHONY: logic flow

# reset test and the bench around the real-number model, in Icarus
logic:
	$(TCLSH) tcl/logic.tcl

# stock OpenROAD flow under build/flow, timed at the slow and the fast corner
flow:
	@test -n "$(FLOW_HOME)" || { echo "make flow: FLOW_HOME is not set"; exit 1; }
	$(TCLSH) flow/run.tcl
