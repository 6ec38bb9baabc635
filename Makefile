PYTHON = .venv/bin/python
CORNER ?= tt
PDK_ROOT ?= /opt/pdk
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
export TMPDIR ?= /tmp
SPICEINIT = $(TMPDIR)/nutclk-spiceinit

.PHONY: venv test signoff main plots drift tb-% crossings crossings-loop layout layout-png plant-cases plant-cases-only isf-check flow ring-groups diagrams integration

venv: .venv/done

.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv layout
	$(PYTHON) -m pytest -q tests
	signoff run signoff/nutclk.toml
	signoff run signoff/vco.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

signoff: venv layout
	signoff run signoff/nutclk.toml
	signoff run signoff/vco.toml

# the whole loop outlasts the loop bench's 60 minutes on a loaded machine, so the main job runs it under
# a configuration of its own that includes the sign-off one and triples its time-outs
main: venv layout
	mkdir -p build/main
	printf 'include = "signoff/nutclk.toml"\nname = "main"\npatience = 3\n' > build/main/main.toml
	NUTCLK_LOOP_RUN=whole signoff sim build/main/main.toml loop --corner tt; status=$$?; \
	$(PYTHON) benches/plots.py build/signoff/main.sim.loop/spec/loop/tt && exit $$status

plots: venv layout
	signoff sim signoff/nutclk.toml vco --corner tt
	$(PYTHON) benches/plots.py build/signoff/nutclk.sim.vco/spec/vco/tt
	signoff sim signoff/nutclk.toml model --corner tt
	$(PYTHON) benches/phase_noise_plot.py build/signoff/nutclk.sim.model/spec/model/tt/noise/phase_noise.csv

$(SPICEINIT)/.spiceinit: $(PDK_ROOT)/sky130A/libs.tech/ngspice/spinit
	mkdir -p $(SPICEINIT)
	cp $< $@

tb-%: venv $(SPICEINIT)/.spiceinit
	$(PYTHON) -m nutclk.kit $(CORNER) build/tb/$*/$(CORNER)/kit.spice
	{ echo ".include $(HD_SPICE)"; cat circuits/*.spice; } > build/tb/$*/$(CORNER)/cells.spice
	cd build/tb/$*/$(CORNER) && SPICE_USERINIT_DIR=$(SPICEINIT) ngspice -b $(CURDIR)/benches/blocks/$*.sp > run.log 2>&1; tail -n 30 run.log

# the datasheet's block diagram and floorplan sketch, and the integration tables: input loads, areas,
# and, from the model bench runs in build/ (run them first), the supply move held and the ripple allowed
diagrams: venv
	$(PYTHON) benches/diagrams.py

MODEL_RUNS = build/signoff/nutclk.sim.model/spec/model
JITTER_PS ?=

integration: venv
	$(PYTHON) benches/integration.py --model-runs $(wildcard $(MODEL_RUNS)/tt $(MODEL_RUNS)/ss_hot $(MODEL_RUNS)/ff_cold) $(if $(JITTER_PS),--jitter-ps $(JITTER_PS))

drift: venv $(SPICEINIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICEINIT) $(PYTHON) benches/drift.py build/drift | tee build/drift.md

# block benches at the crossings, then the model and loop benches at ss_cold, ff_hot and ff_hot_1v89
crossings: venv layout $(SPICEINIT)/.spiceinit
	SPICE_USERINIT_DIR=$(SPICEINIT) $(PYTHON) benches/crossings.py build/crossings; status=$$?; \
	$(PYTHON) benches/crossing_loop.py build/crossings/loop && exit $$status

crossings-loop: venv layout
	$(PYTHON) benches/crossing_loop.py build/crossings/loop

logic: venv
	signoff sim signoff/nutclk.toml logic

# the logic bench's plant parameter sets from the model bench at its three corners; each run
# empties the bench's folder, so each set is written after its run
plant-cases:
	for corner in tt ss_hot ff_cold; do \
	  signoff sim signoff/nutclk.toml model --corner $$corner && $(PYTHON) benches/plant_cases.py $$corner || exit 1; \
	done

# the set of CORNER from the model bench run already in build/, or from the model folder RUNS of a
# saved run with ORIGIN naming that run ({corner} for the corner)
plant-cases-only:
	$(PYTHON) benches/plant_cases.py $(if $(RUNS),--runs $(RUNS)) $(if $(ORIGIN),--origin "$(ORIGIN)") $(CORNER)

# kick linearity of the ring's isf at tt, once outside ci: the extracted ring and kit header of a vco
# bench run (run first where there is none; rerun it after a layout change), the operating point
# and loop at n = 16 of a model bench run at tt
MODEL_RUN ?= build/signoff/nutclk.sim.model/spec/model/tt
VCO_RUN = $(CURDIR)/build/signoff/nutclk.sim.vco

isf-check: layout
	test -f $(VCO_RUN)/spec/vco/tt/header.spice || signoff sim signoff/nutclk.toml vco --corner tt
	mkdir -p build/isf
	SIGNOFF_HEADER=$(VCO_RUN)/spec/vco/tt/header.spice SIGNOFF_NETLIST=$(VCO_RUN)/spec/vco/tt/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/build/isf SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt SPICE_USERINIT_DIR=$(VCO_RUN)/spice \
	$(PYTHON) benches/isf_check.py $(MODEL_RUN)

# the stock OpenROAD flow on the logic and its timing at the slow and fast corners, in build/flow
flow:
	python3 flow/run.py

reset: venv
	mkdir -p build/reset
	SIGNOFF_DIR=build/reset $(PYTHON) benches/reset.py

# the layout script needs the klayout module of the kit tools' python
PYTHON_EXE ?= /opt/eda/bin/python

layout: build/layout/vco.gds

build/layout/vco.gds: layout/vco.py
	$(PYTHON_EXE) layout/vco.py $@

layout-png:
	$(PYTHON_EXE) layout/vco.py --png doc/layout.png

# the ring's own phase spacings under mismatch on one device group at a time, at tt, outside ci: the
# kit header and cell netlist of a phases bench run at tt (run first where there is none)
PHASES_RUN = $(CURDIR)/build/signoff/nutclk.sim.phases
SEEDS ?= 6

ring-groups: layout
	test -f $(PHASES_RUN)/spec/phases/tt/header.spice || signoff sim signoff/nutclk.toml phases --corner tt --samples 0
	mkdir -p build/ring_groups
	SPICE_USERINIT_DIR=$(PHASES_RUN)/spice $(PYTHON) benches/ring_groups.py $(PHASES_RUN)/spec/phases/tt build/ring_groups $(SEEDS) | tee build/ring_groups.md
