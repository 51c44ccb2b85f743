# hyaxbandpa build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAF_CELLS := driver_core power_core detector threshold_select comparator
NETLISTS := $(LEAF_CELLS:%=build/netlist/%.spice)
DRAWN_CELLS := driver_core power_core
GDS := $(DRAWN_CELLS:%=build/gds/%.gds)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CONFIG := signoff/hyaxbandpa.toml
# every configuration in signoff/; the drawn cores first, because they are short
CONFIGS := signoff/driver_core.toml signoff/power_core.toml $(CONFIG)

.PHONY: all netlist gds test signoff pending check main plots clean

all: netlist

netlist: $(NETLISTS)

# xschem needs its user folder, and undo in memory when several start at once
build/netlist/%.spice: design/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(abspath $(@D)) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# drawn cores from the layout script; CN_SIDE=... overrides the neutralization capacitor's side (um)
gds: $(GDS)

# the kit's PCell library writes each preprocessed module to one fixed name in the temp folder
# and deletes it after loading, so every klayout here gets a temp folder of its own
build/gds/%.gds: layout/cores.py
	@mkdir -p $(@D) build/tmp; rm -f $@
	tmp=$$(mktemp -d $(abspath build/tmp)/klayout.XXXXXX) && \
	  TMPDIR=$$tmp klayout -zz -rd cell=$* -rd out=$@ $(if $(CN_SIDE),-rd cn_side=$(CN_SIDE)) -r layout/cores.py; \
	  status=$$?; rm -rf $$tmp; exit $$status
	@test -s $@ || { echo "no GDS written for $*"; exit 1; }

test:
	python3 -m pytest -q tests

signoff: netlist gds
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# whole circuit at typical with the sequencer: 0 dBm tone and one self-test in the tester's window
main: netlist gds
	signoff sim $(CONFIG) top --corner tt

check: netlist gds test
	@test "$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | sort)" = "$$(echo $(CONFIGS) | tr ' ' '\n' | sort)" \
	  || { echo "signoff/ holds a configuration that check does not run"; exit 1; }
	$(MAKE) --no-print-directory signoff; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

# README plots from the last signoff run; RUN names that run in the titles
plots:
	python3 doc/plots.py build/signoff/hyaxbandpa "$(RUN)"

# each block's shortest bench once at the crossings of the specification's ranges, outside CI;
# every printout is kept in build/crossings, and a missed row or a run without a figure fails the target
CROSSINGS := crossings/hyaxbandpa.toml
CROSSED := ss_cold_high,ff_hot_low,ff_wcs_cold_high,ss_bcs_hot_low
MIXED := sf_cold_low,sf_hot_low,sf_cold_high,sf_hot_high,fs_cold_low,fs_hot_low,fs_cold_high,fs_hot_high

.PHONY: crossings
crossings: netlist gds
	@mkdir -p build/crossings
	@status=0; \
	for run in sparam:$(CROSSED) sparam_margin:$(CROSSED) bias_step:$(CROSSED) cm_stability:$(CROSSED) \
	  detector_step:$(CROSSED),$(MIXED) threshold_settle:$(CROSSED),$(MIXED) \
	  comparator_decision:$(CROSSED),$(MIXED); do \
	  bench=$${run%%:*}; log=build/crossings/$$bench.log; \
	  signoff sim $(CROSSINGS) $$bench --corner $${run#*:} --samples 0 -j 2 > $$log 2>&1 \
	    || { echo "$$bench: a row missed or a run failed, see $$log"; status=1; }; \
	  grep -h "^$$bench \|^row " $$log; \
	  if grep -q "not measured\|gave no value" $$log; then echo "$$bench: a run gave no figure"; status=1; fi; \
	done; \
	exit $$status

clean:
	rm -rf build

# the sequencer through the stock OpenROAD flow, with its violations and slack at both corners
.PHONY: flow
flow:
	signoff sim $(CONFIG) flow --corner tt --out build/signoff/flow_tt

# records too long for CI: dense AM/AM, AM/PM and detector curves from the model, on tables that
# this target's own runs of the model bench make at tt, over supply and over temperature;
# MODEL_RUNS=nominal keeps it to the typical corner. Every run's printout is kept in build/model_records.
# A row missed off the nominal supply is printed; a run without figures fails the target.
MODEL_RECORDS := build/model_records
MODEL_RUNS ?= nominal supply temperature
MODEL_AT_nominal :=
MODEL_AT_supply := --at vdd=1.08,1.32
MODEL_AT_temperature := --at temp=-20,85

.PHONY: model-records
model-records: netlist gds
	@mkdir -p $(MODEL_RECORDS)
	@status=0; \
	for run in $(MODEL_RUNS); do \
	  rm -rf $(MODEL_RECORDS)/runs/$$run; \
	  case $$run in nominal) at="$(MODEL_AT_nominal)";; supply) at="$(MODEL_AT_supply)";; \
	    temperature) at="$(MODEL_AT_temperature)";; *) echo "unknown model run $$run"; exit 1;; esac; \
	  echo "signoff sim $(CONFIG) model --corner tt --samples 0 $$at -j 2 --out $(MODEL_RECORDS)/runs/$$run"; \
	  signoff sim $(CONFIG) model --corner tt --samples 0 $$at -j 2 --out $(MODEL_RECORDS)/runs/$$run \
	    > $(MODEL_RECORDS)/$$run.log 2>&1 || echo "model bench $$run: a row missed or a run failed, see $(MODEL_RECORDS)/$$run.log"; \
	  grep -h "^model \|^row " $(MODEL_RECORDS)/$$run.log; \
	  if grep -q "not measured\|gave no value" $(MODEL_RECORDS)/$$run.log; then echo "model bench $$run: a run gave no figure"; status=1; fi; \
	done; \
	tables=$$(for run in $(MODEL_RUNS); do ls $(MODEL_RECORDS)/runs/$$run/spec/model/*/model_tables.txt 2>/dev/null; done); \
	test -n "$$tables" || { echo "no model tables were made"; exit 1; }; \
	python3 meas/model_records.py $(MODEL_RECORDS)/curves $$tables || status=1; \
	exit $$status

# gate-drain capacitance of one pair side in each device description, at tt, outside CI;
# the kit's .spiceinit finds the models and OSDI files from $PDK, and the deck exits 1 on a bad figure
DEVICE_CGD := build/device_cgd
DEVICE_CGD_FIGURES := 22

.PHONY: device-cgd
device-cgd:
	@mkdir -p $(DEVICE_CGD)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(DEVICE_CGD)/
	cd $(DEVICE_CGD) && PDK=ihp-sg13g2 ngspice -b $(abspath benches/device_cgd.sp) > run.log 2>&1; \
	  status=$$?; grep '^device_cgd:' run.log; \
	  test $$status = 0 || { echo "device-cgd: ngspice failed, see $(DEVICE_CGD)/run.log"; exit 1; }
	@grep -E '^[a-z0-9_]+_ff = ' $(DEVICE_CGD)/run.log
	@test "$$(grep -cE '^[a-z0-9_]+_ff = [-+0-9.eE]+$$' $(DEVICE_CGD)/run.log)" = $(DEVICE_CGD_FIGURES) \
	  || { echo "device-cgd: not every figure was measured, see $(DEVICE_CGD)/run.log"; exit 1; }
