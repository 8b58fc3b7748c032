# cievco24 simulation and sign-off

CONFIG := signoff/cievco24.toml
PYTHON ?= python3
JOBS ?= $(shell nproc)
TYP := build/typ/spec
CROSSINGS = $(shell $(PYTHON) -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')

.PHONY: typ corners crossings wakeup static mc model datasheet layout gds lef merged extract test check clean

typ: merged
	signoff sim $(CONFIG) tune current --corner tt --samples 0 -j $(JOBS) --out build/typ
	@for mode in 0 1; do \
	  echo "== tt, iss1_en = $$mode: frequency against VTUNE for each code"; \
	  $(PYTHON) -m vcomeas.tune --table $(TYP)/tune/tt_iss1_en_$$mode || exit 1; \
	done
	@grep -h "_ma = " $(TYP)/current/tt/run.log

corners: merged
	signoff sim $(CONFIG) tune startup buffer current standby oxide tail cv powerup codestep modestep wakeup --samples 0 -j $(JOBS) --out build/corners

# The tune bench takes two VTUNE points here, and both benches run even if the first misses a row.
crossings: merged
	signoff sim benches/crossings.toml tune --corner $(CROSSINGS) --samples 0 --at iss1_en=0,1 --at vtune_points=2 -j $(JOBS) --out build/crossings/tune; \
	tune=$$?; \
	signoff sim benches/crossings.toml startup buffer current standby oxide tail cv powerup --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks; \
	blocks=$$?; \
	[ $$tune -eq 0 ] && [ $$blocks -eq 0 ]

# The wake-up bench with each edge run carried on to 2 us, to show how the error decays.
wakeup: merged
	signoff sim $(CONFIG) wakeup --samples 0 --at late=1 -j $(JOBS) --out build/wakeup
	$(PYTHON) -m vcomeas.wakeup --collect build/wakeup/spec/wakeup doc/wakeup_decay.csv

# Static tuning curve: each run holds VTUNE at one point from the start, then steps it by 0.1 V
# and measures again 30 ns later. --at would combine the vlo and vhi lists, so each point has a
# call of its own. With two close VTUNE points the tune rows miss and signoff sim exits non-zero,
# so its status is ignored, and vcomeas.static stops on any run that left no waveforms.
STATIC_CORNERS := tt,ss_passlow_cold_lowv
STATIC_VTUNE := 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6

static: merged
	@rm -rf build/static && mkdir -p build/static
	@for vlo in $(STATIC_VTUNE); do \
	  vhi=$$(awk -v v=$$vlo 'BEGIN { printf "%.1f", v + 0.1 }'); \
	  echo "== VTUNE held at $$vlo V, stepped to $$vhi V"; \
	  signoff sim $(CONFIG) tune --corner $(STATIC_CORNERS) --samples 0 --at iss1_en=0,1 \
	    --at vlo=$$vlo --at vhi=$$vhi --at vtune_points=2 -j $(JOBS) --out build/static/vtune_$$vlo \
	    > build/static/vtune_$$vlo.log || true; \
	done
	$(PYTHON) -m vcomeas.static build/static doc/static_tuning.csv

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
	$(PYTHON) layout/vco_macro.py build/gds

layout:
	$(PYTHON) layout/vco_macro.py build/gds doc
	cp build/gds/tank_route.spice cells/tank_route.spice

# the macro's abstract, from build/gds/$(MACRO).gds
MACRO ?= vco_macro

lef: gds
	MACRO=$(MACRO) magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lef.tcl < /dev/null

# Magic gives every finger its own device, which simulates about twelve times slower, so the
# benches run a copy with the fingers merged back and the bias strings joined between their
# taps, their wiring capacitance moved to the taps. vco_core's copy serves its own
# configuration, vco_macro's every whole-circuit bench.
merged: gds
	signoff extract -D merged= signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice build/extracted/vco_core.merged.spice
	signoff extract -D merged= signoff/vco_macro.toml vco_macro
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_macro.spice build/extracted/vco_macro.merged.spice \
	  --radio INDP INDN xbuf_gp xbuf_gn OUTP OUTN

extract: merged
	@for config in signoff/vco_*.toml; do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test:
	$(PYTHON) -m pytest -q tests

check: test merged lef
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
