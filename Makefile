COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/bhira_sar_cosim.so
SAR_SOURCES := rtl/bhira_sar_cosim.v rtl/bhira_sar.sv
MULTI_COSIM_LIB := $(COSIM_DIR)/bhira_multi_sar_cosim.so
MULTI_SAR_SOURCES := rtl/bhira_multi_sar_cosim.v rtl/bhira_multi_sar.sv rtl/bhira_sar.sv

.PHONY: all cosim clean

all: cosim layout

cosim: $(COSIM_LIB) $(MULTI_COSIM_LIB)

# vlnggen writes its object folder into the current folder and names the
# library after the first .v argument, so it is run inside the build folder
$(COSIM_LIB): $(SAR_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -f $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module bhira_sar_cosim $(addprefix $(CURDIR)/,$(SAR_SOURCES))
	test -f $@

$(MULTI_COSIM_LIB): $(MULTI_SAR_SOURCES)
	mkdir -p $(COSIM_DIR)
	rm -f $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module bhira_multi_sar_cosim $(addprefix $(CURDIR)/,$(MULTI_SAR_SOURCES))
	test -f $@

clean:
	rm -rf $(COSIM_DIR)

.PHONY: cal test pytest signoff python-packages

# the python packages of requirements.txt, installed only when one of them is missing
python-packages:
	@python3 -c "import numpy, pytest, matplotlib" 2>/dev/null || \
	  python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# whole circuit at typical, phase before and after calibration
cal: cosim python-packages
	signoff sim signoff/bhira_phase.toml cal --corner tt --samples 0

pytest: python-packages
	python3 -m pytest -q tests

# every configuration in signoff/, whole
signoff: cosim python-packages
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config; \
	done

test: pytest signoff

.PHONY: crossings

# shortest bench of each block at the crossings of the ranges, cal runs and the model, once
# and outside CI; every run goes on after a failure or a missed row, and the target fails at the
# end if any had one
CROSSINGS := slow_cold fast_hot_low slow_passives_low fast_passives_high
CROSSING_BENCHES := loop headroom psrr detector detector60 filter_step sa_offset squarer_offset switch buffer held_multi
CROSSING_CAL := fast_hot_low fast_cold_low
CROSSING_CAL60 := fast_hot_low slow_cold
CROSSING_MODEL := fast_hot_low
CROSSING_JOBS := 2
CROSSING_DIR := build/crossings

crossings: cosim
	@mkdir -p $(CROSSING_DIR); failed=""; \
	for run in $(foreach c,$(CROSSINGS),$(addsuffix @$(c),$(CROSSING_BENCHES))) $(addprefix cal@,$(CROSSING_CAL)) \
	    $(addprefix cal60@,$(CROSSING_CAL60)) $(addprefix model@,$(CROSSING_MODEL)); do \
	  bench=$${run%@*}; corner=$${run#*@}; samples=""; \
	  case $$bench in cal|cal60|model) samples="--samples 0" ;; esac; \
	  echo "== $$bench at $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner $$samples -j $(CROSSING_JOBS) \
	    --out $(CROSSING_DIR)/$${bench}_$$corner > $(CROSSING_DIR)/$${bench}_$$corner.log 2>&1 \
	    || failed="$$failed $${bench}_$$corner"; \
	  cat $(CROSSING_DIR)/$${bench}_$$corner.log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings: a row missed or a run failed in$$failed" >&2; exit 1; fi

.PHONY: multiphase-corners

# cal runs of the multiphase reference at every corner and target pair that CI does not run
# (CI: 6090 at tt and 9090 at slow_hot), once and outside CI. The rows of the configuration hold
# one pair each, so scripts/multiphase_corners.py judges every run against its own pair, prints
# the table that doc/crossings.rst records, and fails if a run missed a limit or has no figures
MULTI_CORNERS := tt:9090,6060,9060 slow_hot:6060,6090,9060 slow_cold:9090,6060,6090,9060 \
    fast_cold:9090,6060,6090,9060
MULTI_JOBS := 4
MULTI_DIR := build/multiphase

multiphase-corners: cosim layout
	@mkdir -p $(MULTI_DIR); \
	for run in $(MULTI_CORNERS); do \
	  corner=$${run%%:*}; pairs=$${run#*:}; \
	  echo "== signoff sim signoff/bhira_phase.toml cal_multi --corner $$corner --samples 0 --at targets=$$pairs"; \
	  signoff sim signoff/bhira_phase.toml cal_multi --corner $$corner --samples 0 --at targets=$$pairs \
	    -j $(MULTI_JOBS) --out $(MULTI_DIR)/$$corner > $(MULTI_DIR)/$$corner.log 2>&1; \
	  grep '^cal_multi ' $(MULTI_DIR)/$$corner.log || true; \
	done
	python3 scripts/multiphase_corners.py $(addprefix $(MULTI_DIR)/,$(foreach run,$(MULTI_CORNERS),$(firstword $(subst :, ,$(run)))))

.PHONY: layout layout-png

# apf and the sections' apf_a and apf_b drawn by one Magic script, each in a folder of its own,
# rebuilt every time since each takes a second
LAYOUT_DIR := build/layout
LAYOUT_CELLS := apf apf_a apf_b
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf $(LAYOUT_DIR)
	@set -e; for cell in $(LAYOUT_CELLS); do \
	  APF_CELL=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/apf.tcl < /dev/null; \
	  test -f $(LAYOUT_DIR)/$$cell.gds -a -f $(LAYOUT_DIR)/$$cell/$$cell.mag; \
	done

layout-png: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(LAYOUT_DIR)/apf.gds doc/apf_layout.png

.PHONY: datasheet

# doc/datasheet.md and its figures, from the last signoff run of both configurations
datasheet:
	python3 scripts/datasheet.py --run build/signoff --out doc/datasheet.md

.PHONY: results

# the README's tables of results and of the phase budget, from the last signoff run, on stdout
results:
	python3 scripts/results_table.py --run build/signoff

.PHONY: flow

# SAR logic through the stock OpenROAD flow, timed at the slow and fast corners
flow:
	python3 flow/run_flow.py

.PHONY: model

# model of errors and noise at every corner, from its own block simulations
MODEL_DIR := build/model
MODEL_JOBS := 4

model: layout
	signoff sim signoff/bhira_phase.toml model -j $(MODEL_JOBS) --out $(MODEL_DIR)
