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
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: crossings mismatch gds layout stimulus pll5ps pll20ps phases phase225 phase250 phase275 bench beatpath gear pulling unit signoff test clean

# combiner layout from its Magic script and the resistors' EXTBlock (gds),
# then its extraction with the parallel fingers merged (layout)
gds:
	mkdir -p build/layout
	rm -f build/layout/combiner_magic.gds build/layout/combiner.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/combiner.tcl </dev/null >build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/combiner_magic.gds build/layout/combiner.gds

layout: gds
	signoff extract layout/extract.toml combiner
	python3 layout/merge.py build/extracted/combiner.spice build/layout/combiner.spice

# whole stimulus at typical, with its figures
stimulus: layout
	signoff sim $(CONFIG) pll --corner typ -j 1 --out build/sim/pll-typ

# whole stimulus at 5 and 20 ps steps, against the 10 ps run of CI
pll5ps pll20ps: pll%ps: layout
	AMATONE_STEP=$*p signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/pll$*ps-$(CORNER)

# whole stimulus with the preset released later in the reference period,
# by 25, 50 and 75 ns (make -j 3 phases CORNER=slow_cold)
phases: phase225 phase250 phase275
phase225 phase250 phase275: phase%: layout
	AMATONE_RELEASE=$*e-9 signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/phase$*-$(CORNER)

# one bench at one corner
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out $(OUT)

# design benches without a locked row
beatpath gear:
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j 1 --out build/sim/$@-$(CORNER)

pulling: layout
	signoff sim $(CONFIG) pulling --corner $(CORNER) -j 1 --out build/sim/pulling-$(CORNER)

# each block's shortest bench at the crossings of bench/crossings.toml, and
# ten fixed-seed mismatch samples of the beat path and the pump at typ and
# slow_cold (bench/mismatch.toml); make -j 2 crossings mismatch
CROSS_CORNERS := fast_hot_low fast_cold_wcs slow_cold_bcs slow_hot_bcs
CROSS_BENCHES := vco combiner beatpath gear loop
CROSS_RUNS    := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),cross-$(b)-$(c)))
MATCH_RUNS    := $(foreach b,beatpath pumpmatch,$(foreach c,typ slow_cold,match-$(b)-$(c)))

crossings: $(CROSS_RUNS)
$(CROSS_RUNS): cross-%: layout
	b=$$(echo $* | cut -d- -f1); c=$$(echo $* | cut -d- -f2-); \
	signoff sim bench/crossings.toml $$b --corner $$c -j 1 --out build/sim/crossings/$*

mismatch: $(MATCH_RUNS)
$(MATCH_RUNS): match-%:
	b=$$(echo $* | cut -d- -f1); c=$$(echo $* | cut -d- -f2-); \
	signoff sim bench/mismatch.toml $$b --corner $$c --samples 10 -j 1 --out build/sim/mismatch/$*

# tests and sign-off
unit:
	python3 -m pytest -q tests

# every configuration in signoff/, all run even after a failure
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
