# =============================================================================
# Makefile  tiller-rom build, read bench and checks
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DECKS   := benches/read.sp benches/precharge.sp benches/weakcell.sp

.PHONY: all netlists decks read check signoff test pending clean

all: netlists decks read

# -----------------------------------------------------------------------------
# Generated netlists and decks
# -----------------------------------------------------------------------------
netlists: circuits/rom_core.spice circuits/rom_core_weak.spice

circuits/rom_core.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core $@

circuits/rom_core_weak.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core --weak $@

decks: $(DECKS)

$(DECKS): benches/slice_decks.py benches/read_sequence.py scripts/rom_image.py
	$(PYTHON) -m benches.slice_decks $(basename $(notdir $@))

# -----------------------------------------------------------------------------
# Read bench at the typical corner
# -----------------------------------------------------------------------------
read: netlists decks
	signoff sim signoff/tiller_rom.toml read --corner tt

# -----------------------------------------------------------------------------
# What CI runs
# -----------------------------------------------------------------------------
check: netlists decks signoff test pending

signoff:
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
