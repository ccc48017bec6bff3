# Long runs outside CI, each with its configuration in runs/

SIGNOFF      ?= signoff
TCLSH        ?= tclsh
PRBS_CORNERS ?= tt ss_cold ss_hot ff_hot
WALK_CORNERS ?= tt ss_cold ss_hot ff_hot
TIGHT_CORNERS ?= tt ss_cold ss_hot ff_hot
TIGHT_LOADS   ?= 20p,100p,150p
CROSSING_BENCHES ?= bias_startup amp_ac local_loop dac_settle dac_inl
CROSSING_JOBS    ?= 2

FAULT_LOGIC_DIR   ?= build/fault_logic
FAULT_LOGIC_PATCH ?= tests/faults/odd_rows_not_reversed.patch

.PHONY: prbs walk settle-tight crossings taps-crossings mismatch-inl fault-logic-inl

# benches/dac_prbs.sp at the four locked corners (make -j 2 prbs); build/prbs/summary.txt
prbs: $(PRBS_CORNERS:%=build/prbs/%/run.txt)
	@for c in $(PRBS_CORNERS); do echo "== $$c"; cat build/prbs/$$c/run.txt; done \
	  | tee build/prbs/summary.txt

# One corner; the figures (or the failure) and the wall time go to run.txt, and a failed run
# leaves no run.txt, so make prbs stops on it and reruns it next time.
build/prbs/%/run.txt: logic layout benches/dac_prbs.sp benches/dac_prbs.codes runs/prbs.toml FORCE
	@mkdir -p build/prbs
	@start=$$(date +%s); \
	$(SIGNOFF) sim runs/prbs.toml dac_prbs --corner $* -j 1 --out build/prbs/$* \
	  > build/prbs/$*.log 2>&1; st=$$?; \
	cat build/prbs/$*.log; \
	{ cat build/prbs/$*/spec/dac_prbs/$*/post.log 2>/dev/null; \
	  grep -E '^row ' build/prbs/$*.log; \
	  echo "wall time $$(( $$(date +%s) - start )) s, exit $$st"; } > build/prbs/$*.txt; \
	if [ $$st -eq 0 ]; then mv build/prbs/$*.txt $@; else exit $$st; fi

# benches/dac_walk.sp, the 40-code random walk, at the four locked corners (make -j 3 walk);
# build/walk/summary.txt. As prbs: a failed or stopped run leaves no run.txt.
walk: $(WALK_CORNERS:%=build/walk/%/run.txt)
	@for c in $(WALK_CORNERS); do echo "== $$c"; cat build/walk/$$c/run.txt; done \
	  | tee build/walk/summary.txt

build/walk/%/run.txt: logic layout benches/dac_walk.sp benches/dac_walk.codes benches/tran_options.sp runs/walk.toml FORCE
	@mkdir -p build/walk
	@start=$$(date +%s); \
	$(SIGNOFF) sim runs/walk.toml dac_walk --corner $* -j 1 --out build/walk/$* \
	  > build/walk/$*.log 2>&1; st=$$?; \
	cat build/walk/$*.log; \
	{ cat build/walk/$*/spec/dac_walk/$*/post.log 2>/dev/null; \
	  grep -E '^row ' build/walk/$*.log; \
	  echo "wall time $$(( $$(date +%s) - start )) s, exit $$st"; } > build/walk/$*.txt; \
	if [ $$st -eq 0 ]; then mv build/walk/$*.txt $@; else exit $$st; fi

# dac_settle with reltol ten times smaller and a quarter of the maximum step, at the loads of
# the settling rows (make -j 3 settle-tight); build/tight/CORNER.log. The deck is
# benches/dac_settle.sp with benches/tran_options_tight.sp in place of tran_options.sp and its
# tran line's maximum step 2n made 0.5n; the target fails if either edit did not apply.
settle-tight: $(TIGHT_CORNERS:%=build/tight/%.log)

build/tight/dac_settle.sp: benches/dac_settle.sp
	@mkdir -p build/tight
	sed -e 's|benches/tran_options.sp|benches/tran_options_tight.sp|' \
	    -e 's|^tran 1n 11u 0 2n$$|tran 1n 11u 0 0.5n|' $< > $@
	@grep -q '^.include benches/tran_options_tight.sp$$' $@ && grep -q '^tran 1n 11u 0 0.5n$$' $@ \
	  || { echo "settle-tight: benches/dac_settle.sp no longer has the lines edited" >&2; rm -f $@; exit 1; }

