# ---------------------------------------------------------------------------
# Makefile    layout, benches, design benches and the test command
# ---------------------------------------------------------------------------

CONFIG     ?= signoff/amatone.toml
BENCH      ?= vco
CORNER     ?= typ
OUT        ?= build/sim/$(BENCH)-$(CORNER)
JOBS       ?= 2
PYTHON_EXE ?= python3
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
FLOW_HOME  ?= /opt/orfs/flow
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export FLOW_HOME

.PHONY: deps plots crossings mismatch gds layout stimulus lockdet-cells pll5ps pll20ps pll3e5 pll-mismatch phases phase225 phase250 phase275 release-phases powerup_after25 powerup_after50 powerup_after75 bench beatpath gear pulling ripple tuning unit signoff test clean

# tools and Python packages, the packages installed where missing
PIP := -m pip install --quiet --disable-pip-version-check

deps:
	@command -v tclsh >/dev/null || { apt-get update -qq && apt-get install -y -qq tcl >/dev/null; }
	@for tool in ngspice tclsh magic signoff iverilog vvp yosys openroad; do \
	    command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@python3 -c "import numpy, pytest" 2>/dev/null || python3 $(PIP) numpy pytest
	@python3 -c "import numpy, pytest"
	@$(PYTHON_EXE) -c "import klayout.db" 2>/dev/null || $(PYTHON_EXE) $(PIP) klayout
	@$(PYTHON_EXE) -c "import klayout.db"
	@test -f $(MAGICRC) || { echo "missing: the kit's Magic set-up $(MAGICRC)"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing: OpenROAD-flow-scripts at FLOW_HOME ($(FLOW_HOME))"; exit 1; }

# datasheet curves from the runs named in doc/plots.py
plots: deps
	@python3 -c "import matplotlib" 2>/dev/null || python3 $(PIP) matplotlib
	python3 doc/plots.py

# combiner layout from its Magic script and the resistors' EXTBlock (gds),
# then its extraction with the parallel fingers merged (layout)
gds: deps
	mkdir -p build/layout
	rm -f build/layout/combiner_magic.gds build/layout/combiner.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/combiner.tcl </dev/null >build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/combiner_magic.gds build/layout/combiner.gds

layout: gds
	signoff extract layout/extract.toml combiner
	python3 layout/merge.py build/extracted/combiner.spice build/layout/combiner.spice

# whole stimulus at typical, with its figures
stimulus: deps layout
	signoff sim $(CONFIG) pll --corner typ -j 1 --out build/sim/pll-typ

# whole stimulus with the lock detector as the kit's transistor-level cells
# in place of its co-simulated mapped netlist
lockdet-cells: layout
	AMATONE_LOCKDET=cells signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/pll-cells-$(CORNER)

# whole stimulus at 5 and 20 ps steps, against the 10 ps run of CI
pll5ps pll20ps: pll%ps: layout
	AMATONE_STEP=$*p signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/pll$*ps-$(CORNER)

# whole stimulus at reltol 3e-5 against CI's 1e-4, at CORNER
pll3e5: layout
	AMATONE_RELTOL=3e-5 signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/pll3e5-$(CORNER)

# whole stimulus under mismatch, five fixed-seed samples at slow_cold
pll-mismatch: layout
	signoff sim bench/pll_mismatch.toml pll --corner slow_cold --samples 5 -j 5 --out build/sim/pll-mismatch

# whole stimulus with the preset released later in the reference period,
# by 25, 50 and 75 ns (make -j 3 phases CORNER=slow_cold)
phases: phase225 phase250 phase275
phase225 phase250 phase275: phase%: layout
	AMATONE_RELEASE=$*e-9 signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/phase$*-$(CORNER)

# bench powerup with the preset released 25, 50 and 75 ns after a rising
# edge of ref, on the rows of bench/release.toml, which CI does not run
# (make -j 3 release-phases CORNER=fast_cold)
release-phases: powerup_after25 powerup_after50 powerup_after75
powerup_after25 powerup_after50 powerup_after75: layout
	signoff sim bench/release.toml $@ --corner $(CORNER) -j 1 --out build/sim/$@-$(CORNER)

# one bench at one corner
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out $(OUT)

# design benches without a locked row
beatpath gear:
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/sim/$@-$(CORNER)

pulling ripple: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/sim/$@-$(CORNER)

# nine-point tuning sweep of both VCOs at the four corners, as doc/plots.py
# reads it
TUNING_CORNERS ?= typ,slow_hot,slow_cold,fast_cold

tuning: layout
	signoff sim $(CONFIG) tuning --corner $(TUNING_CORNERS) -j $(JOBS) --out build/sim/tuning

# each block's shortest bench at the crossings of bench/crossings.toml, and
# ten fixed-seed mismatch samples of the beat path and the pump at typ and
# slow_cold (bench/mismatch.toml); make -j 2 crossings mismatch
CROSS_CORNERS := fast_hot_low fast_cold_wcs slow_cold_bcs slow_hot_bcs
CROSS_BENCHES := vco combiner beatpath gear loop
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),cross-$(b)-$(c)))
MATCH_RUNS    := $(foreach b,beatpath pumpmatch,$(foreach c,typ slow_cold,match-$(b)-$(c)))

