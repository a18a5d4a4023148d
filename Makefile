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

comma      := ,

.PHONY: sim test packages model gds layout layout-png signoff review trim-codes thd-sweep trim-yield yield-nominal yield-corners yield-mismatch plots tables clean

# Gain, corner, offset and supply current of the channel at tt
sim: packages layout
	$(SIGNOFF) sim $(CONFIG) channel --corner tt

test: packages
	$(PYTHON) -m pytest -q tests

packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Behavioural model, compiled for ngspice's OSDI loader
model: build/model/conserv.osdi

build/model/conserv.osdi: model/conserv.va
	mkdir -p build/model
	$(OPENVAF) $< -o $@

# Redrawn on every call because each GDS takes under a second
DRAWN      := gct_core ota_gm0 ota_gm1 ota_buf detector cint trim_dac gct_output ota_gm3 ota_gm4

gds:
	mkdir -p build/gds
	for block in $(DRAWN); do $(PYTHON_EXE) layout/$$block.py build/gds/$$block.gds || exit 1; done

# The channel simulates each drawn block from Magic's extraction (signoff
# extract, a few seconds a block) with its parallel fingers folded into one
# instance (conserv/fingers.py). A block whose layout does not match its
# schematic gets no folded netlist, so the channel cannot run on it; its own
# configuration's lvs check reports the mismatch.
layout: gds
	rm -rf build/folded
	for block in $(DRAWN); do \
	    if $(SIGNOFF) extract signoff/$$block.toml $$block --to build/extracted; then \
	        $(PYTHON) -m conserv.fingers build/extracted/$$block.spice build/folded/$$block.spice || exit 1; \
	    else \
	        echo "layout: $$block does not match its schematic; build/folded/$$block.spice is not written"; \
	    fi; \
	done

layout-png: gds
	for block in $(DRAWN); do \
	    $(KLAYOUT) -zz -rd gds=build/gds/$$block.gds -rd png=doc/$$block.png -r layout/png.py || exit 1; \
	done

# Every configuration, each run whole even when an earlier one fails
signoff: layout model
	status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

# Design-review figures: block ranges at ss_cold, supply rejection and GCT spread
review:
	$(SIGNOFF) sim $(CONFIG) ota_range ota1_hd3 --corner ss_cold --out build/review/blocks
	$(SIGNOFF) sim $(CONFIG) psrr vcm --corner tt,ss_cold,ff_hot,ss_cold_rlow,ff_hot_rhigh --out build/review/supply
	$(SIGNOFF) sim $(CONFIG) gct --corner tt --samples 30 --out build/review/gct

# Corner at the ends of the trim word (fc ratio 2.33 expected)
trim-codes:
	$(SIGNOFF) sim $(CONFIG) trim_codes --corner tt --out build/review/trim_codes

# Model sweeps, outside CI; each writes its result file and plot under doc/
RUN_DATE   := $(shell date -u +%Y-%m-%d)
SIMFLAGS   ?=

thd-sweep: packages model
	rm -rf build/sweeps/thd
	$(SIGNOFF) sim $(CONFIG) thd_sweep --corner tt --out build/sweeps/thd
	$(PYTHON) -m conserv.sweeps thd-report --run build/sweeps/thd \
	    --label "make thd-sweep (signoff sim thd_sweep --corner tt), $(RUN_DATE)"

# The three extractions are independent: make -j 3 trim-yield runs them side by side
YIELD      := build/sweeps/yield

trim-yield: yield-nominal yield-corners yield-mismatch
	$(PYTHON) -m conserv.sweeps trim-yield --nominal $(YIELD)/nominal --corners $(YIELD)/corners \
	    --mismatch $(YIELD)/mismatch --dies 1000 \
	    --label "make trim-yield (signoff sim yield_nominal at tt, yield_corners at five corners, yield_mismatch with 30 samples at tt), $(RUN_DATE)"

yield-nominal: packages model
	rm -rf $(YIELD)/nominal
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield_nominal --corner tt --out $(YIELD)/nominal

yield-corners: packages model
	rm -rf $(YIELD)/corners
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield_corners --corner tt,ss_cold,ff_hot,ss_cold_rlow,ff_hot_rhigh --out $(YIELD)/corners

yield-mismatch: packages model
	rm -rf $(YIELD)/mismatch
	$(SIGNOFF) sim $(SIMFLAGS) $(CONFIG) yield_mismatch --corner tt --samples 30 --out $(YIELD)/mismatch

# -----------------------------------------------------------------------------
# Datasheet
# -----------------------------------------------------------------------------
# Each run's command is kept beside it, because the plot prints it and --out empties the run's folder
define plot_run
	mkdir -p build/plots
	echo "$(SIGNOFF) sim $(CONFIG) $(2)" > build/plots/$(1).cmd
	$(SIGNOFF) sim $(CONFIG) $(2) --out build/plots/$(1)
endef

# Typical curves, one bench at a time; powerup (5.1 s) and shock_plot (1.5 s) are the long transients
plots: packages layout
	$(call plot_run,bode,bode --corner tt --at code=0$(comma)16$(comma)31)
	$(call plot_run,noise_density,noise_density --corner tt)
	$(call plot_run,step,step --corner tt)
	$(call plot_run,powerup,powerup --corner tt)
	$(call plot_run,shock_plot,shock_plot --corner tt)
	$(call plot_run,trim,trim --corner tt$(comma)ss_cold$(comma)ff_hot$(comma)ss_cold_rlow$(comma)ff_hot_rhigh --at temp=27 -j 3)
	$(PYTHON) -m conserv.plots --runs build/plots --out doc

# Characteristics table and README results from the last whole sign-off run
tables: packages
	$(PYTHON) -m conserv.tables

clean:
	rm -rf build
