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

.PHONY: layout stimulus pll5ps pll20ps phases phase225 phase250 phase275 bench beatpath gear pulling unit signoff test clean

# combiner layout from its Magic script, the resistors' EXTBlock, and its
# extraction with the parallel fingers merged
layout:
	mkdir -p build/layout
	rm -f build/layout/combiner_magic.gds build/layout/combiner.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/combiner.tcl </dev/null >build/layout/magic.log 2>&1
	$(PYTHON_EXE) layout/extblock.py build/layout/combiner_magic.gds build/layout/combiner.gds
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

# tests and sign-off
unit:
	python3 -m pytest -q tests

# every configuration in signoff/, all run even after a failure
signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit signoff

clean:
	rm -rf build
