# enkdoubler20 build and check targets
CONFIG := signoff/enkdoubler20.toml
PYTHON ?= python3
# a python with KLayout's klayout module, for the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
export PYTHON_EXE
PACKAGES := numpy matplotlib pytest gdstk
GDS := build/gds/core.gds
# exits 1 when one of the modules named after it is missing, without importing any
HAVE_MODULES = $(PYTHON) -c 'import importlib.util, sys; sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))'

.PHONY: all setup check test tables layout layout-png signoff top sizing lock clean crossings
# a core GDS whose recipe failed, the tie reach check among it, is removed, not left to look current
.DELETE_ON_ERROR:

all: check

# what every target here needs on a fresh machine: the python packages (installed by pip only
# when one is missing), a PYTHON_EXE with the klayout module, and ngspice and signoff on PATH
setup:
	@$(HAVE_MODULES) $(PACKAGES) || $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@$(HAVE_MODULES) $(PACKAGES) || { echo "setup: pip did not install $(PACKAGES) for $(PYTHON)" >&2; exit 1; }
	@"$(PYTHON_EXE)" -c 'import klayout.db' 2>/dev/null || { echo "setup: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
	@for tool in ngspice signoff; do command -v $$tool >/dev/null || { echo "setup: $$tool is not installed" >&2; exit 1; }; done

# the test command: unit tests, then sign-off on every configuration
check: setup test tables layout
	set -e; for config in signoff/*.toml; do case "$$config" in *.limits.toml) continue;; esac; signoff run "$$config"; done

# unit tests of the measurement code and of the layout's tie reach check
test: setup
	$(PYTHON) -m pytest -q

# every row at every corner, with the mismatch samples and the planted fault
signoff: setup $(GDS)
	signoff run $(CONFIG)

# main job: the top bench at the typical corner, with the spur table (SIMFLAGS="-j 1" or
# SIMFLAGS="--at fin=9.5e9" add to the command)
SIMFLAGS ?=
top: setup $(GDS)
	signoff sim $(CONFIG) top --corner tt $(SIMFLAGS)

# drawn core: the trim DAC cell, the kit PCells one at a time, then the core cell, and its
# substrate tie reach by LU.b part by part (layout/latchup.py); layout always redraws it, and the
# GDS alone is drawn when it is missing or older than its scripts
define draw_core
	$(PYTHON) layout/trimdac.py
	$(PYTHON) layout/core.py pcells
	$(PYTHON) layout/core.py
	$(PYTHON) layout/latchup.py $(GDS) core
endef

layout: setup
	$(draw_core)

$(GDS): layout/trimdac.py layout/core.py layout/pcell.py layout/latchup.py | setup
	$(draw_core)

# datasheet curves from the folders of a whole sign-off run, into doc/img
RUN ?= build/signoff/enkdoubler20

.PHONY: datasheet-plots
datasheet-plots: setup
	$(PYTHON) doc/plots.py $(RUN) --model build/records/model_band.csv

# model records too long for CI: 2f0 and quadrature over 9 to 11 GHz and the trim yield of
# 10,000 dies, into doc/model-band.md and doc/trim-yield.md (model bench at five corners on 3 jobs)
.PHONY: model-records
model-records: setup $(GDS)
	$(PYTHON) benches/records.py --run $(RUN)

# phase budget of the quadrature error on the extracted core, into doc/phase-budget.md: corner
# flags one at a time from tt and element steps at slow_cold and fast_hot, on 3 jobs (54 top
# runs and 12 pole runs)
.PHONY: phase-budget
phase-budget: setup $(GDS)
	$(PYTHON) benches/phase_budget.py

# picture of the drawn core for the documents
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/img/core_layout.png -rd size=600

# device tables (npn13G2 and sg13_hv) from ngspice sweeps: tables rebuilds them into
# build/sizing for sign-off to compare, sizing rewrites the committed ones
tables: setup
	$(PYTHON) sizing/sweep.py --jobs 2 --out build/sizing

sizing: setup
	$(PYTHON) sizing/sweep.py --jobs 2

lock:
	signoff lock

# each block's short bench at the crossings of the ranges, written to doc/crossings.md
crossings: setup $(GDS)
	$(PYTHON) benches/crossings.py --jobs 4

clean:
	rm -rf build spec

# SAR code of the trim bench against a full sweep of every code: samples 1, 3 and 9 on the tt
# models and sample 4 on the ss and ff models, at 27 C and 3.3 V; outside CI, into doc/trim-compare.md
.PHONY: trim-compare
trim-compare: setup $(GDS)
	$(PYTHON) benches/trim_compare.py

# the RF pair's mismatch factor along and across the trim axis for the model record, from top
# runs with 2% more area on one side and then the other, into doc/rf-pair.md (12 top runs, 3 jobs)
.PHONY: rf-pair
rf-pair: setup $(GDS)
	$(PYTHON) benches/rf_pair.py --jobs 3

# power-down records too long for CI, into doc/power-down.md: the LO-on off current, a power-down
# and wake-up in the middle of a trimmed run, slow and glitching EN edges, start-up, and the
# off state without self-heating (RECORDFLAGS=--skip-mid-run leaves out the trimmed runs, hours of
# them at slow_cold)
RECORDFLAGS ?=
.PHONY: power-records
power-records: setup $(GDS)
	$(PYTHON) benches/power_records.py --jobs 6 $(RECORDFLAGS)

# largest npn13G2 Vce through wake-ups from EN through 1 kohm and supply ramps from 0 V, at 3.465 V
# and -40 and 125 C on the tt, ss and ff models, into doc/wake-vce.md (30 runs on 6 jobs)
.PHONY: wake-vce
wake-vce: setup $(GDS)
	$(PYTHON) benches/wake_vce.py --jobs 6

# band bench with the drawn RF tracks' estimated resistance beside the capacitance-only run, into doc/rc-record.md
.PHONY: rc-record
rc-record: setup $(GDS)
	$(PYTHON) benches/rc_record.py
