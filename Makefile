# DAHPA: 2.4 GHz push-pull PA with tapped-capacitor level control, SKY130.
#   make typ    pa_full at the typical corner: P_OUT, efficiency, harmonics (schematic)
#   make cal    the -8 dBm calibration on transistors with the logic at tt (cal_xtor), then all
#               three levels on the model at every corner and mismatch sample (cal_model)
#   make model  fit the envelope model at every corner; make compare: the model against transistors
#   make test   what CI runs: the measurement's tests, then signoff on every configuration
#   make table  regenerate the C1 table from the extracted banks and stage at tt (rtl/c1_table.svh)
#   make layout draw pa_stage, bank_c1 and bank_c2 in Magic (build/layout); make extract extracts them
SHELL    := /bin/bash
PYTHON   ?= python3
CONFIGS  := $(wildcard signoff/*.toml)
CONFIGS  := $(filter-out %.limits.toml,$(CONFIGS))
STRESS   := build/gen/pa_full.stress.inc build/gen/pa_step.stress.inc
VVP      := build/cosim/dahpa_cosim.vvp
RTL      := rtl/pa_ctrl.sv rtl/dahpa_cosim.sv rtl/c1_table.svh
LAYOUTS  := build/layout/bank_c1.gds build/layout/bank_c2.gds build/layout/pa_stage.gds
NETLISTS := build/netlist/bank_c1.spice build/netlist/bank_c2.spice build/netlist/pa_stage.spice
OSDI     := build/model/dahpa_env.osdi
CORNERS  := tt,ss_hot,ss_cold,ff_cold
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build typ cal model compare ook logic flow test pytest signoff table crossings mismatch datasheet clean layout extract layout-png

all: build

deps: build/.deps
build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt
	@touch $@

build: deps $(VVP) $(OSDI) $(STRESS) $(LAYOUTS) $(NETLISTS)

$(OSDI): model/dahpa_env.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

$(VVP): $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Irtl -o $@ rtl/pa_ctrl.sv rtl/dahpa_cosim.sv

build/gen/%.stress.inc: benches/%.sp top/dahpa.spice $(wildcard cells/*.spice) meas/stress.py meas/netlist.py
	$(PYTHON) -m meas.stress --deck $< --inst x1 --out build/gen/$*.stress

# LAYOUT
build/layout/%.gds: layout/%.tcl layout/lib.tcl cells/%.spice
	@mkdir -p build/layout
	@rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 || (tail -20 build/layout/$*.log; exit 1)
	@test -s $@ || (tail -20 build/layout/$*.log; exit 1)

layout: $(LAYOUTS)

# What signoff/dahpa.toml simulates for a drawn block: Magic's extraction through the block's own
# configuration (signoff extract), with its parallel fingers and identical stacks merged under the
# schematic's instance names (scripts/parallel.py)
build/netlist/%.spice: build/layout/%.gds cells/%.spice signoff/%.toml scripts/parallel.py
	@mkdir -p build/netlist
	signoff extract signoff/$*.toml $*
	$(PYTHON) scripts/parallel.py build/extracted/$*.spice --schematic cells/$*.spice -o $@

extract: $(NETLISTS)

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bank_c1.gds doc/img/bank_c1.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/bank_c2.gds doc/img/bank_c2.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/pa_stage.gds doc/img/pa_stage.png

typ: build
	signoff sim signoff/dahpa.toml pa_full --corner tt

cal: build
	signoff sim signoff/dahpa.toml cal_xtor --corner tt
	signoff sim signoff/dahpa.toml cal_model --corner $(CORNERS)

model: build
	signoff sim signoff/dahpa.toml model_fit --corner $(CORNERS)

compare: build
	signoff sim signoff/dahpa.toml model_check --corner $(CORNERS)

ook: build
	signoff sim signoff/dahpa.toml ook_model --corner tt

# the logic's bench and reset test around the model's table at tt (TABLE=FILE: a given table, into build/logic)
logic: build
	$(if $(TABLE),$(PYTHON) tb/logic.py --table $(TABLE),signoff sim signoff/dahpa.toml logic)

# the logic through the stock OpenROAD flow (sky130hd, slow and fast corners) by hand, into build/flow
flow:
	$(PYTHON) flow/run.py

pytest: deps
	$(PYTHON) -m pytest -q tests

# signoff/dahpa.toml runs for most of CI, so the drawn blocks' configurations run beside it;
# each writes its own log, printed in turn at the end. The whole IP runs as many jobs as the
# machine has cores: a pa_full run among about 30 on 8 cores took 8% more CPU time than alone.
signoff: build
	@mkdir -p build/logs; status=0; \
	signoff run -j $$(nproc) signoff/dahpa.toml > build/logs/dahpa.log 2>&1 & whole=$$!; \
	for c in $(filter-out signoff/dahpa.toml,$(CONFIGS)); do \
	  signoff run $$c > build/logs/$$(basename $$c .toml).log 2>&1 || status=1; done; \
	wait $$whole || status=1; \
	for c in $(CONFIGS); do echo "== signoff run $$c"; cat build/logs/$$(basename $$c .toml).log; done; \
	exit $$status

test: pytest signoff
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

# C_par: the extracted stage's capacitance at D from its own bench at tt; C_det: the
# detector's load at OUT (1.8 pF coupling in series with the follower gate, plus its bottom
# plate); C_bp: top/dahpa.spice.
table: deps layout
	signoff sim signoff/dahpa.toml banks --corner tt
	signoff sim signoff/pa_stage.toml pa_stage_cd --corner tt
	$(PYTHON) scripts/c1_table.py build/signoff/dahpa.sim.banks/spec/banks/tt/run.log \
	  --cpar-log build/signoff/pa_stage.sim.pa_stage_cd/spec/pa_stage_cd/tt/run.log \
	  --cdet 139 --cbp 30.6 --extracted

# outside CI: the range's crossings, and pa_full and model_check under mismatch (doc/crossings.md,
# doc/mismatch.md)
CROSS_BENCHES := lo_buf pa_stage bias_dac banks det cmp pa_full
CROSS_CORNERS := tt_low_cold,tt_low_hot,tt_high_cold,tt_high_hot,ss_high_cold,ss_high_hot,ff_low_cold,ff_hot_low,ff_high_hot,ss_passlow,ff_passhigh
crossings: build
	signoff sim crossings/dahpa.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0

mismatch: build
	signoff sim mismatch/dahpa.toml pa_full model_check

# doc/datasheet.md and its plots from a sign-off run folder (RUN=FOLDER for another run)
RUN ?= build/signoff/dahpa
datasheet: deps
	$(PYTHON) scripts/datasheet.py $(RUN) --out doc/datasheet.md
	$(PYTHON) scripts/datasheet_plots.py $(RUN)

clean:
	rm -rf build