build/tight/%.log: logic layout build/tight/dac_settle.sp benches/tran_options_tight.sp runs/settle_tight.toml FORCE
	@start=$$(date +%s); \
	$(SIGNOFF) sim runs/settle_tight.toml dac_settle_tight --corner $* --at cload=$(TIGHT_LOADS) \
	  -j 1 --out build/tight/$* > $@.tmp 2>&1; st=$$?; \
	echo "wall time $$(( $$(date +%s) - start )) s, exit $$st" >> $@.tmp; cat $@.tmp; \
	if [ $$st -eq 0 ]; then mv $@.tmp $@; else exit $$st; fi

# each block's shortest bench at the crossing corners of runs/crossings.toml
crossings: logic layout
	$(SIGNOFF) sim runs/crossings.toml $(CROSSING_BENCHES) -j $(CROSSING_JOBS) --out build/crossings

# the tap array's taps_inl on its extraction at tt and the crossing corners (runs/taps_crossings.toml)
taps-crossings: build/layout/mapli_taps.gds
	$(SIGNOFF) sim runs/taps_crossings.toml taps_inl -j 2 --out build/taps_crossings

# the string's INL from the kit's rhigh mismatch (R8), on the string equation, no simulation;
# seed and sample count of the recorded run (doc/long_runs.rst)
MISMATCH_SAMPLES ?= 1000
MISMATCH_SEED    ?= 20261225
mismatch-inl:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	$(TCLSH) scripts/mismatch_inl.tcl -samples $(MISMATCH_SAMPLES) -seed $(MISMATCH_SEED) \
	    -out build/mismatch_inl/result.txt

# the logic fault through dac_inl at tt on a patched copy; fails unless the inl row is missed.
# The copy holds the files git knows (tracked, or new and not ignored), so nothing built here
# comes along but the layout, which the patch does not touch.
fault-logic-inl: layout
	rm -rf $(FAULT_LOGIC_DIR) build/fault_logic.txt
	mkdir -p $(FAULT_LOGIC_DIR)/build/layout
	git ls-files -co --exclude-standard -z | tar -cf - --null -T - | tar -xf - -C $(FAULT_LOGIC_DIR)
	cp $(DRAWN:%=build/layout/%.gds) $(FAULT_LOGIC_DIR)/build/layout/
	cd $(FAULT_LOGIC_DIR) && patch -p1 < $(FAULT_LOGIC_PATCH)
	$(MAKE) --no-print-directory -C $(FAULT_LOGIC_DIR) logic
	@start=$$(date +%s); \
	( cd $(FAULT_LOGIC_DIR) && $(SIGNOFF) sim runs/fault_logic.toml dac_inl --corner tt -j 1 \
	    --out build/fault_inl ) > $(FAULT_LOGIC_DIR)/sim.log 2>&1; st=$$?; \
	cat $(FAULT_LOGIC_DIR)/sim.log; \
	{ cat $(FAULT_LOGIC_DIR)/build/fault_inl/spec/dac_inl/tt/post.log 2>/dev/null; \
	  grep -E '^row ' $(FAULT_LOGIC_DIR)/sim.log; \
	  echo "wall time $$(( $$(date +%s) - start )) s, exit $$st"; } | tee build/fault_logic.txt; \
	grep -q '^row inl, missed' $(FAULT_LOGIC_DIR)/sim.log || \
	  { echo "fault-logic-inl: the inl row was not missed: the fault was not caught" >&2; exit 1; }

# the model bench at the four corners on a patched copy with the fault ava_leg_half
FAULT_MODEL_DIR   ?= build/fault_model
FAULT_MODEL_PATCH ?= tests/faults/ava_leg_half.patch
.PHONY: fault-model
fault-model: logic
	rm -rf $(FAULT_MODEL_DIR) build/fault_model.txt
	mkdir -p $(FAULT_MODEL_DIR)/build/logic
	git ls-files -co --exclude-standard -z | tar -cf - --null -T - | tar -xf - -C $(FAULT_MODEL_DIR)
	cp build/logic/* $(FAULT_MODEL_DIR)/build/logic/
	cd $(FAULT_MODEL_DIR) && patch -p1 < $(FAULT_MODEL_PATCH)
	$(MAKE) --no-print-directory -C $(FAULT_MODEL_DIR) layout
	@start=$$(date +%s); \
	( cd $(FAULT_MODEL_DIR) && $(SIGNOFF) sim runs/fault_model.toml model \
	    --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/model ) > $(FAULT_MODEL_DIR)/sim.log 2>&1; \
	st=$$?; cat $(FAULT_MODEL_DIR)/sim.log; \
	{ grep -E '^model |^row ' $(FAULT_MODEL_DIR)/sim.log; \
	  echo "wall time $$(( $$(date +%s) - start )) s, exit $$st"; } > build/fault_model.txt; \
	exit $$st
