# snotrack

PYTHON ?= python3
CONFIG ?= signoff/snotrack.toml
BENCH ?= sfdr
CORNER ?= typ
PDK_ROOT ?= /opt/pdk
MODEL ?= model/snotrack_th.sv

.PHONY: setup sim sfdr test pytest layout layout-png signoff step-check crossings seq-bench seq-reset seq-flow phase-bench chain model spectra datasheet clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# one bench at one corner
sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

# main job: SFDR at typical
sfdr: setup layout
	signoff sim $(CONFIG) sfdr --corner typ --samples 0

# measurement tests, then the whole sign-off of every configuration
test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# KLayout with a temporary folder of its own
# The kit's PCell library writes $$TMPDIR/<name>_pre.py and deletes it, so two runs that
# share a TMPDIR (signoff builds its faults side by side) lose each other's file.
klayout = mkdir -p build/tmp && tmp=$$(mktemp -d $(CURDIR)/build/tmp/klayout.XXXXXX) && \
	{ TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $(1); \
	status=$$?; rm -rf $$tmp; exit $$status; }

# drawn sampler core, written to build/layout
layout:
	$(call klayout,layout/snotrack_sampler.py)

# picture of the drawn core for the documents
layout-png: layout
	$(call klayout,layout/snotrack_sampler_png.py)

signoff:
	@mkdir -p build; echo "Open items in signoff/pending:"; cat signoff/pending; \
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1 || status=1; \
	  cat build/$$(basename $$config .toml).signoff.log; \
	done; \
	exit $$status

# SFDR at typical with the step limit halved, for the run-time record
step-check: layout
	signoff sim $(CONFIG) sfdr --corner typ --samples 0 --at step=80p
	signoff sim $(CONFIG) sfdr --corner typ --samples 0 --at step=40p

# each block's shortest bench and sfdr at the crossings, recorded in doc/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py

# sequencer bench around the track-and-hold model
seq-bench:
	@mkdir -p build/seq
	iverilog -g2012 -o build/seq/snotrack_seq_tb.vvp tests/seq/snotrack_seq_tb.sv rtl/snotrack_seq.sv $(MODEL)
	vvp -n build/seq/snotrack_seq_tb.vvp

# sequencer reset test
seq-reset:
	@mkdir -p build/seq
	iverilog -g2012 -o build/seq/snotrack_seq_reset_tb.vvp tests/seq/snotrack_seq_reset_tb.sv rtl/snotrack_seq.sv
	vvp -n build/seq/snotrack_seq_reset_tb.vvp

# phase logic testbench from synthetic tap words
phase-bench:
	@mkdir -p build/phase
	iverilog -g2012 -o build/phase/snotrack_phase_tb.vvp tests/phase/snotrack_phase_tb.sv rtl/snotrack_phase.sv
	vvp -n build/phase/snotrack_phase_tb.vvp

# whole chain at one corner, outside CI (signoff/pending, whole_chain)
chain: layout
	@mkdir -p build
	printf '%s\n' 'include = "signoff/snotrack.toml"' '' '[[bench]]' 'name = "chain"' \
	  'command = "python3 scripts/cosim_bench.py chain.sp --phase-deg 37.61 --case equal --minutes 120"' \
	  'cell = ["snotrack_sampler", "snotrack_switches", "snotrack_ota", "snotrack_cmfb", "snotrack_bias", "snotrack_clkgen", "snotrack_lpf", "snotrack_swap", "snotrack_zcd", "snotrack_tdl"]' \
	  'minutes = 130' > build/chain.toml
	signoff sim build/chain.toml chain --corner $(CORNER) --samples 0

# sequencer through the stock OpenROAD flow, written to build/flow
seq-flow:
	flow/run.sh

# datasheet and its plots from a whole sign-off run and a crossings run, named by their labels
RUN ?= build/signoff
RUN_LABEL ?= the sign-off run in $(RUN)
CROSSINGS ?= build/crossings
CROSSINGS_LABEL ?= the crossings run in $(CROSSINGS)
datasheet:
	$(PYTHON) scripts/datasheet_plots.py $(RUN)/snotrack --out doc
	$(PYTHON) scripts/datasheet.py $(RUN)/snotrack $(RUN)/sampler $(CROSSINGS) --label "$(RUN_LABEL)" \
	  --crossings-label "$(CROSSINGS_LABEL)" --out doc/datasheet.md

# model bench at one corner: characterisation, model run and transistor SFDR
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# model spectra at 11 tones and every corner, recorded in doc/spectra.md and its plots
spectra: setup layout
	$(PYTHON) scripts/model_spectra.py

clean:
	rm -rf build
