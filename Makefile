# Mapli make targets

SIGNOFF ?= signoff
TCLSH   ?= tclsh
KLAYOUT ?= klayout
JOBS    ?= $(shell nproc)
KIT_KLAYOUT = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

include mk/logic.mk
include mk/runs.mk
include mk/plots.mk

.PHONY: run test signoff owntests layout layout-png rules

# the drawn blocks, each by its script in layout/ into build/layout/CELL.gds
DRAWN ?= mapli_amp mapli_bias mapli_taps
layout: $(DRAWN:%=build/layout/%.gds)

# KLayout's batch mode loads the kit's PCell library (SG13_dev) from KLAYOUT_PATH. Each run gets
# a temporary folder of its own: the library writes a fixed file name there, and two runs at
# once (the faults' redraws) read each other's (doc/failures.rst 44).
build/layout/%.gds: layout/%.py layout/prims.py
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/layout
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp $(KLAYOUT) -zz -rd out=$@ \
	    -r $<; st=$$?; rm -rf $$tmp; exit $$st

# a picture of each drawn block for the datasheet (doc/img/layout_CELL.png, committed)
layout-png: $(DRAWN:%=doc/img/layout_%.png)
doc/img/layout_%.png: build/layout/%.gds
	tmp=$$(mktemp -d) && KLAYOUT_PATH=$(KIT_KLAYOUT) TMPDIR=$$tmp $(KLAYOUT) -zz \
	    -rd out=$< -rd png=$@ -r layout/$*.py; st=$$?; rm -rf $$tmp; exit $$st

# the whole DAC at tt: dac_settle and dac_func
run: logic layout
	$(SIGNOFF) sim signoff/mapli.toml dac_settle dac_func --corner tt -j $(JOBS)

# the sign-off alone: signoff run on every configuration in signoff/
CONFIGS ?= mapli_amp mapli_bias mapli_taps mapli
signoff: logic layout
	for c in $(CONFIGS); do $(SIGNOFF) run signoff/$$c.toml || exit 1; done

# the project's own tests
owntests:
	$(TCLSH) tests/all.tcl

# LU.b and wide-metal spacing measured on each drawn block's GDS (top cell of the block's name);
# fails on a violation in any
rules: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set (a Python with klayout.db)" >&2; exit 1; }
	@status=0; for c in $(DRAWN); do \
	  $(PYTHON_EXE) scripts/rules.py build/layout/$$c.gds $$c || status=1; done; exit $$status

# what CI runs; signoff's verdicts first, then the project's own tests ("N passed, N failed"
# last); the exit status covers every step. The drawn blocks' configurations run beside the
# whole DAC's, whose long runs leave cores free; their logs follow its verdict.
BLOCK_CONFIGS ?= mapli_amp mapli_bias mapli_taps
test: logic layout
	@status=0; \
	$(MAKE) --no-print-directory cells || status=1; \
	$(MAKE) --no-print-directory rules || status=1; \
	mkdir -p build/ci; rm -f build/ci/*.rc build/ci/*.log; \
	for c in $(BLOCK_CONFIGS); do \
	  ( $(SIGNOFF) run signoff/$$c.toml > build/ci/$$c.log 2>&1; echo $$? > build/ci/$$c.rc ) & \
	done; \
	$(SIGNOFF) run signoff/mapli.toml || status=1; \
	wait; \
	for c in $(BLOCK_CONFIGS); do \
	  cat build/ci/$$c.log; test "$$(cat build/ci/$$c.rc 2>/dev/null)" = 0 || status=1; \
	done; \
	$(TCLSH) tests/all.tcl || status=1; \
	exit $$status
