# ------------------------------------------------------------------------------
# Makefile : build, sign off and test the Daxel library
# ------------------------------------------------------------------------------
PYTHON  ?= python3
CELLS   := $(shell $(PYTHON) -c "from daxel.cells import LIBRARY; print(*LIBRARY)")
CONFIG  := signoff/daxel.toml
SOURCES := $(wildcard daxel/layout/*.py daxel/cells/*.py daxel/tech/*)

export OMP_NUM_THREADS := 1

.PHONY: all plan gds lef lef-update extract signoff report check test clean

all: gds lef extract signoff report

# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------
# rewrites the WIRES of each recipe from its columns; run after a change of columns or widths
plan:
	for cell in $(CELLS); do $(PYTHON) -m daxel.layout.plan $$cell --apply || exit 1; done

gds: build/gds/daxel.gds

build/gds/daxel.gds: $(SOURCES)
	$(PYTHON) -m daxel.layout --out build/gds $(CELLS)

lef: build/lef/daxel.lef

build/lef/daxel.lef: build/gds/daxel.gds
	@mkdir -p build/lef
	$(PYTHON) -m daxel.views.lef --gds build/gds/daxel.gds --out build/lef/daxel.lef $(CELLS)

# refreshes the committed LEF; sign-off's rebuilt check compares the two
lef-update: build/lef/daxel.lef
	cp build/lef/daxel.lef lef/daxel.lef

extract: build/gds/daxel.gds
	signoff extract $(CONFIG) $(CELLS)

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------
signoff: build/gds/daxel.gds build/lef/daxel.lef
	signoff run $(CONFIG)

report:
	@$(PYTHON) -m daxel.report build/signoff/daxel/report.json signoff/pending

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
test:
	$(PYTHON) -m pytest -q tests

# each stage is timed for the CI log
STAGE = start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
        echo "time $(1): $$(( $$(date +%s) - start )) s"

check:
	@$(call STAGE,gds)
	@$(call STAGE,lef)
	@$(call STAGE,signoff)
	@$(call STAGE,test)

clean:
	rm -rf build
