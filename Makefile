# =============================================================================
# Makefile                 CONSERV simulation, tests and sign-off
# =============================================================================
CONFIG  := signoff/conserv.toml
JOBS    ?= $(shell nproc)
PYTHON  ?= python3
SIGNOFF ?= signoff

.PHONY: sim test signoff review trim-codes clean

# Gain, corner, offset and supply current of the channel at tt
sim:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# Design-review figures: block ranges at ss_cold, supply rejection and GCT spread
review:
	$(SIGNOFF) sim $(CONFIG) ota_range ota1_hd3 --corner ss_cold --out build/review/blocks
	$(SIGNOFF) sim $(CONFIG) psrr vcm --corner tt,ss_cold,ff_hot --out build/review/supply
	$(SIGNOFF) sim $(CONFIG) gct --corner tt --samples 30 --out build/review/gct

# Corner at the ends of the trim word (fc ratio 2.33 expected)
trim-codes:
	$(SIGNOFF) sim $(CONFIG) trim_codes --corner tt --out build/review/trim_codes

clean:
	rm -rf build
