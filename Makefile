# snotrack

PYTHON ?= python3
CONFIG ?= signoff/snotrack.toml
BENCH ?= sfdr
CORNER ?= typ
PDK_ROOT ?= /opt/pdk

.PHONY: setup sim sfdr test pytest layout layout-png signoff step-check crossings model spectra clean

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

# drawn sampler core, written to build/layout
layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snotrack_sampler.py

# picture of the drawn core for the documents
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snotrack_sampler_png.py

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

# model bench at one corner: characterisation, model run and transistor SFDR
model: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0

# model spectra at 11 tones and every corner, recorded in doc/spectra.md and its plots
spectra: setup layout
	$(PYTHON) scripts/model_spectra.py

clean:
	rm -rf build
