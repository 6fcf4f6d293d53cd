# Amtis build and test targets. `make library` builds the library at its default corners,
# `make check` runs every test and the sample sign-off.

# a stage piped through tee must fail its target when it fails
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

BUILD       := build/cmake
AMTIS       := $(BUILD)/amtis
KIT_LIBRARY := sky130_fd_sc_hd
SAMPLE      := lpflow_clkbufkapwr_8 lpflow_inputiso1p_1
CELLS       := $(SAMPLE)
CORNERS     := tt_025C_1v80 tt_100C_1v80
JOBS        ?= $(shell nproc)

SAMPLE_LIBS  := $(foreach c,$(CORNERS),build/sample/$(c)/amtis_lpflow__$(c).lib)
LIBRARY_LIBS := $(foreach c,$(CORNERS),build/lib/$(c)/amtis_lpflow__$(c).lib)

.PHONY: setup amtis unit test-case check-pending screening sample library signoff-sample signoff-library check clean FORCE

setup:
	scripts/setup

$(AMTIS): setup FORCE
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $(JOBS)

amtis: $(AMTIS)

unit: $(AMTIS)
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

# one GoogleTest case in a build folder of its own, as the fault copies of signoff run it
test-case: setup
	cmake -S . -B build/case -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build build/case -j $(JOBS) --target amtis_tests
	build/case/amtis_tests --gtest_filter=$(CASE)

check-pending: $(AMTIS)
	$(AMTIS) check-pending signoff/sample.toml
	$(AMTIS) check-pending signoff/lpflow.toml

# one characterise session per cell; make -j runs cells side by side, one ngspice thread each
build/stamps/%.characterised: $(AMTIS) FORCE
	@mkdir -p build/stamps
	$(AMTIS) characterise $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

# screening of a cell, both variants, writes build/screening/ and reports/screening/
build/stamps/%.screened: $(AMTIS) FORCE
	@mkdir -p build/stamps
	$(AMTIS) screen $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

build/sample/%.lib: $(foreach c,$(SAMPLE),build/stamps/$(c).characterised)
	$(AMTIS) liberty --direct $(notdir $(*D)) --out build/sample $(addprefix $(KIT_LIBRARY)__,$(SAMPLE))

build/lib/%.lib: $(foreach c,$(CELLS),build/stamps/$(c).characterised)
	$(AMTIS) liberty --direct $(notdir $(*D)) --out build/lib $(addprefix $(KIT_LIBRARY)__,$(CELLS))

screening: $(foreach c,$(SAMPLE),build/stamps/$(c).screened)

sample: $(SAMPLE_LIBS)

library: $(LIBRARY_LIBS)

signoff-sample: sample
	signoff run signoff/sample.toml

signoff-library: library
	signoff run signoff/lpflow.toml

check: unit check-pending screening signoff-sample
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