# the whole circuit from its operating point and from power-up at CROSSING
# (slow_hot_high by default); make -j 2 crossings-pll
CROSSING ?= slow_hot_high
CROSS_PLL := cross-pll-$(CROSSING) cross-powerup-$(CROSSING)
.PHONY: crossings-pll $(CROSS_PLL)
crossings-pll: $(CROSS_PLL)

crossings: $(CROSS_RUNS)
$(CROSS_RUNS) $(CROSS_PLL): cross-%: layout
	b=$$(echo $* | cut -d- -f1); c=$$(echo $* | cut -d- -f2-); \
	signoff sim bench/crossings.toml $$b --corner $$c -j 1 --out build/sim/crossings/$*

mismatch: $(MATCH_RUNS)
$(MATCH_RUNS): match-%:
	b=$$(echo $* | cut -d- -f1); c=$$(echo $* | cut -d- -f2-); \
	signoff sim bench/mismatch.toml $$b --corner $$c --samples 10 -j 1 --out build/sim/mismatch/$*

# lock detector: bench around the loop model with its reset test (lockdet),
# and the stock ORFS flow at the slow and fast corners (flow)
.PHONY: lockdet flow
lockdet:
	signoff sim $(CONFIG) lockdet --corner typ -j 1 --out build/sim/lockdet-typ

flow:
	signoff sim $(CONFIG) flow --corner typ -j 1 --out build/sim/lockdet-flow

# loop model at one corner on that corner's block runs (model/model.toml):
# its lock time (model-lock), ten release phases across a reference period
# (model-phases), a 20 us spectrum after lock (model-spectrum) and a 10 mV
# step of vtune1 (model-step); make model-phases CORNER=slow_cold. The
# extracted combiner of make layout must exist, and is not rebuilt.
MODEL_RUNS := model-lock model-phases model-spectrum model-step
.PHONY: $(MODEL_RUNS) model-fault

$(MODEL_RUNS): model-%:
	MODEL_TARGET=$* signoff sim model/model.toml model --corner $(CORNER) -j 1 --out build/sim/model-$*-$(CORNER)

# model lock time at typ with the planted pump fault, in a patched copy of
# the tree
MODEL_FAULT_TREE := build/scratch/model/fault-tree

model-fault:
	rm -rf $(MODEL_FAULT_TREE)
	mkdir -p $(MODEL_FAULT_TREE)/build
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(MODEL_FAULT_TREE)
	cp -r build/layout $(MODEL_FAULT_TREE)/build/
	cd $(MODEL_FAULT_TREE) && patch -p1 < tests/faults/pump_mirror_ratio.patch
	cd $(MODEL_FAULT_TREE) && MODEL_TARGET=lock signoff sim model/model.toml model --corner typ -j 1 --out $(CURDIR)/build/sim/model-fault-typ

# tests and sign-off
unit: deps
	python3 -m pytest -q tests

# every configuration in signoff/, all run even after a failure
# The configurations run side by side, each into its own log, which is then
# printed whole: the combiner's and the unit tests' few minutes go beside the
# whole-circuit runs, which leave cores free once the short benches end.
# signoff and what it starts get no MAKEFLAGS from make test's -j 2.
# Every ten minutes one line names the ngspice runs under way and their
# minutes, so that a run stopped by CI's time limit shows where it stood.
signoff: layout
	@mkdir -p build/logs; pids=""; start=$$(date +%s); \
	for config in $(CONFIGS); do \
	    env -u MAKEFLAGS -u MFLAGS signoff run $$config >build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	( while sleep 600 </dev/null >/dev/null 2>&1; do \
	    echo "signoff at $$(( ($$(date +%s) - start) / 60 )) min, ngspice runs:" \
	        $$(ps -eo etimes=,args= | sed -n 's,^ *\([0-9]*\) ngspice .*/spec/\([^/]*/[^/]*/[^/]*\)\.sp$$,\2:\1,p' \
	           | awk -F: '{printf "%s(%d) ", $$1, $$2 / 60}'); \
	  done ) & ticker=$$!; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	kill $$ticker 2>/dev/null; wait $$ticker 2>/dev/null; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

test: deps
	@$(MAKE) --no-print-directory -j 2 unit signoff

clean:
	rm -rf build
