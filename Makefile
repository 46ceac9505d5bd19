# Satlink build
PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1
# Keep the idle OpenMP threads of the tools that the project does not write from spinning
export OMP_WAIT_POLICY := passive
# Count the cores with OMP_NUM_THREADS unset, because nproc obeys it
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

CELLS := $(shell $(PYTHON) -m satlink.build cells)
ifeq ($(strip $(CELLS)),)
$(error python -m satlink.build cells named no cell; is PYTHON ($(PYTHON)) a Python with the klayout module?)
endif
CORNERS := tt ss
SOURCES := $(wildcard satlink/*.py satlink/cells/*.py satlink/writers/*.py satlink/char/*.py satlink/taps/*.py)
# Schematics that extraction and the tap check compare with; 'make views' uses the ones just built
SCHEMATICS ?= spice

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
LEF := build/lef/satlink.lef $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
PINCAP := $(foreach c,$(CELLS),$(CORNERS:%=build/char/$(c).%.json))
LIBERTY := $(CORNERS:%=build/lib/satlink_%.lib)
TAPS := build/doc/taps.md

# Run one stage, print its time and exit with its own status
STAGE = @start=$$(date +%s); status=0; $(1) || status=$$?; echo "stage $@: $$(( $$(date +%s) - $$start )) s"; exit $$status
SUBMAKE = $(MAKE) --no-print-directory

.PHONY: all test unit crosscheck views cells characterise taps signoff pending clean

all: signoff

cells:
	$(call STAGE,$(SUBMAKE) -j$(JOBS) $(GDS) $(SPICE) $(LEF) $(VERILOG))

characterise: cells
	$(call STAGE,$(SUBMAKE) -j$(JOBS) $(LIBERTY))

# Kit LVS of every cell's taps, and the tap report
taps: cells
	$(call STAGE,$(SUBMAKE) $(TAPS))

signoff: characterise taps
	$(call STAGE,$(SIGNOFF) run signoff/satlink.toml)

unit:
	$(call STAGE,$(PYTHON) -m pytest -q tests)

# Unit tests, the main job, then the second checks of the figures that sign-off judged
test: unit
	$(SUBMAKE) all
	$(SUBMAKE) crosscheck

crosscheck:
	$(call STAGE,$(PYTHON) -m satlink.benches.crosscheck satlink_buf_1 && $(PYTHON) -m satlink.benches.crosscheck satlink_latch_1 && $(PYTHON) -m satlink.benches.crosscheck satlink_mux2_1 && $(PYTHON) -m satlink.benches.crosscheck satlink_bias_1 && $(PYTHON) -m satlink.benches.crosscheck satlink_term_1)

# Build and characterise against the schematics just built, and copy the views only when all of that passed
views:
	$(SUBMAKE) characterise taps SCHEMATICS=build/spice
	$(PYTHON) -m satlink.build views

pending:
	@cat signoff/pending

# Give each KLayout its own TMPDIR, because the kit's PCell library writes and deletes fixed files there
build/gds/%.gds: $(SOURCES)
	mkdir -p build/tmp/draw.$*
	TMPDIR=$(abspath build/tmp/draw.$*) $(KLAYOUT) -zz -r satlink/draw.py -rd cell=$* -rd out=$@

build/spice/%.spice: $(SOURCES)
	$(PYTHON) -m satlink.build spice $*

build/lef/satlink.lef: $(SOURCES)
	$(PYTHON) -m satlink.build site

build/lef/%.lef: build/gds/%.gds
	$(PYTHON) -m satlink.build lef $*

build/verilog/%.v: $(SOURCES)
	$(PYTHON) -m satlink.build verilog $*

build/extracted/%.spice: build/gds/%.gds $(SCHEMATICS)/%.spice
	$(SIGNOFF) extract -D schematics=$(SCHEMATICS) signoff/satlink.toml $*

.SECONDEXPANSION:
build/char/%.json: build/extracted/$$(basename $$*).spice build/extracted/satlink_bias_1.spice
	$(PYTHON) -m satlink.build pincap $(basename $*) $(subst .,,$(suffix $*))

build/lib/satlink_%.lib: $(PINCAP) $(LEF)
	$(PYTHON) -m satlink.build liberty $*

$(TAPS): $(GDS) $(CELLS:%=$(SCHEMATICS)/%.spice) $(SOURCES)
	$(PYTHON) -m satlink.taps lvs --jobs $(JOBS) --schematics $(SCHEMATICS) $(CELLS)
	$(PYTHON) -m satlink.taps report

clean:
	rm -rf build
