# Mapli: 8-bit resistor-string DAC with a DLPC buffer, IHP SG13G2 sg13_lv, 1.2 V.
#
#   make run    the whole DAC at the typical corner: a full-scale step (dac_settle) and a
#               clocked code sequence (dac_func), printed by signoff sim
#   make test   what CI runs: builds the logic and the layout, checks the typed-out cells
#               against their scripts, measures LU.b and wide-metal spacing on the layout
#               (make rules), runs signoff run on signoff/mapli_amp.toml and signoff/mapli.toml
#               (the sign-off) and the project's own tests; exits non-zero on any failure and
#               ends with "N passed, N failed"
#   make rules  LU.b and wide-metal spacing measured on a GDS by scripts/rules.py
#               (GDS=build/layout/mapli_amp.gds TOP=mapli_amp by default); fails on a violation
#   make logic | cells | cells-update | vth    see mk/logic.mk
#   make layout  draws mapli_amp (layout/mapli_amp.py) into build/layout/mapli_amp.gds;
#                make layout-png also writes doc/img/layout.png
#   make -j 2 prbs | crossings | mismatch-inl | fault-logic-inl   long runs outside CI, see mk/runs.mk
#
# Needs PDK_ROOT (the kit), ngspice, yosys, klayout, tclsh with tcllib, signoff, and PYTHON_EXE
# (a Python with the klayout module).

SIGNOFF ?= signoff
TCLSH   ?= tclsh
KLAYOUT ?= klayout
JOBS    ?= $(shell nproc)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

include mk/logic.mk
include mk/runs.mk
include mk/plots.mk

.PHONY: run test signoff owntests layout layout-png rules

layout: build/layout/mapli_amp.gds

# KLayout's batch mode loads the kit's PCell library (SG13_dev) from KLAYOUT_PATH.
build/layout/mapli_amp.gds: layout/mapli_amp.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd out=$@ -r layout/mapli_amp.py

# a picture of the drawn layout for the datasheet (committed)
layout-png: build/layout/mapli_amp.gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -rd out=build/layout/mapli_amp.gds \
	    -rd png=doc/img/layout.png -r layout/mapli_amp.py

run: logic layout
	$(SIGNOFF) sim signoff/mapli.toml dac_settle dac_func --corner tt -j $(JOBS)

signoff: logic layout
	$(SIGNOFF) run signoff/mapli_amp.toml
	$(SIGNOFF) run signoff/mapli.toml

owntests:
	$(TCLSH) tests/all.tcl

GDS ?= build/layout/mapli_amp.gds
TOP ?= mapli_amp
rules:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with klayout.db)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/rules.py $(GDS) $(TOP)

# signoff's verdicts first (the drawn amplifier, then the whole DAC; each run's last line is its
# sign-off), then the project's own tests, whose last line is "N passed, N failed"; the exit
# status covers every step.
test: logic layout
	@status=0; \
	$(MAKE) --no-print-directory cells || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	$(SIGNOFF) run signoff/mapli_amp.toml || status=1; \
	$(SIGNOFF) run signoff/mapli.toml || status=1; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status
