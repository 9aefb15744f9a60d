# ==============================================================================
# Makefile  build, simulate and sign off lugcellmargin
# ==============================================================================

CONFIG  := signoff/lugcellmargin.toml
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

GENERATED := macro/lcm_colslice.spice macro/lugcellmargin.spice benches/screen.sp \
             benches/rw.sp benches/rw.expect benches/supply.sp \
             benches/pd.sp benches/pd_low.expect benches/pd_high.expect \
             benches/access.sp benches/leak.sp benches/hold.sp benches/model_path.sp \
             $(wildcard model/corners/*.svh) model/lugcellmargin.sv doc/datasheet.rst

.PHONY: all netlists check-generated unit sim test signoff pending clean

all: netlists

# ------------------------------------------------------------------------------
# Generated netlists and testbenches
# ------------------------------------------------------------------------------
netlists:
	tclsh scripts/gen_macro.tcl
	tclsh scripts/gen_benches.tcl
	tclsh scripts/gen_retention.tcl
	tclsh scripts/gen_screen.tcl
	tclsh scripts/model_params.tcl write

# The committed copies must equal what the generators write.
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit:
	@status=0; for test in tests/test_*.tcl; do tclsh $$test || status=1; done; exit $$status

sim: netlists layout
	$(SIGNOFF) sim $(CONFIG) rw --corner tt -j $(JOBS) --out build/sim/rw

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# Every configuration in signoff/ is run, the drawn leaves' GDS first.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	    echo "---- signoff run $$config ----"; \
	    $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

test: check-generated unit pending kitrules signoff

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Slice layout
# ------------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_GDS  := $(foreach cell,lcm_bitcell lcm_precharge lcm_wdrv lcm_comp lcm_colslice,build/gds/$(cell).gds)
DRAW_TCL   := $(wildcard scripts/draw_*.tcl)

.PHONY: layout

layout: $(SLICE_GDS)

$(SLICE_GDS) &: $(DRAW_TCL)
	mkdir -p build/layout
	rm -f $(SLICE_GDS)
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/draw_slice.tcl > build/layout/magic.log 2>&1
	@for gds in $(SLICE_GDS); do test -s $$gds || { echo "missing $$gds, see build/layout/magic.log"; exit 1; }; done

doc/slice_layout.png: build/gds/lcm_colslice.gds scripts/slice_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r scripts/slice_png.py

# ------------------------------------------------------------------------------
# Kit rules on the drawn slice
# ------------------------------------------------------------------------------
.PHONY: kitrules

kitrules: layout
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set"; exit 1; }
	$(PYTHON_EXE) scripts/kitrules.py build/gds/lcm_colslice.gds lcm_colslice

# ------------------------------------------------------------------------------
# One-off runs outside CI, recorded in the design notes
# ------------------------------------------------------------------------------
# The access search on 10 mismatch seeds at ss_cold, and each block's shortest
# bench at the crossings of the specification's ranges.
.PHONY: access-seeds crossings plots model-params

access-seeds: netlists layout
	$(SIGNOFF) sim $(CONFIG) access --corner ss_cold --samples 10 -j $(JOBS) --out build/access_seeds

CROSSING_CORNERS := ss_cold,ff_low_hot,ff_wcs_cold,ss_bcs_hot

crossings: netlists layout
	$(SIGNOFF) sim crossings/crossings.toml cell prechg comp cmr seq --samples 0 \
	    --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/macro
	$(SIGNOFF) sim crossings/slice_crossings.toml slice \
	    --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings/slice

# The model's shipped parameter sets: the model bench at the five corners,
# collected into model/parameters.tsv, from which netlists types out the
# corner files, the model's defaults and the datasheet's table. signoff sim
# exits 1 on a missed row, which still prints its figures, so its status is
# ignored and collect fails on any figure that is missing.
MODEL_CORNERS := tt,ss_cold,ff_hot,sf_hot,fs_hot

model-params: netlists layout
	rm -rf build/model_params
	-$(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) -j $(JOBS) --out build/model_params
	tclsh scripts/model_params.tcl collect build/model_params/spec/model
	tclsh scripts/model_params.tcl write

# The datasheet's curves from the last sign-off run's folder
RUN_SPEC ?= build/signoff/lugcellmargin/spec

plots: doc/slice_layout.png
	python3 scripts/datasheet_plots.py $(RUN_SPEC) doc
