# Mapli: 8-bit resistor-string DAC with a DLPC buffer, IHP SG13G2 sg13_lv, 1.2 V.
#
#   make run    the whole DAC at the typical corner: a full-scale step (dac_settle) and a
#               clocked code sequence (dac_func), printed by signoff sim
#   make test   what CI runs: builds the logic, checks the typed-out cells against their
#               scripts, runs signoff run signoff/mapli.toml (the sign-off) and the project's
#               own tests; exits non-zero on any failure and ends with "N passed, N failed"
#   make rules  LU.b and wide-metal spacing measured on a GDS by scripts/rules.py
#               (GDS=build/layout/mapli_amp.gds TOP=mapli_amp by default); fails on a violation
#   make logic | cells | cells-update | vth    see mk/logic.mk
#
# Needs PDK_ROOT (the kit), ngspice, yosys, tclsh with tcllib, signoff, and PYTHON_EXE (a Python
# with the klayout module).

SIGNOFF ?= signoff
TCLSH   ?= tclsh
JOBS    ?= $(shell nproc)

include mk/logic.mk

.PHONY: run test signoff owntests rules

run: logic
	$(SIGNOFF) sim signoff/mapli.toml dac_settle dac_func --corner tt -j $(JOBS)

signoff: logic
	$(SIGNOFF) run signoff/mapli.toml

owntests:
	$(TCLSH) tests/all.tcl

GDS ?= build/layout/mapli_amp.gds
TOP ?= mapli_amp
rules:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with klayout.db)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/rules.py $(GDS) $(TOP)

# signoff's verdict first (its last line is the sign-off), then the project's own tests, whose
# last line is "N passed, N failed"; the exit status covers all three steps.
test: logic
	@status=0; \
	$(MAKE) --no-print-directory cells || status=1; \
	$(SIGNOFF) run signoff/mapli.toml || status=1; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status
