SHELL := bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/quatiq.toml

.PHONY: setup layout layout-png rules ramp test signoff bench crossings mismatch trim-check power_sine_codes jump-setup datasheet plots clean

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# the drawn quantizer bank, from the size table in spice/tiq_bank.py
layout: setup
	python3 layout/tiq_bank.py build/layout/tiq_bank.gds

# its picture for the documents
layout-png: layout
	python3 layout/plot.py build/layout/tiq_bank.gds doc/tiq_bank_layout.png

# whole converter, slow triangle at the typical corner
ramp: setup
	signoff sim $(CONFIG) ramp --corner tt

test: setup
	python3 -m pytest -q tests

signoff: setup layout
	signoff run $(CONFIG)

# one bench at one corner: make bench BENCH=loop CORNER=ss_cold
BENCH ?= ramp
CORNER ?= tt
bench: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# outside CI: each block's shortest bench at the range crossings (doc/crossings.rst)
crossings: setup
	status=0; for bench in bank_dc latch loop startup; do \
	  signoff sim benches/crossings.toml $$bench -j 1 --out build/crossings/$$bench || status=1; \
	done; exit $$status

# outside CI: 30 mismatch samples of the bank at the cold corners, trip sigma of every level
mismatch: setup
	status=0; for corner in sf_cold ss_cold; do \
	  signoff sim $(CONFIG) bank_dc --corner $$corner --samples 30 -j 1 --out build/mismatch/$$corner || status=1; \
	done; exit $$status

# outside CI: the static T8 against a slow 500 MS/s ramp at tt, ss_cold and in one
# mismatch sample, and at tt the search again at the former 2 ns step limit
trim-check: setup
	status=0; \
	signoff sim $(CONFIG) trim --corner tt --samples 0 -j 1 --out build/trim_check/tt; \
	python3 -m measure.trim_check build/trim_check/tt/spec/trim/tt --search || status=1; \
	signoff sim $(CONFIG) trim --corner ss_cold --samples 0 -j 1 --out build/trim_check/ss_cold; \
	python3 -m measure.trim_check build/trim_check/ss_cold/spec/trim/ss_cold || status=1; \
	signoff sim $(CONFIG) trim --corner tt --samples 2 -j 1 --out build/trim_check/sample; \
	python3 -m measure.trim_check build/trim_check/sample/spec/trim/tt_sample_1 || status=1; \
	exit $$status

# outside CI: the power bench's transistor sine against the model on the same samples,
# at tt and ss_cold, as the share of samples whose codes agree
power_sine_codes: setup layout
	status=0; \
	signoff sim $(CONFIG) power --corner tt --samples 0 -j 1 --out build/sine_codes/power_tt || status=1; \
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out build/sine_codes/model_tt || status=1; \
	python3 -m measure.sine_agreement build/sine_codes/power_tt/spec/power/tt build/sine_codes/model_tt/spec/model/tt 27 1.2 3.3 || status=1; \
	signoff sim $(CONFIG) power --corner ss_cold --samples 0 -j 1 --out build/sine_codes/power_ss_cold || status=1; \
	signoff sim $(CONFIG) model --corner ss_cold --samples 0 -j 1 --out build/sine_codes/model_ss_cold || status=1; \
	python3 -m measure.sine_agreement build/sine_codes/power_ss_cold/spec/power/ss_cold build/sine_codes/model_ss_cold/spec/model/ss_cold -40 1.08 2.7 || status=1; \
	exit $$status

# outside CI: shortest setup time of a full-scale input step before the sampling edge
jump-setup: setup layout
	status=0; for corner in tt ss_cold; do \
	  signoff sim benches/jump_setup.toml jump_setup --corner $$corner -j 1 --out build/jump_setup/$$corner || status=1; \
	done; exit $$status

# doc/characteristics.rst from a sign-off run: make datasheet RUN=build/signoff/quatiq COMMIT=953f016
RUN ?= build/signoff/quatiq
datasheet: setup
	@test -n "$(COMMIT)" || { echo "datasheet: COMMIT= names the commit of the run"; exit 2; }
	python3 -m measure.datasheet $(RUN) --commit $(COMMIT) --out doc/characteristics.rst

# the datasheet's plots from a run's trim and model benches at tt
PLOTS ?= transfer dnl rail spectrum
plots: setup
	python3 doc/plots.py $(RUN) --only $(PLOTS)

# LU.b and wide-metal spacing of the drawn bank, measured beside the kit's DRC
GDS ?= build/layout/tiq_bank.gds
CELL ?= tiq_bank
rules: layout
	status=0; \
	python3 layout/latchup.py $(GDS) $(CELL) || status=1; \
	python3 layout/wide_metal.py $(GDS) $(CELL) || status=1; \
	exit $$status

clean:
	rm -rf build
