# embsizer flow

DESIGN ?= design/integrator.toml
SIZING ?= design/integrator.sizing.toml
VENV ?= .venv
PYTHON := $(VENV)/bin/python
EMBSIZER := PYTHONPATH=$(CURDIR) $(PYTHON) -m embsizer.cli
CELLS := inpair varsource dynamp integrator
DRAWN := inpair varsource

.PHONY: all venv tables size charts check-noise-split check-modulator predict predict-noise check-tanh netlist layout checks check-rings check-centroid check-cm-loop check-settle check-startup check-static review-v2 twin search search-twin inpair-op review unit signoff test lock clean

all: checks

# Install the Python packages into the clone's own environment
venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

# Build the gm/ID tables, one ngspice run per table point on every core allowed
LUT := build/lut/tables.stamp

tables: $(LUT)

$(LUT): $(VENV)/installed embsizer/tables.py sim/tables.spice.j2
	$(EMBSIZER) tables
	touch $@

charts: venv
	$(EMBSIZER) charts

# Size the first stage and the variable current source into build/sizing; copy the result to design/ to adopt it
size: $(LUT)
	$(EMBSIZER) size --design $(DESIGN)

check-noise-split: venv
	$(EMBSIZER) noise-split --design $(DESIGN)

# Hold the first integrator's swing, largest move and SQNR in the modulator model
check-modulator: venv
	$(EMBSIZER) check modulator --design $(DESIGN)

# Predict the tail current at every table point, and the open-loop gain, the settling time,
# the loop-gain margins and the noise at three corners
predict: $(LUT)
	$(EMBSIZER) predict varsource --design $(DESIGN) --sizing $(SIZING)
	$(EMBSIZER) predict amplifier --design $(DESIGN) --sizing $(SIZING)
	$(EMBSIZER) predict settle --design $(DESIGN) --sizing $(SIZING)
	$(EMBSIZER) predict loop --design $(DESIGN) --sizing $(SIZING)
	$(EMBSIZER) predict noise --design $(DESIGN) --sizing $(SIZING)

predict-noise: $(LUT)
	$(EMBSIZER) predict noise --design $(DESIGN) --sizing $(SIZING)

check-tanh: $(LUT) netlist
	$(EMBSIZER) check tanh --design $(DESIGN) --sizing $(SIZING)

netlist: venv
	@for cell in $(CELLS); do $(EMBSIZER) netlist $$cell --sizing $(SIZING) || exit 1; done

layout: venv
	@for cell in $(DRAWN); do $(EMBSIZER) layout $$cell --sizing $(SIZING) || exit 1; done

check-rings: layout
	$(EMBSIZER) check rings build/gds/inpair.gds --cell inpair
	$(EMBSIZER) check rings build/gds/varsource.gds --cell varsource

check-centroid: layout
	$(EMBSIZER) check centroid build/gds/inpair.gds --cell inpair --nets g1 g2 --dummy vss
	$(EMBSIZER) check centroid build/gds/varsource.gds --cell varsource --device M13 iref tail --device M14 iref iref --device M15 g15 iref --dummy vss

# Open each common-mode loop of dynamp in its test variant and measure its margin
CM_NETLIST := build/netlist/dynamp_cmbreak_cells.spice

check-cm-loop: netlist
	$(EMBSIZER) netlist dynamp --variant cmbreak --sizing $(SIZING)
	cat build/netlist/dynamp_cmbreak.spice build/netlist/inpair.spice build/netlist/varsource.spice > $(CM_NETLIST)
	$(EMBSIZER) check cm-loop --netlist $(CM_NETLIST)

# Run the settle bench with the switched load, at both ends of the common-mode tolerance and locked for the hold
check-settle: netlist
	$(EMBSIZER) check settle

# Hold the oc level of the static benches' servo against a long transient, and start oc at 0 V and at vdd
check-startup: netlist
	$(EMBSIZER) check startup

# Hold the amplifying-phase margin without the load, and the sampling noise against 2 kT/C1
check-static: netlist
	$(EMBSIZER) check static

# Keep the Miller network on the outputs in both phases and settle it beside the clean integrator
review-v2: netlist
	$(EMBSIZER) netlist integrator --variant ccon --sizing $(SIZING)
	$(EMBSIZER) check settle --setting ccon

# Size the static twin from its own design file and render its cells into build/netlist/twin
TWIN_DESIGN ?= design/twin.toml
TWIN_SIZING ?= design/twin.sizing.toml

twin: $(LUT)
	$(EMBSIZER) size --design $(TWIN_DESIGN) --output build/sizing/twin.sizing.toml --report build/sizing/twin.txt
	@for cell in $(CELLS); do $(EMBSIZER) netlist $$cell --sizing $(TWIN_SIZING) -o build/netlist/twin/$$cell.spice || exit 1; done

checks: size netlist check-rings check-centroid check-noise-split check-modulator predict check-tanh check-cm-loop check-settle check-startup check-static review-v2 twin

# Search the sizing with the benches in the loop and write the choice into the design file; developers
# only, CI evaluates the committed design
search: $(LUT)
	$(EMBSIZER) search

search-twin: $(LUT)
	$(EMBSIZER) search --twin

inpair-op: venv
	PYTHONPATH=$(CURDIR) $(PYTHON) -m embsizer.pair_op --design $(DESIGN)

unit: $(LUT) netlist layout
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q tests

signoff: size netlist layout predict twin
	signoff run signoff/integrator.toml

test: checks unit signoff

# Copy the locked specification; developers only, CI never calls it
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Rerun the behavioural cases of the second review
review: venv
	PYTHONPATH=$(CURDIR) $(PYTHON) sim/review/run_cases.py
