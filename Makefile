# Amtis build and test targets. `make library` builds the library at its default corners,
# `make check` runs every test and the sample sign-off.

# a stage piped through tee must fail its target when it fails
SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

BUILD       := build/cmake
AMTIS       := $(BUILD)/amtis
KIT_LIBRARY := sky130_fd_sc_hd
SAMPLE      := lpflow_clkinvkapwr_2 lpflow_inputiso1p_1
CELLS       := $(SAMPLE) lpflow_clkbufkapwr_8 lpflow_isobufsrc_4 lpflow_lsbuf_lh_isowell_4
CORNERS     := tt_025C_1v80 tt_100C_1v80 tt_n40C_1v60 tt_060C_1v50 tt_150C_1v80 tt_150C_1v40 \
               ss_100C_1v60 ss_n40C_1v44 ss_150C_1v60 ff_n40C_1v95 ff_150C_1v95
DIRECT      := tt_025C_1v80 tt_100C_1v80
JOBS        ?= $(shell nproc)
# make library and make check run cells side by side without -j on the command line
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS   += -j$(JOBS)
endif

SAMPLE_LIBS    := $(foreach c,$(CORNERS),build/sample/$(c)/amtis_lpflow__$(c).lib)
LIBRARY_LIBS   := $(foreach c,$(CORNERS),build/lib/$(c)/amtis_lpflow__$(c).lib)
REFERENCE_LIBS := $(foreach c,$(DIRECT),build/direct/$(c)/amtis_lpflow__$(c).lib)
LIBRARY_DIRECT := $(foreach c,$(DIRECT),build/lib-direct/$(c)/amtis_lpflow__$(c).lib)
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: setup amtis unit test-case refit check-pending screening inversion sample library reference check-mapping \
        signoff-sample signoff-library report report-library check-requested check stage-times clean FORCE

setup:
	scripts/setup

$(AMTIS): setup FORCE
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	scripts/stage build amtis cmake --build $(BUILD) -j $(JOBS)

amtis: $(AMTIS)

unit: $(AMTIS)
	scripts/stage ctest all ctest --test-dir $(BUILD) --output-on-failure -j $(JOBS)

# one GoogleTest case, as the fault copies of signoff run it; a copy keeps the build folder of its
# project, so only what the fault's patch touches is compiled again
test-case: setup
	scripts/relocate_build $(BUILD)
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $(JOBS) --target amtis amtis_tests
	$(BUILD)/amtis_tests --gtest_filter=$(CASE)

# the surfaces and their validation again from the runs already made, as the copy of a fault that
# touches the fit needs them for the inversion bench
REFIT       ?= $(SAMPLE)
refit: setup
	scripts/relocate_build $(BUILD)
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $(JOBS) --target amtis
	for cell in $(REFIT); do $(AMTIS) fit $(KIT_LIBRARY)__$$cell && $(AMTIS) validate $(KIT_LIBRARY)__$$cell || exit 1; done

check-pending: $(AMTIS)
	$(AMTIS) check-pending signoff/sample.toml
	$(AMTIS) check-pending signoff/lpflow.toml

# one session per cell and stage; make -j runs cells side by side, one ngspice thread each
build/stamps/%.trained: $(AMTIS) FORCE
	@mkdir -p build/stamps
	scripts/stage training $* $(AMTIS) characterise $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

build/stamps/%.fitted: build/stamps/%.trained build/stamps/%.screened
	scripts/stage fit $* $(AMTIS) fit $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

build/stamps/%.validated: build/stamps/%.fitted
	scripts/stage validation $* $(AMTIS) validate $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

# model and direct crossovers of the delays at 125 C and -40 C; the inversion bench of signoff reads
# the direct runs again from their folders
build/stamps/%.inverted: build/stamps/%.validated
	scripts/stage inversion $* $(AMTIS) inversion $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

# direct runs at the kit's own corners, the reference mode
build/stamps/%.direct: $(AMTIS) FORCE
	@mkdir -p build/stamps
	scripts/stage direct $* $(AMTIS) characterise $(KIT_LIBRARY)__$* --corners $(subst $(space),$(comma),$(DIRECT)) | tee $@.part
	mv $@.part $@

# screening of a cell, both variants, writes build/screening/ and reports/screening/
build/stamps/%.screened: $(AMTIS) FORCE
	@mkdir -p build/stamps
	scripts/stage screening $* $(AMTIS) screen $(KIT_LIBRARY)__$* | tee $@.part
	mv $@.part $@

