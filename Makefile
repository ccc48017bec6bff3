# Mapli: 8-bit resistor-string DAC with a DLPC buffer, IHP SG13G2 sg13_lv, 1.2 V.
#
#   make run    the whole DAC at the typical corner: a full-scale step (dac_settle) and a
#               clocked code sequence (dac_func), printed by signoff sim
#   make test   what CI runs: builds the logic, checks the typed-out cells against their
#               scripts, runs signoff run signoff/mapli.toml (the sign-off) and the project's
#               own tests; exits non-zero on any failure and ends with "N passed, N failed"
#   make logic | cells | cells-update | vth    see mk/logic.mk
#   make -j 2 prbs | crossings                 long runs outside CI, see mk/runs.mk
#
# Needs PDK_ROOT (the kit), ngspice, yosys, tclsh with tcllib, and signoff.

SIGNOFF ?= signoff
TCLSH   ?= tclsh
JOBS    ?= $(shell nproc)

include mk/logic.mk
include mk/runs.mk

.PHONY: run test signoff owntests

run: logic
	$(SIGNOFF) sim signoff/mapli.toml dac_settle dac_func --corner tt -j $(JOBS)

signoff: logic
	$(SIGNOFF) run signoff/mapli.toml

owntests:
	$(TCLSH) tests/all.tcl

# signoff's verdict first (its last line is the sign-off), then the project's own tests, whose
# last line is "N passed, N failed"; the exit status covers all three steps.
test: logic
	@status=0; \
	$(MAKE) --no-print-directory cells || status=1; \
	$(SIGNOFF) run signoff/mapli.toml || status=1; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status
