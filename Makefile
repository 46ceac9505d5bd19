# Satlink build
PYTHON ?= $(or $(PYTHON_EXE),python3)
KLAYOUT ?= klayout
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export OMP_NUM_THREADS := 1
# Count the cores with OMP_NUM_THREADS unset, because nproc obeys it
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

CELLS := $(shell $(PYTHON) -m satlink.build cells)
CORNERS := tt ss
SOURCES := $(wildcard satlink/*.py satlink/cells/*.py satlink/writers/*.py satlink/char/*.py satlink/taps/*.py)

GDS := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)
LEF := build/lef/satlink.lef $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
PINCAP := $(foreach c,$(CELLS),$(CORNERS:%=build/char/$(c).%.json))
LIBERTY := $(CORNERS:%=build/lib/satlink_%.lib)
TAPS := build/doc/taps.md

STAGE = @start=$$(date +%s); $(MAKE) --no-print-directory -j$(JOBS)
STAGE_END = ; echo "stage $@: $$(( $$(date +%s) - $$start )) s"

.PHONY: all test unit crosscheck views cells characterise taps signoff pending clean

all: signoff

cells:
	$(STAGE) $(GDS) $(SPICE) $(LEF) $(VERILOG) $(STAGE_END)

characterise: cells
	$(STAGE) $(LIBERTY) $(STAGE_END)

# Kit LVS of every cell's taps, and the tap report
taps: cells
	@start=$$(date +%s); $(MAKE) --no-print-directory $(TAPS); status=$$?; echo "stage $@: $$(( $$(date +%s) - $$start )) s"; exit $$status

signoff: characterise taps
	@start=$$(date +%s); $(SIGNOFF) run signoff/satlink.toml; status=$$?; echo "stage $@: $$(( $$(date +%s) - $$start )) s"; exit $$status

unit:
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; echo "stage $@: $$(( $$(date +%s) - $$start )) s"; exit $$status

# Unit tests, the main job, then the second checks of the figures that sign-off judged
test: unit
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory crosscheck

crosscheck:
	@start=$$(date +%s); $(PYTHON) -m satlink.benches.crosscheck satlink_buf_1; status=$$?; echo "stage $@: $$(( $$(date +%s) - $$start )) s"; exit $$status

# Refresh the schematics first, because extraction matches the layout against the committed schematic
views:
	$(MAKE) --no-print-directory -j$(JOBS) $(SPICE)
	cp $(SPICE) spice/
	$(MAKE) --no-print-directory characterise
	$(MAKE) --no-print-directory taps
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

build/extracted/%.spice: build/gds/%.gds spice/%.spice
	$(SIGNOFF) extract signoff/satlink.toml $*

.SECONDEXPANSION:
build/char/%.json: build/extracted/$$(basename $$*).spice
	$(PYTHON) -m satlink.build pincap $(basename $*) $(subst .,,$(suffix $*))

build/lib/satlink_%.lib: $(PINCAP) $(LEF)
	$(PYTHON) -m satlink.build liberty $*

$(TAPS): $(GDS) $(CELLS:%=spice/%.spice) $(SOURCES)
	$(PYTHON) -m satlink.taps lvs --jobs $(JOBS) $(CELLS)
	$(PYTHON) -m satlink.taps report

clean:
	rm -rf build
