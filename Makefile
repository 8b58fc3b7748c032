# cievco24 simulation and sign-off

CONFIG := signoff/cievco24.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
TYP := build/typ/spec
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')

.PHONY: typ corners crossings mc model datasheet layout gds merged extract test check clean

typ: merged
	signoff sim $(CONFIG) tune current --corner tt --samples 0 -j $(JOBS) --out build/typ
	@for mode in 0 1; do \
	  echo "== tt, iss1_en = $$mode: frequency against VTUNE for each code"; \
	  $(PYTHON) -m vcomeas.tune --table $(TYP)/tune/tt_iss1_en_$$mode || exit 1; \
	done
	@grep -h "_ma = " $(TYP)/current/tt/run.log

corners: merged
	signoff sim $(CONFIG) tune startup buffer current standby oxide tail cv powerup codestep modestep --samples 0 -j $(JOBS) --out build/corners

# The tune bench takes two VTUNE points here, and both benches run even if the first misses a row.
crossings: merged
	signoff sim benches/crossings.toml tune --corner $(CROSSINGS) --samples 0 --at iss1_en=0,1 --at vtune_points=2 -j $(JOBS) --out build/crossings/tune; \
	tune=$$?; \
	signoff sim benches/crossings.toml startup buffer current standby oxide tail cv powerup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks; \
	blocks=$$?; \
	[ $$tune -eq 0 ] && [ $$blocks -eq 0 ]

mc: merged
	signoff sim $(CONFIG) tune --corner tt -j $(JOBS) --out build/mc

# The model bench simulates its blocks and the whole circuit at every corner, then prints the
# tuning table, the agreement with the transistors and the phase-noise contributors.
model: merged
	signoff sim $(CONFIG) model --samples 0 -j $(JOBS) --out build/model
	$(PYTHON) -m vcomodel.report build/model/spec/model

# from the last sign-off run, which make check leaves in build/signoff/cievco24
datasheet:
	$(PYTHON) -m vcomodel.datasheet build/signoff/cievco24 doc

gds:
	$(PYTHON) layout/vco_core.py build/gds

layout:
	$(PYTHON) layout/vco_core.py build/gds doc/vco_core.png
	cp build/gds/tank_route.spice cells/tank_route.spice

# Magic gives every finger its own device, which simulates about twelve times slower, so the
# benches run a copy with the fingers merged back and the bias strings joined between their
# taps, their wiring capacitance moved to the taps.
merged: gds
	signoff extract -D merged= signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core.merged.spice

extract: merged
	@for config in signoff/vco_*.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test merged
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
