# ---------------------------------------------------------------------------
# Makefile    benches, design benches and the test command
# ---------------------------------------------------------------------------

CONFIG ?= signoff/amatone.toml
BENCH  ?= vco
CORNER ?= typ
OUT    ?= build/sim/$(BENCH)-$(CORNER)
JOBS   ?= 2

.PHONY: stimulus pll5ps bench beatpath pulling unit signoff test clean

# whole stimulus at typical, with its figures
stimulus:
	signoff sim $(CONFIG) pll --corner typ -j 1 --out build/sim/pll-typ

# whole stimulus at a 5 ps step, for the spur figures against the CI run
pll5ps:
	AMATONE_STEP=5p signoff sim $(CONFIG) pll --corner $(CORNER) -j 1 --out build/sim/pll5ps-$(CORNER)

# one bench at one corner
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j $(JOBS) --out $(OUT)

# design benches without a locked row
beatpath:
	signoff sim $(CONFIG) beatpath --corner $(CORNER) -j 1 --out build/sim/beatpath-$(CORNER)

pulling:
	signoff sim $(CONFIG) pulling --corner $(CORNER) -j 1 --out build/sim/pulling-$(CORNER)

# tests and sign-off
unit:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
