# =============================================================================
# Makefile  tiller-rom build, read bench and checks
# =============================================================================

PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DECKS   := benches/read.sp benches/precharge.sp benches/weakcell.sp benches/model_slice.sp \
           benches/standby.sp benches/margin.sp benches/margin_weak.sp

.PHONY: all netlists decks layout read check signoff test pending crossings inplace plots selftest clean

all: netlists decks layout read

# -----------------------------------------------------------------------------
# Generated netlists and decks
# -----------------------------------------------------------------------------
NETLISTS := circuits/rom_core.spice circuits/rom_core_weak.spice \
            circuits/rom_core_lvs.spice circuits/rom_core_weak_lvs.spice

netlists: $(NETLISTS) model/rom_slice_words.svh

circuits/rom_core.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core $@

circuits/rom_core_weak.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core --weak $@

circuits/rom_core_lvs.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core --lvs $@

circuits/rom_core_weak_lvs.spice: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py core --weak --lvs $@

model/rom_slice_words.svh: scripts/rom_image.py
	$(PYTHON) scripts/rom_image.py model-words $@

decks: $(DECKS)

$(DECKS): benches/slice_decks.py benches/read_sequence.py benches/read_post.py scripts/rom_image.py \
          circuits/rom_slice.spice
	$(PYTHON) -m benches.slice_decks $(basename $(notdir $@))

# -----------------------------------------------------------------------------
# Drawn core, sense latch and keeper, into build/ only
# -----------------------------------------------------------------------------
layout: build/layout/rom_core.gds build/layout/sense_amp.gds

build/layout/rom_core.gds: scripts/draw_core.py scripts/rom_image.py
	$(PYTHON) -m scripts.draw_core build/layout

# the latch takes its width from the core's group pitch; keeper.gds comes with it
build/layout/sense_amp.gds: scripts/draw_sense.py scripts/draw_core.py scripts/rom_image.py
	$(PYTHON) -m scripts.draw_sense build/layout

# -----------------------------------------------------------------------------
# Read bench at the typical corner
# -----------------------------------------------------------------------------
read: netlists decks layout
	signoff sim signoff/tiller_rom.toml read --corner tt

# -----------------------------------------------------------------------------
# What CI runs
# -----------------------------------------------------------------------------
check: netlists decks layout signoff test pending

# The slice's configuration runs beside the others, which follow one another
# on a single core. Its jobs are the machine's cores less that one, so no run
# waits for a core and the CPU time is not inflated by oversubscription.
CORES       := $(shell nproc)
SLICE_JOBS  := $(shell echo $$(( $(CORES) > 1 ? $(CORES) - 1 : 1 )))
SLICE_CONF  := signoff/tiller_rom.toml
OTHER_CONFS := $(filter-out $(SLICE_CONF),$(CONFIGS))

signoff:
	@mkdir -p build; status=0; \
	signoff run -j $(SLICE_JOBS) $(SLICE_CONF) > build/tiller_rom.signoff.log 2>&1 & slice=$$!; \
	for config in $(OTHER_CONFS); do \
	    signoff run -j 1 $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	done; \
	wait $$slice || status=1; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

test:
	$(PYTHON) -m pytest -q tests

pending:
	@echo "signoff/pending:"; cat signoff/pending

# -----------------------------------------------------------------------------
# Design-time runs outside CI, recorded in doc/
# -----------------------------------------------------------------------------
crossings: netlists decks layout
	$(PYTHON) -m scripts.crossings

# The latch offset bisected in the margin bench's own sample decks, with a DC
# source in series with the group-0 latch's SA_IN gate, at one corner
CORNER ?= ff_hot

inplace: netlists layout
	$(PYTHON) -m scripts.inplace $(CORNER) -j 3

# The corner plot and the ss_cold read plot take a finished CI run's build/
# folder; CI_RUN names it.
CI_RUN   ?= build
RUN_NAME ?= the run in $(CI_RUN)

plots: layout
	$(PYTHON) -m scripts.plot_core
	$(PYTHON) -m scripts.plot_sense
	$(PYTHON) -m scripts.plot_first_read $(CI_RUN)/signoff/tiller_rom/spec/margin/ss_cold_sample_1/margin.dat \
	    doc/plots/first_read_ss_cold.png \
	    --title "First read after idle (stored 0): margin bench, ss_cold sample 1, $(RUN_NAME), extracted core"
	$(PYTHON) -m scripts.plot_read $(CI_RUN)/signoff/tiller_rom/spec/read/ss_cold/read.dat \
	    doc/plots/read_ss_cold.png --start 20e-9 --span 30e-9 \
	    --title "Read bench at ss_cold (1.08 V, -40 C), first accesses: $(RUN_NAME), extracted core"
	$(PYTHON) -m scripts.plot_corners $(CI_RUN)/signoff/tiller_rom/spec/values.csv doc/plots/corners.png \
	    --title "Split (20 samples) and latch offset (30 samples): $(RUN_NAME), extracted core"
	signoff sim signoff/tiller_rom.toml model --corner tt --at vdd=1.08,1.2,1.32 --at temp=-40,27,85 \
	    --out build/supply
	$(PYTHON) -m scripts.plot_supply build/supply/spec/model doc/plots/supply.png \
	    --title "Model bench, tt process: signoff sim at $$(git rev-parse --short HEAD), extracted core"

# self-test of the transistor slice with rom_bist in Icarus through d_cosim, tt
selftest: netlists layout
	signoff sim signoff/tiller_rom.toml model --corner tt --out build/selftest/netlist
	$(PYTHON) -m scripts.selftest_cosim build/selftest/netlist/spec/model/tt build/selftest/run

clean:
	rm -rf build
