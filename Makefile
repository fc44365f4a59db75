# Baivolt: benches through signoff, the project's tests, and the documents' plots.

CONFIG  := signoff/baivolt.toml
BENCHES := op line line_step tc psrr startup startup_slow startup_100ms pm_buf pm_preg sat pd wake wake_min_1ms pd_toggle brownout pd_supply
DRAWN   := bv_core bv_igen bv_su_igen
CROSSINGS := ss_cold_low,ff_hot_low,ss_hot_high,ff_cold_high
CORNERS := tt ss ff
CORNER  ?= tt
TEMP    ?=
VDD     ?= 1.1
SEED    ?= 1
PYTHON  ?= python3
SIM     := signoff sim $(CONFIG)

space := $(subst ,, )
comma := ,

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

.PHONY: all tt corners crossings mismatch psrr startup saturation test layout layout-picture model-params model-params-update model-check datasheet tools corner-name

all: tt

tools:
	@command -v ngspice >/dev/null || { echo "ngspice not found: it is needed for every bench"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not found: it runs every bench and the sign-off"; exit 1; }
	@command -v iverilog >/dev/null || { echo "iverilog not found: it runs the model"; exit 1; }

corner-name:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)': use one of $(CORNERS)"; exit 1;; esac

# Every bench at the typical corner, then the table of rows
tt: tools layout
	@mkdir -p build
	$(SIM) $(BENCHES) --corner tt --samples 0 --out build/tt | tee build/tt.log
	@echo; cat build/tt/spec/table.md

# op, line and tc at each corner, ending in the corner table
corners: tools layout
	@mkdir -p build
	$(SIM) op line tc --corner tt,ss,ff --samples 0 --out build/corners | tee build/corners.log
	@$(PYTHON) scripts/corner_table.py build/corners.log

# 100 mismatch samples of op at tt, then sigma/mean, 3 sigma, the worst sample and any that
# did not start
mismatch: tools layout
	$(SIM) op --corner tt --samples 100 --seed $(SEED) --out build/mismatch
	$(PYTHON) scripts/mismatch_summary.py build/mismatch tt

# The shortest bench of each block at the crossings of the ranges (crossings/, not run in CI).
# signoff sim judges every row of these benches at the crossings, rows kept to tt among them:
# idd_pd_tt misses there by its nature (hundreds of pA at ff 70 C), so a miss (status 1) ends
# the run with the table printed, and the table is what the design notes record.
crossings: tools layout
	signoff sim crossings/baivolt_crossings.toml op sat pm_preg pm_buf startup line_step pd \
	  --corner $(CROSSINGS) --samples 0 --out build/crossings | tee build/crossings.log || test $$? -eq 1
	@echo; cat build/crossings/spec/table.md

psrr: tools layout
	$(SIM) psrr --corner tt --at vdd=$(VDD) --out build/psrr
	SIGNOFF_DIR=build/psrr/spec/psrr/tt_vdd_$(VDD) $(PYTHON) benches/measure.py psrr_sweep

startup: tools corner-name layout
	$(SIM) startup startup_slow --corner $(CORNER) $(if $(TEMP),--at temp=$(TEMP)) --out build/startup

# VDS - vdsat of the devices meant saturated, at ss 0 C 1.1 V and ff 70 C 1.8 V
saturation: tools layout
	$(SIM) sat --corner ss,ff --samples 0 --out build/saturation
	@for corner in ss ff; do echo; echo "$$corner:"; cat build/saturation/spec/sat/$$corner/sat_listing.txt; done

# The measurement and model tests, the drawn blocks built from their scripts, the model's
# parameters characterised again, then every configuration in signoff/ (each drawn block
# alone, then the whole circuit, whose [[rebuilt]] compares the parameters with model/params)
test: tools layout
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending, open items:"; cat signoff/pending; echo
	@for block in $(DRAWN); do signoff run signoff/$$block.toml || exit 1; done
	$(MAKE) --no-print-directory model-params
	signoff run $(CONFIG)

