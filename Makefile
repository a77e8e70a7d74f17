# Weylock build and benches

CORNER ?= tt
BUILD := build
BENCH := $(BUILD)/bin/weylock-bench

.PHONY: all deps build check loop loop-whole osc pump bias start start-full start-power monitor monitor-offsets tuning plots signoff clean

all: build

deps:
	scripts/install-deps

build: deps
	cmake -S . -B $(BUILD) -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $$(nproc)

check: build
	cd $(BUILD) && ctest --output-on-failure

loop loop-whole osc pump bias start start-full start-power monitor monitor-offsets tuning: build extract
	$(BENCH) $@ --corner $(CORNER)

plots:
	scripts/plots

.PHONY: model model-case

model model-case: build extract
	$(BENCH) $@ --corner $(CORNER)

.PHONY: ripple

# Supply ripple at 10 MHz, or at the frequency that RIPPLE_HZ gives (in Hz)
RIPPLE_HZ ?=

ripple: build extract
	$(BENCH) $@ --corner $(CORNER) $(if $(RIPPLE_HZ),--ripple-hz $(RIPPLE_HZ))

.PHONY: line-drift

# Fixed-line drift at one solver setting, on the ring that 'make extract' left in build/extracted
BAND ?= 0
VCTRL ?=
STEP ?= 20e-12
RELTOL ?= 1e-3
ABSTOL ?= 1e-12
CHGTOL ?= 1e-14
VNTOL ?= 1e-6
METHOD ?= trap
EXTRA ?= 0

line-drift: build
	$(BENCH) $@ --corner $(CORNER) --band $(BAND) $(if $(VCTRL),--vctrl $(VCTRL)) --step $(STEP) --reltol $(RELTOL) \
		--abstol $(ABSTOL) --chgtol $(CHGTOL) --vntol $(VNTOL) --method $(METHOD) --extra $(EXTRA)

.PHONY: rail-sweep

# Ring on its own rail, on the ring that 'make extract' left in build/extracted (CORNER=ss_cold or ff_hot)
BANDS ?= 0 1 2 3 4 5 6 7

rail-sweep:
	BANDS="$(BANDS)" scripts/rail-sweep $(CORNER)

.PHONY: ring-rail

# Ring on its regulated rail (MODE=candidates, ac, bands, ripple or start; CORNER=ss_cold, tt or ff_hot)
MODE ?= ac

ring-rail: build
	scripts/ring-rail $(MODE) $(CORNER)

.PHONY: loop-locked

# Whole deck from the split bench's locked state, 2 us at one solver setting
loop-locked: build
	$(BENCH) $@ --corner $(CORNER) --step $(STEP) --reltol $(RELTOL) --abstol $(ABSTOL) --chgtol $(CHGTOL) \
		--vntol $(VNTOL) --method $(METHOD)

.PHONY: monitor-supply monitor-noise monitor-power

monitor-supply monitor-noise monitor-power: build
	$(BENCH) $@ --corner $(CORNER)

.PHONY: lint reset logic

lint:
	verilator --lint-only -Wall --top-module weylock_logic rtl/*.sv

reset:
	tests/reset/run

logic: build
	$(BUILD)/bin/weylock-logic-bench

.PHONY: flow

flow:
	flow/run

signoff: build layout
	signoff run signoff/weylock.toml

.PHONY: layout layout-png extract

layout:
	mkdir -p $(BUILD)/gds
	rm -f $(BUILD)/gds/vco.gds
	cd $(BUILD)/gds && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/vco.tcl < /dev/null
	test -s $(BUILD)/gds/vco.gds

# Extracted ring for the benches run by hand (build/extracted/vco.spice)
extract: layout
	signoff extract signoff/vco.toml vco

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(BUILD)/gds/vco.gds doc/vco_layout.png

clean:
	rm -rf $(BUILD)
