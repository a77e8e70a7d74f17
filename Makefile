# Weylock build and benches

CORNER ?= tt
BUILD := build
BENCH := $(BUILD)/bin/weylock-bench

.PHONY: all deps build check loop loop-whole osc pump bias monitor monitor-offsets tuning plots signoff clean

all: build

deps:
	scripts/install-deps

build: deps
	cmake -S . -B $(BUILD) -G "Unix Makefiles" -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $$(nproc)

check: build
	cd $(BUILD) && ctest --output-on-failure

loop loop-whole osc pump bias monitor monitor-offsets tuning: build
	$(BENCH) $@ --corner $(CORNER)

plots:
	scripts/plots

.PHONY: model model-case

model model-case: build
	$(BENCH) $@ --corner $(CORNER)

.PHONY: lint reset logic

lint:
	verilator --lint-only -Wall --top-module weylock_logic rtl/*.sv

reset:
	tests/reset/run

logic: build
	$(BUILD)/bin/weylock-logic-bench

signoff: build
	signoff run signoff/weylock.toml

clean:
	rm -rf $(BUILD)