# The datasheet (datasheet/, not run in CI): its runs at tt, ss and ff, the noise and the
# current by block at tt, mismatch samples of op (100 at tt, 30 each at ss and ff), power-down
# and wake-up at tt, ss and ff, the model against the transistors at tt, ss and ff, then the
# curves in doc/ and the tables in doc/datasheet.md. matplotlib is installed here, for this
# target only. JOBS=N limits the cores signoff uses. signoff sim judges each row at the corners
# and samples of its command line, in place of the row's own: the mismatch run at ss and ff and
# the power-down run judge rows kept to tt (igen_spread on 100 samples, idd_pd_tt) at ss and ff,
# and the rows held open in signoff/pending miss in the corners, psrr and power-down runs, so a
# miss there (status 1) does not stop the target. scripts/datasheet.py lists every row missed in
# its runs, and stops on a miss at a row's own corner that signoff/pending does not hold open, or
# on a run that failed.
DATASHEET := signoff sim datasheet/baivolt_datasheet.toml $(if $(JOBS),-j $(JOBS))

datasheet: tools layout
	$(PYTHON) -m pip install --quiet matplotlib
	@mkdir -p build/datasheet
	$(DATASHEET) tc line startup restart line_step op --corner tt,ss,ff --samples 0 --out build/datasheet/corners | tee build/datasheet/corners.log || test $$? -eq 1
	$(DATASHEET) psrr --corner tt,ss,ff --at vdd=1.1 --samples 0 --out build/datasheet/psrr | tee build/datasheet/psrr.log || test $$? -eq 1
	$(DATASHEET) noise idd_blocks --corner tt --samples 0 --out build/datasheet/tt | tee build/datasheet/tt.log
	$(DATASHEET) op --corner tt --samples 100 --seed 1 --out build/datasheet/mismatch | tee build/datasheet/mismatch.log
	$(DATASHEET) op --corner ss,ff --samples 30 --seed 1 --out build/datasheet/mismatch_ss_ff | tee build/datasheet/mismatch_ss_ff.log || test $$? -eq 1
	$(DATASHEET) pd wake --corner tt,ss,ff --samples 0 --out build/datasheet/power_down | tee build/datasheet/power_down.log || test $$? -eq 1
	$(DATASHEET) model_check --corner tt,ss,ff --samples 0 --out build/datasheet/model | tee build/datasheet/model.log
	$(PYTHON) scripts/datasheet.py --out build/datasheet

# Draw and extract bv_core, bv_igen and bv_su_igen; print their areas and wiring capacitance
layout:
	@mkdir -p build/layout
	bash scripts/layout.sh | tee build/layout/summary.txt

# The picture of the drawn core in doc/ (generated; committed with its script)
layout-picture: layout
	$${PYTHON_EXE:?PYTHON_EXE not set: it names the Python with the klayout module} scripts/layout_png.py

# The model's parameter files: bench model_params characterises at tt, ss and ff (block runs on
# the extracted core) and the files are gathered in build/model/params, which the sign-off's
# [[rebuilt]] compares with the committed model/params. model-params-update copies them there.
model-params: tools
	@for block in $(DRAWN); do test -f build/layout/$$block.gds || \
	  { echo "build/layout/$$block.gds missing: run make layout"; exit 1; }; done
	rm -rf build/model
	$(SIM) model_params --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 --out build/model/sim
	@mkdir -p build/model/params
	@for corner in $(CORNERS); do \
	  cp build/model/sim/spec/model_params/$$corner/params/$$corner.svh build/model/params/ || exit 1; done
	@ls build/model/params

model-params-update: model-params
	cp build/model/params/*.svh model/params/

# The model against the transistors at one corner (CORNER=tt): the grid with both values
model-check: tools corner-name layout
	$(SIM) model_check --corner $(CORNER) --samples 0 --out build/model-check
	@echo; cat build/model-check/spec/model_check/$(CORNER)/grid.txt
