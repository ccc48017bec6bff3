# Logic netlist, typed-out cells and the switch-length bench

TCLSH      ?= tclsh
YOSYS      ?= yosys
SIGNOFF    ?= signoff
VTH_CONFIG ?= signoff/mapli.toml

LOGIC_RTL   := rtl/mapli_decoder.sv rtl/mapli_logic.sv
STDCELL_SPICE = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
TYPED_CELLS := mapli_taps

.PHONY: logic cells cells-update vth

# synthesises rtl/ to sg13g2 cells: build/logic/mapli_logic.spice
logic: build/logic/mapli_logic.spice

build/logic/mapli_logic.blif: $(LOGIC_RTL) synth/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/logic
	TMPDIR=/tmp $(YOSYS) -q -l build/logic/yosys.log -c synth/synth.tcl

build/logic/mapli_logic.spice: build/logic/mapli_logic.blif scripts/logic_spice.tcl
	$(TCLSH) scripts/logic_spice.tcl $< $(STDCELL_SPICE) $@

# Always typed out afresh, so that the comparison never meets a stale copy.
build/cells/mapli_taps.sp: scripts/gen_taps.tcl FORCE
	$(TCLSH) $< $@
FORCE:

# types out the tap array's cell into build/cells/; fails if it differs from cells/
cells: $(TYPED_CELLS:%=build/cells/%.sp)
	@status=0; for c in $(TYPED_CELLS); do \
	  if cmp -s build/cells/$$c.sp cells/$$c.sp; then \
	    echo "cells/$$c.sp matches its script"; \
	  else \
	    echo "cells/$$c.sp differs from build/cells/$$c.sp: run make cells-update and commit" >&2; \
	    status=1; \
	  fi; \
	done; exit $$status

# writes the typed-out cell into cells/
cells-update: $(TYPED_CELLS:%=build/cells/%.sp)
	for c in $(TYPED_CELLS); do cp build/cells/$$c.sp cells/$$c.sp; done

# the Vth-against-L bench at ss_cold and ff_hot (doc/switch_length.rst)
vth:
	$(SIGNOFF) sim $(VTH_CONFIG) vth_vs_l --corner ss_cold
	$(SIGNOFF) sim $(VTH_CONFIG) vth_vs_l --corner ff_hot
