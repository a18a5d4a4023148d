# =============================================================================
# Makefile                 CONSERV simulation, layout, tests and sign-off
# =============================================================================
CONFIG     := signoff/conserv.toml
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS       ?= $(shell nproc)
PYTHON     ?= python3
PYTHON_EXE ?= $(PYTHON)
KLAYOUT    ?= klayout
SIGNOFF    ?= signoff

OPENVAF    ?= openvaf

.PHONY: sim test model layout layout-png signoff review trim-codes thd-sweep trim-yield clean

# Gain, corner, offset and supply current of the channel at tt
sim:
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

# Behavioural model, compiled for ngspice's OSDI loader
model: build/model/conserv.osdi

build/model/conserv.osdi: model/conserv.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# Redrawn on every call because the GDS takes under a second
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/gct_core.py build/gds/gct_core.gds

layout-png: layout
	$(KLAYOUT) -zz -rd gds=build/gds/gct_core.gds -rd png=doc/gct_core.png -r layout/gct_core_png.py

# Every configuration, each run whole even when an earlier one fails
signoff: layout model
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Design-review figures: block ranges at ss_cold, supply rejection and GCT spread
review:
	$(SIGNOFF) sim $(CONFIG) ota_range ota1_hd3 --corner ss_cold --out build/review/blocks
	$(SIGNOFF) sim $(CONFIG) psrr vcm --corner tt,ss_cold,ff_hot --out build/review/supply
	$(SIGNOFF) sim $(CONFIG) gct --corner tt --samples 30 --out build/review/gct

# Corner at the ends of the trim word (fc ratio 2.33 expected)
trim-codes:
	$(SIGNOFF) sim $(CONFIG) trim_codes --corner tt --out build/review/trim_codes

# Model sweeps, outside CI; each writes its result file and plot under doc/
RUN_DATE   := $(shell date -u +%Y-%m-%d)

thd-sweep: model
	rm -rf build/sweeps/thd
	$(SIGNOFF) sim $(CONFIG) thd_sweep --corner tt --out build/sweeps/thd
	$(PYTHON) -m conserv.sweeps thd-report --run build/sweeps/thd \
	    --label "make thd-sweep (signoff sim thd_sweep --corner tt), $(RUN_DATE)"

trim-yield: model
	rm -rf build/sweeps/yield
	$(SIGNOFF) sim $(CONFIG) yield_corners --corner tt,ss_cold,ff_hot --out build/sweeps/yield/corners
	$(SIGNOFF) sim $(CONFIG) yield_mismatch --corner tt --samples 30 --out build/sweeps/yield/mismatch
	$(PYTHON) -m conserv.sweeps trim-yield --corners build/sweeps/yield/corners \
	    --mismatch build/sweeps/yield/mismatch --dies 1000 \
	    --label "make trim-yield (signoff sim yield_corners and yield_mismatch, 30 samples), $(RUN_DATE)"

clean:
	rm -rf build
