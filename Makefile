# =============================================================================
# Makefile                 gigota build, simulation and sign-off
# =============================================================================

CORNER ?= tt
TEMP   ?= 27
VDD    ?= 1.8
SEED   ?= 0
RES    ?=
CAP    ?=
VIEW   ?= schematic

CELLS    := gigota_ota1 gigota_ota2 gigota_ota3 gigota_cmfb gigota_bias gigota_trim
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlist sim trim device plots test layout drc lvs pex model-check sweep-ibe datasheet clean

all: netlist

# -----------------------------------------------------------------------------
# Netlists from the schematics
# -----------------------------------------------------------------------------
netlist: $(NETLISTS) build/netlist/gigota_core.spice

# xschem can exit 0 with a netlist of comments only, so the subckt is checked.
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt"; rm -f $@; exit 1; }

# the drawn core with its four leaves, for LVS and sign-off
CORE_LEAVES := $(patsubst %,build/netlist/%.spice,gigota_ota1 gigota_ota2 gigota_ota3 gigota_cmfb)
build/netlist/gigota_core.spice: spice/gigota_core.spice $(CORE_LEAVES)
	cat $(CORE_LEAVES) spice/gigota_core.spice > $@

# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------
# RES and CAP (typical, high, low) default to the process corner's own.
PASSIVES = $(if $(RES),--res $(RES)) $(if $(CAP),--cap $(CAP))

sim: netlist $(if $(filter extracted,$(VIEW)),pex)
	tclsh tcl/sim.tcl $(CORNER) $(TEMP) $(VDD) $(PASSIVES) --view $(VIEW)

trim: netlist
	@tclsh tcl/header.tcl $(CORNER) 27 $(VDD) $(SEED) $(subst --,-,$(PASSIVES)) > /dev/null
	@rm -rf build/trim/$(CORNER)_$(SEED) && mkdir -p build/trim/$(CORNER)_$(SEED)
	@tclsh tcl/header.tcl $(CORNER) 27 $(VDD) $(SEED) $(subst --,-,$(PASSIVES)) > build/trim/$(CORNER)_$(SEED)/header.spice
	@cat $(NETLISTS) > build/trim/$(CORNER)_$(SEED)/cells.spice
	@SIGNOFF_HEADER=build/trim/$(CORNER)_$(SEED)/header.spice \
	 SIGNOFF_NETLIST=build/trim/$(CORNER)_$(SEED)/cells.spice \
	 SIGNOFF_DIR=build/trim/$(CORNER)_$(SEED) \
	 tclsh benches/trim.tcl | grep -E '^(code|err_untrim_pct|err_trim_pct) '

device:
	tclsh tcl/device.tcl

# needs gnuplot (Debian's gnuplot-nox); the PNG files are committed
plots: netlist
	$(MAKE) trim CORNER=tt SEED=0 VDD=1.8
	tclsh tcl/plots.tcl

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
# The suite's closing line is kept in build/tests.log for .ci/run to repeat.
test: netlist
	@mkdir -p build
	@tclsh tests/all.tcl > build/tests.log 2>&1; status=$$?; cat build/tests.log; exit $$status
	signoff run signoff/gigota.toml
	@echo "signoff/pending:"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Not built yet
# -----------------------------------------------------------------------------
layout drc lvs pex:
	@echo "make $@: the drawn core (Magic Tcl script) is not built yet"; exit 1

model-check:
	@echo "make model-check: the SystemVerilog model is not built yet"; exit 1

sweep-ibe:
	@echo "make sweep-ibe: the long I_BE sweep runs on the model, which is not built yet"; exit 1

datasheet:
	@echo "make datasheet: the datasheet generator is not built yet"; exit 1

clean:
	rm -rf build
