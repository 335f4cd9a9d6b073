# Codara build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup lock sizing sizing-write bridge schematics devices layout netlists signoff test mc characterise clean

all: sizing layout netlists

# install the Python packages the project imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

# copy the locked specification
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# check design/sizing.json against the sizing code
sizing:
	$(PYTHON) -m codara.sizing

sizing-write:
	$(PYTHON) -m codara.sizing --write

# size the bridge again from the extracted cdac, after any change to the array's layout
bridge: layout netlists
	signoff extract signoff/adc_core.toml cdac
	$(PYTHON) -m codara.sizing.parasitic
	$(PYTHON) -m codara.sizing --write
	$(MAKE) layout netlists

devices:
	$(PYTHON) -m codara.cells devices

layout: devices
	$(PYTHON) -m codara.cells layout

# rewrite the generated xschem schematics from design/sizing.json
schematics:
	$(PYTHON) -m codara.schematic schematics

netlists:
	$(PYTHON) -m codara.schematic netlist

signoff: setup all
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# the offset test runs Monte Carlo on the drawn preamp and the bridge test reads the cdac's
# parasitics, so both are extracted first
test: setup layout netlists
	signoff extract signoff/adc_core.toml comparator cdac
	$(PYTHON) -m pytest -v -s tests

# Monte Carlo with 300 samples, outside CI
mc: all
	signoff sim signoff/adc_core.toml comparator_offset --samples 300

# comparator at the corner crossings, outside CI, after make signoff
characterise:
	signoff extract signoff/adc_core.toml comparator
	$(PYTHON) -m codara.characterise.crossings

clean:
	rm -rf build
