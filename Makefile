# Baivolt: benches through signoff, the project's tests, and the documents' plots.

CONFIG  := signoff/baivolt.toml
BENCHES := op line tc psrr startup startup_slow pm_buf pm_preg sat
CORNERS := tt ss ff
CORNER  ?= tt
TEMP    ?=
VDD     ?= 1.1
SEED    ?= 1
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all tt corners mismatch psrr startup saturation test layout model-check tools corner-name

all: tt

tools:
	@command -v ngspice >/dev/null || { echo "ngspice not found: it is needed for every bench"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not found: it runs every bench and the sign-off"; exit 1; }

corner-name:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)': use one of $(CORNERS)"; exit 1;; esac

# Every bench at the typical corner, then the table of rows
tt: tools
	@mkdir -p build
	$(SIM) $(BENCHES) --corner tt --samples 0 --out build/tt | tee build/tt.log
	@echo; cat build/tt/spec/table.md

# op, line and tc at each corner, ending in the corner table
corners: tools
	@mkdir -p build
	$(SIM) op line tc --corner tt,ss,ff --samples 0 --out build/corners | tee build/corners.log
	@$(PYTHON) scripts/corner_table.py build/corners.log

mismatch: tools
	$(SIM) op --corner tt --samples 100 --seed $(SEED) --out build/mismatch

psrr: tools
	$(SIM) psrr --corner tt --at vdd=$(VDD) --out build/psrr
	SIGNOFF_DIR=build/psrr/spec/psrr/tt_vdd_$(VDD) $(PYTHON) benches/measure.py psrr_sweep

startup: tools corner-name
	$(SIM) startup startup_slow --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out build/startup

# VDS - vdsat of the devices meant saturated, at ss 0 C 1.1 V and ff 70 C 1.8 V
saturation: tools
	$(SIM) sat --corner ss,ff --samples 0 --out build/saturation
	@for corner in ss ff; do echo; echo "$$corner:"; cat build/saturation/spec/sat/$$corner/sat_listing.txt; done

test: tools
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending, open items:"; cat signoff/pending; echo
	signoff run $(CONFIG)

layout:
	@echo "make layout: the core's layout is not built yet"; exit 1

model-check:
	@echo "make model-check: the model is not built yet"; exit 1
