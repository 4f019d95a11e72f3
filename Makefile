PYTHON_VENV := build/venv
PYTHON := $(PYTHON_VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
MAIN_CONFIG := signoff/barso.toml
OTHER_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
# the package comes first, because Icarus needs it before its use
RTL := rtl/ring_limit_pkg.sv $(filter-out rtl/ring_limit_pkg.sv,$(wildcard rtl/*.sv))

.PHONY: all venv rtl channel channel-commit lane lane-accuracy blocks eye sweeps test pytest signoff pending clean layout layout-png flow

all: venv rtl channel layout

venv: $(PYTHON_VENV)/.installed

$(PYTHON_VENV)/.installed: requirements.txt
	python3 -m venv $(PYTHON_VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/rx_cosim.vvp

build/rtl/rx_cosim.vvp: benches/rx_cosim.sv $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -s rx_cosim -o $@ benches/rx_cosim.sv $(RTL)

channel: build/channel/channel.spice

build/channel/channel.spice: channel/gen_channel.py $(PYTHON_VENV)/.installed
	mkdir -p build/channel
	$(PYTHON) channel/gen_channel.py --out $@

# the committed netlist and loss plot, after a change to the generator
channel-commit: venv
	$(PYTHON) channel/gen_channel.py --plot

lane: all
	signoff sim signoff/barso.toml lane --corner tt

# the lane at tt with a 5 ps step cap and reltol 1e-3, against which the lane's own
# settings are judged. It takes over an hour of one core, so CI never runs it, and
# its configuration doubles the lane's time-out.
lane-accuracy: all
	printf 'include = "signoff/barso.toml"\npatience = 2\n' > build/lane_accuracy.toml
	signoff sim build/lane_accuracy.toml lane --corner tt -D lane_step_ps=5 -D lane_reltol=1e-3 \
		--out build/signoff/barso.sim.lane_accuracy

blocks: all
	signoff sim signoff/barso.toml blocks --corner tt

# the receive logic through the stock OpenROAD flow, in build/flow
flow: venv
	$(PYTHON) flow/flow.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/ring.tcl

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout/ring.gds doc/ring_layout.png

# eye plot of the last make lane run
eye: venv
	$(PYTHON) scripts/plot_eye.py build/signoff/barso.sim.lane/spec/lane/tt/lane doc/eye_tt.png \
		--title "lane, tt, extracted ring"

# blocks bench at every corner, then the model's spread rate and offset sweeps on its runs
sweeps: all
	signoff sim signoff/barso.toml blocks
	$(PYTHON) model/sweeps.py build/signoff/barso.sim.blocks/spec/blocks

# pytest and the small configurations run beside the slice's own, which takes
# every core; their logs follow its output
test: all
	@mkdir -p build/test; status=0; pids=""; \
	$(PYTHON) -m pytest -q tests > build/test/pytest.log 2>&1 & pids="$$pids $$!"; \
	for config in $(OTHER_CONFIGS); do \
		signoff run $$config -j 1 > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(MAIN_CONFIG) -j $$(nproc) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	echo "pytest:"; cat build/test/pytest.log; \
	for config in $(OTHER_CONFIGS); do echo "$$config:"; cat build/test/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