# a corner that loses its inverter or its two-input cell is not written; amtis liberty then
# insists on its pending row
build/sample/%.lib: $(foreach c,$(SAMPLE),build/stamps/$(c).validated)
	scripts/stage corner $(notdir $(*D)) $(AMTIS) liberty $(notdir $(*D)) --out build/sample --name sample $(addprefix $(KIT_LIBRARY)__,$(SAMPLE))

build/lib/%.lib: $(foreach c,$(CELLS),build/stamps/$(c).validated)
	scripts/stage corner $(notdir $(*D)) $(AMTIS) liberty $(notdir $(*D)) --out build/lib --name lpflow $(addprefix $(KIT_LIBRARY)__,$(CELLS))

build/direct/%.lib: $(foreach c,$(SAMPLE),build/stamps/$(c).direct)
	scripts/stage direct-corner $(notdir $(*D)) $(AMTIS) liberty --direct $(notdir $(*D)) --out build/direct $(addprefix $(KIT_LIBRARY)__,$(SAMPLE))

build/lib-direct/%.lib: $(foreach c,$(CELLS),build/stamps/$(c).direct)
	scripts/stage direct-corner $(notdir $(*D)) $(AMTIS) liberty --direct $(notdir $(*D)) --out build/lib-direct $(addprefix $(KIT_LIBRARY)__,$(CELLS))

screening: $(foreach c,$(SAMPLE),build/stamps/$(c).screened)

inversion: $(foreach c,$(SAMPLE),build/stamps/$(c).inverted)

sample: $(SAMPLE_LIBS)

library: $(LIBRARY_LIBS)

reference: $(REFERENCE_LIBS) $(LIBRARY_DIRECT)

# every library written maps the isolation domain with its own cells; a sample corner that is not
# written stands in signoff/pending, which amtis liberty has checked
check-mapping: sample
	scripts/stage mapping sample scripts/check_mapping $(wildcard $(SAMPLE_LIBS))

# a corner on request, written from the sample's surfaces like a locked one: tt at 85 C and 1.65 V
REQUESTED   := tt_085C_1v65
check-requested: $(foreach c,$(SAMPLE),build/stamps/$(c).validated)
	scripts/stage requested $(REQUESTED) $(AMTIS) liberty $(REQUESTED) --out build/requested --name sample \
	    $(addprefix $(KIT_LIBRARY)__,$(SAMPLE))
	grep -q 'nom_voltage : 1.6500;' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).lib
	grep -q 'nom_temperature : 85.0000;' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).lib
	grep -q 'cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1")' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).lib
	grep -q 'cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2")' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).lib
	grep -q '^sky130_fd_sc_hd__lpflow_inputiso1p_1,X,I1,50,' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).qcrit.csv
	grep -q '^sky130_fd_sc_hd__lpflow_clkinvkapwr_2,Y,I2,2,' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).qcrit.csv
	grep -q '^end,20$$' build/requested/$(REQUESTED)/amtis_lpflow__$(REQUESTED).qcrit.csv

# the paths bench writes build/paths/sample/CORNER.csv at each corner; none may stay from an earlier run
signoff-sample: sample inversion
	rm -rf build/paths/sample
	scripts/stage signoff sample signoff run signoff/sample.toml

# reports/library.md from the validation files and the sample's signoff report
report: signoff-sample
	scripts/stage report sample $(AMTIS) report --signoff build/signoff/sample/report.json --paths build/paths/sample \
	    $(addprefix $(KIT_LIBRARY)__,$(SAMPLE))

signoff-library: library $(foreach c,$(CELLS),build/stamps/$(c).inverted)
	rm -rf build/paths/lpflow
	scripts/stage signoff lpflow signoff run signoff/lpflow.toml

# reports/lpflow/library.md from the validation files of every built cell and the library's signoff report
report-library: signoff-library
	scripts/stage report lpflow $(AMTIS) report --signoff build/signoff/lpflow/report.json --paths build/paths/lpflow \
	    --out reports/lpflow/library.md \
	    $(addprefix $(KIT_LIBRARY)__,$(CELLS))

# the longest chain first: inputiso1p_1 trains three processes in one session while the other core
# runs the unit tests, both screenings and the clkinvkapwr_2 chain; each cell's inversion runs start
# once it is validated, beside the corners
LONGEST     := build/stamps/lpflow_inputiso1p_1.trained

check: $(LONGEST) unit check-pending screening inversion check-mapping check-requested signoff-sample report
	@echo "signoff/pending:"
	@cat signoff/pending

# one line a stage of the last build, with signoff's own check times
stage-times:
	@scripts/stage_times --signoff build/signoff/sample/report.json build/stages

clean:
	rm -rf build
