# ==============================================================================
# Makefile               sigzbp build, benches and sign-off
# ==============================================================================

SHELL      := /bin/bash
PYTHON     ?= python3
PYTHON_EXE ?= python3
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER     ?= tt
OUTSIDE    := signoff/outside/sigzbp_outside.toml
CROSSINGS  := ss_cold_lowrc,ss_hot_lowv,ss_hot_lowv_lowrc,ff_hot_lowv_lowrc,ff_hot_lowv_highrc,ss_cold_highv,ff_cold_highv
LEAVES     := build/gds/sigzbp_ota.gds build/gds/sigzbp_scnet.gds build/gds/sigzbp_ref.gds build/gds/sigzbp_clkgen.gds
GDS        := $(LEAVES) build/gds/sigzbp.gds
LEF        := build/lef/sigzbp.lef
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps layout channel caps extracted macro_extracted check test signoff ripple reset leak step settling alias modes crossings crossings_table mismatch sweeps plots profile accuracy accuracy_hf clean

# whole channel at one corner
all: channel

# Python packages that the benches' post scripts and the tests import
deps:
	@$(PYTHON) -c "import numpy, pytest" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

channel: deps $(GDS)
	signoff sim signoff/sigzbp.toml channel tone ringdown current --corner $(CORNER)

# capacitor file from the design script
caps:
	cd python && $(PYTHON) -m sigzbp.design --write

# wiring table of the drawn network, from Magic's extraction
extracted: deps build/gds/sigzbp_scnet.gds
	signoff extract signoff/sigzbp_scnet.toml sigzbp_scnet
	cd python && $(PYTHON) -m sigzbp.extracted

# the same table from the layout as built, which the sign-off compares with
# the committed one, so that a redrawn network cannot leave it stale
build/scnet_extracted.txt: build/gds/sigzbp_scnet.gds python/sigzbp/extracted.py spice/sigzbp_scnet.spice
	signoff extract signoff/sigzbp_scnet.toml sigzbp_scnet
	cd python && $(PYTHON) -m sigzbp.extracted --out $(CURDIR)/$@

# wiring table of the drawn macro, from Magic's extraction of it and of its
# leaves; make macro_extracted rewrites the committed one, and the macro's
# sign-off compares it with the one built here
macro_extracted: deps build/macro_extracted.txt
	cp build/macro_extracted.txt python/sigzbp/macro_extracted.txt

build/macro_extracted.txt: build/gds/sigzbp.gds python/sigzbp/macro_wiring.py spice/sigzbp.spice
	for cell in ota scnet ref clkgen; do signoff extract signoff/sigzbp_$$cell.toml sigzbp_$$cell || exit 1; done
	signoff extract signoff/sigzbp_macro.toml sigzbp
	cd python && $(PYTHON) -m sigzbp.macro_wiring --out $(CURDIR)/$@

# measurement and design tests
check: deps
	$(PYTHON) -m pytest -q tests

# layouts and their pictures; the GDS is built, never committed
layout: $(GDS) $(LEF) doc/sigzbp_ota_layout.png doc/sigzbp_scnet_layout.png doc/sigzbp_ref_layout.png doc/sigzbp_clkgen_layout.png \
        doc/sigzbp_layout.png

build/gds/sigzbp_ota.gds: layout/sigzbp_ota.py
	$(PYTHON_EXE) layout/sigzbp_ota.py

build/gds/sigzbp_ref.gds: layout/sigzbp_ref.py
	$(PYTHON_EXE) layout/sigzbp_ref.py

build/gds/sigzbp_clkgen.gds: layout/sigzbp_clkgen.py
	$(PYTHON_EXE) layout/sigzbp_clkgen.py

# the network's unit counts come from the design script's capacitor file
build/gds/sigzbp_scnet.gds: layout/sigzbp_scnet.py spice/sigzbp_caps.spice
	$(PYTHON_EXE) layout/sigzbp_scnet.py

