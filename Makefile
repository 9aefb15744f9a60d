# ==============================================================================
# Makefile  build, simulate and sign off lugcellmargin
# ==============================================================================

CONFIG  := signoff/lugcellmargin.toml
SIGNOFF ?= signoff
JOBS    ?= $(shell nproc)

GENERATED := macro/lcm_colslice.spice macro/lugcellmargin.spice \
             benches/rw.sp benches/rw.expect benches/supply.sp \
             benches/pd.sp benches/pd_low.expect benches/pd_high.expect \
             benches/access.sp benches/leak.sp benches/hold.sp

.PHONY: all netlists check-generated unit sim test signoff pending clean

all: netlists

# ------------------------------------------------------------------------------
# Generated netlists and testbenches
# ------------------------------------------------------------------------------
netlists:
	tclsh scripts/gen_macro.tcl
	tclsh scripts/gen_benches.tcl
	tclsh scripts/gen_retention.tcl

# The committed copies must equal what the generators write.
check-generated: netlists
	git diff --exit-code -- $(GENERATED)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
unit:
	@status=0; for test in tests/test_*.tcl; do tclsh $$test || status=1; done; exit $$status

sim: netlists
	$(SIGNOFF) sim $(CONFIG) rw --corner tt -j $(JOBS) --out build/sim/rw

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

signoff: netlists
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

test: check-generated unit pending signoff

clean:
	rm -rf build