# the macro places the drawn leaves as they are built
build/gds/sigzbp.gds: layout/sigzbp.py $(LEAVES)
	$(PYTHON_EXE) layout/sigzbp.py

# the macro's LEF, written by Magic from its GDS; Magic exits 0 whatever
# its script met, so the rule checks for the file it should have written
$(LEF): build/gds/sigzbp.gds layout/sigzbp_lef.tcl
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/sigzbp_lef.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no $@" >&2; exit 1; }

doc/%_layout.png: build/gds/%.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $*

# what CI runs
test: check signoff

# Eight simulations on the eight cores of the CI machine cost each other half
# their CPU time again in shared caches and memory (the tone deck at tt takes
# 1.72 s a clock period alone, 2.0 s with six at once, 2.56 s with eight), so
# a machine of more than four cores runs three quarters of them at once.
CORES        := $(shell nproc)
SIGNOFF_JOBS ?= $(shell if [ $(CORES) -gt 4 ]; then echo $$(( $(CORES) * 3 / 4 )); else echo $(CORES); fi)

signoff: deps $(GDS) $(LEF) build/scnet_extracted.txt build/macro_extracted.txt
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  code=$${PIPESTATUS[0]}; [ $$code -eq 0 ] || status=$$code; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

# supply leak at 10 and 20 mV of ripple, same seeds, outside CI
ripple:
	signoff sim signoff/sigzbp.toml supply --corner tt --samples 2 --at ripple=0.01,0.02 --out build/ripple

# start from a V1 state of -0.4, 0 and +0.4 V after the reset, outside CI
reset:
	signoff sim signoff/sigzbp.toml supply --corner tt --samples 2 --at kick=-0.4,0,0.4 --out build/reset

# supply leak of each block of the extracted macro, outside CI: the macro's
# flat extraction with one supply per block, and the tone on one of them at
# a time (block 1 ref, 2 clk, 3 net, 4 ota1, 5 ota2, 6 the macro's wiring,
# 7 the bench's ADC load)
LEAK_CORNERS := ff_hot ss_cold
LEAK_JOBS    ?= 4

build/split/sigzbp_split.spice: build/gds/sigzbp.gds python/sigzbp/split_supply.py
	signoff extract signoff/sigzbp_macro.toml sigzbp
	cd python && $(PYTHON) -m sigzbp.split_supply --out $(CURDIR)/$@

leak: deps build/split/sigzbp_split.spice
	for corner in $(LEAK_CORNERS); do \
	  signoff sim $(OUTSIDE) supply_split --corner $$corner --samples 2 --at block=1,2,3,4,5,6,7 -j $(LEAK_JOBS) \
	    --out build/leak/$$corner || exit 1; \
	done

# OTA charge-step overshoot, for comparison with pm_deg, outside CI
step:
	signoff sim $(OUTSIDE) step --corner ss_cold,ff_hot --samples 0 --out build/step

# OTA2 and the branches that sample the outputs at the end of each phase,
# fs = 1 MHz with hf high, phase 1 held in two neighbouring periods, outside CI
settling:
	signoff sim $(OUTSIDE) settling --corner ss_cold,ff_hot --samples 0 --at held=32,33 -j 4 --out build/settling

# HD3 on 150-period tones, rejection on two mismatch samples and the 5 kHz
# mode's output offset at ff_hot on two samples, in the other carrier modes,
# outside CI
MODE_CORNERS := tt,ss_cold,ff_hot

modes:
	signoff sim $(OUTSIDE) tone_5k tone_100k --corner $(MODE_CORNERS) --samples 0 --at periods=150 -j 6 --out build/modes/tone
	signoff sim $(OUTSIDE) supply_5k supply_100k --corner $(MODE_CORNERS) --samples 2 -j 6 --out build/modes/supply
	signoff sim $(OUTSIDE) tone_5k --corner ff_hot --samples 2 -j 2 --out build/modes/offset

# 20 mVpp tones at fs - fo, fs + fo, 2 fs - fo and 2 fs + fo, each folded onto
# the carrier by the sampling, outside CI
ALIAS_TONES := 450e3,550e3,950e3,1050e3

alias:
	signoff sim $(OUTSIDE) alias --corner tt,ss_cold,ff_hot --samples 0 --at fin=$(ALIAS_TONES) -j 4 --out build/alias

# every bench that CI runs at every crossing of the ranges, once, and a table
# of each row at each crossing from their values, outside CI. --samples 0
# keeps the mismatch rows of the outside configuration out of the first run;
# the supply bench takes two mismatch samples, and the OTA's gain bench runs
# with hf low and high. make crossings CROSSINGS=x runs one crossing, and
# make crossings_table tables finished runs again, in Markdown and as the
# datasheet's list table (table.md, table.rst).
CROSSINGS_JOBS  ?= $(SIGNOFF_JOBS)
CROSSINGS_TABLE := cd python && \
                   $(PYTHON) -m sigzbp.crossings $(OUTSIDE) $(CURDIR)/build/crossings --rst \
                     --out $(CURDIR)/build/crossings/table.rst >/dev/null && \
                   $(PYTHON) -m sigzbp.crossings $(OUTSIDE) $(CURDIR)/build/crossings \
                     --out $(CURDIR)/build/crossings/table.md

# A missed row fails the target only after every run and the table.
crossings: deps $(GDS)
	status=0; \
	signoff sim $(OUTSIDE) startup stability clkgen ringdown tone noise ringdown_100k tone_100k \
	  --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS) --out build/crossings/nominal || status=1; \
	signoff sim $(OUTSIDE) supply --corner $(CROSSINGS) --samples 2 -j $(CROSSINGS_JOBS) \
	  --out build/crossings/supply || status=1; \
	signoff sim $(OUTSIDE) ota_gain --corner $(CROSSINGS) --samples 0 --at hf_level=0,1 -j $(CROSSINGS_JOBS) \
	  --out build/crossings/ota || status=1; \
	($(CROSSINGS_TABLE)) || status=1; \
	exit $$status

crossings_table: deps
	$(CROSSINGS_TABLE)

# fixed-seed mismatch records, outside CI
mismatch:
	signoff sim $(OUTSIDE) supply --corner ss_cold --samples 16 --out build/mismatch/supply
	signoff sim $(OUTSIDE) ringdown tone --corner tt --samples 8 --out build/mismatch/tt

# long model sweeps and the transistors' tone, outside CI
# ss_cold has the least HD3 margin and the lowest supply rejection
sweeps: deps $(GDS)
	signoff sim signoff/sigzbp.toml model tone --corner tt,ss_cold -j 2 --out build/sweeps
	cd python && $(PYTHON) -m sigzbp.sweeps $(CURDIR)/build/sweeps/spec/model/tt/parameters.txt \
	  $(CURDIR)/build/sweeps/tt --tone $(CURDIR)/build/sweeps/spec/values.csv
	cd python && $(PYTHON) -m sigzbp.sweeps $(CURDIR)/build/sweeps/spec/model/ss_cold/parameters.txt \
	  $(CURDIR)/build/sweeps/ss_cold --tone $(CURDIR)/build/sweeps/spec/values.csv

# CPU, timepoints and iterations of every bench at one corner, outside CI:
# each deck that the last make signoff composed runs again with ngspice's
# counters; the CPU figures hold only while nothing else runs
PROFILE_JOBS ?= 1

profile: deps
	cd python && $(PYTHON) -m sigzbp.cost $(wildcard $(CURDIR)/build/signoff/*/spec) \
	  --corner $(CORNER) -j $(PROFILE_JOBS) --out $(CURDIR)/build/profile.md

# transient options against the accuracy reference, outside CI: the same
# decks at reltol 1e-4 with gear and the default trtol and chgtol, then the
# options of the first sign-off, then those of the configurations. With
# --samples every bench runs samples, so the supply bench runs on its own.
# make -j 6 accuracy runs the six channel runs side by side.
ACCURACY_JOBS      ?= 4
ACCURACY           := signoff sim signoff/outside/sigzbp_accuracy.toml
RATIO              := signoff sim signoff/sigzbp_scnet.toml ratio --corner tt,ss_cold -j 2
options_reference  := -D transient="method=gear reltol=1e-4 klu"
options_landed     := -D transient="method=gear reltol=1e-3 klu"
options_chosen     :=
ACCURACY_VALUES    := $(foreach run,reference landed chosen,build/accuracy/$(run)/nominal/spec/values.csv build/accuracy/$(run)/supply/spec/values.csv)

build/accuracy/%/nominal/spec/values.csv: $(GDS)
	$(ACCURACY) ringdown tone channel --corner tt,ss_cold --samples 0 -j $(ACCURACY_JOBS) $(options_$*) --out build/accuracy/$*/nominal

build/accuracy/%/supply/spec/values.csv: $(GDS)
	$(ACCURACY) supply --corner tt,ss_cold --samples 2 -j $(ACCURACY_JOBS) $(options_$*) --out build/accuracy/$*/supply

# The network's bench ran at reltol 1e-5 in the first sign-off too, so only
# the reference and the chosen options are compared there.
build/accuracy/ratio/%/spec/values.csv: build/gds/sigzbp_scnet.gds
	$(RATIO) $(options_$*) --out build/accuracy/ratio/$*

accuracy: deps $(ACCURACY_VALUES) build/accuracy/ratio/reference/spec/values.csv build/accuracy/ratio/chosen/spec/values.csv
	cd python && status=0; \
	  $(PYTHON) -m sigzbp.accuracy $(CURDIR)/build/accuracy/reference \
	    landed=$(CURDIR)/build/accuracy/landed chosen=$(CURDIR)/build/accuracy/chosen \
	    --check chosen --out $(CURDIR)/build/accuracy/record.md || status=1; \
	  $(PYTHON) -m sigzbp.accuracy $(CURDIR)/build/accuracy/ratio/reference \
	    chosen=$(CURDIR)/build/accuracy/ratio/chosen \
	    --check chosen --out $(CURDIR)/build/accuracy/ratio_record.md || status=1; \
	  exit $$status

# The 100 kHz carrier's records at fs = 1 MHz, where the outputs are still
# settling when they are sampled, against the same reference, outside CI
ACCURACY_HF := build/accuracy/reference/hf/spec/values.csv build/accuracy/chosen/hf/spec/values.csv

build/accuracy/%/hf/spec/values.csv: $(GDS)
	$(ACCURACY) ringdown_100k tone_100k --corner tt,ss_cold --samples 0 -j $(ACCURACY_JOBS) $(options_$*) --out build/accuracy/$*/hf

accuracy_hf: deps $(ACCURACY_HF)
	cd python && $(PYTHON) -m sigzbp.accuracy $(CURDIR)/build/accuracy/reference/hf \
	  chosen=$(CURDIR)/build/accuracy/chosen/hf --check chosen --out $(CURDIR)/build/accuracy/hf_record.md

# datasheet plots into doc/, from finished runs, outside CI
MODEL_RUN       ?= build/sweeps
SWEEPS_RUN      ?= build/sweeps
SUPPLY_VALUES   ?= build/signoff/sigzbp/spec/values.csv
MISMATCH_VALUES ?= build/mismatch/supply/spec/values.csv

plots: deps
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check -r doc/plots/requirements.txt
	$(PYTHON) doc/plots/ringdown.py $(MODEL_RUN)
	$(PYTHON) doc/plots/response.py $(SWEEPS_RUN)
	$(PYTHON) doc/plots/spectrum.py $(SWEEPS_RUN)
	$(PYTHON) doc/plots/hd3.py $(SWEEPS_RUN) --tone $(SWEEPS_RUN)/spec/values.csv
	$(PYTHON) doc/plots/rejection.py $(SUPPLY_VALUES) $(if $(wildcard $(MISMATCH_VALUES)),--mismatch $(MISMATCH_VALUES))

clean:
	rm -rf build
