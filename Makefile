# Codara build

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup lock sizing sizing-write bridge schematics devices layout netlists signoff test mc plots doc svg characterise clean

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

# size the bridge again from the extracted core, after any change to the array's layout or its wiring
bridge: schematics layout netlists
	signoff extract signoff/adc_core.toml adc_core
	$(PYTHON) -m codara.sizing.parasitic
	$(PYTHON) -m codara.sizing --write
	$(MAKE) schematics layout netlists

devices:
	$(PYTHON) -m codara.cells devices

layout: devices
	$(PYTHON) -m codara.cells layout

# set the device sizes in the drawn schematics from design/sizing.json, and write the sized copy of the
# DAC switch for every group and the cdac array
schematics:
	$(PYTHON) -m codara.schematic schematics

netlists:
	$(PYTHON) -m codara.schematic netlist

# the geometry bench reads the extracted cdac beside the core for its coupling figure
signoff: setup all
	signoff extract signoff/adc_core.toml cdac
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	  echo "stretch rows of $$name against signoff/pending"; \
	  $(PYTHON) -m codara.checks.pending --report build/signoff/$$name/report.json \
	    --limits signoff/$$name.limits.toml --pending signoff/pending || status=1; \
	done; exit $$status

# the offset test runs Monte Carlo on the drawn preamp, the bridge and coupling tests read the
# parasitics of the cdac and the core, and the settling study runs on the extracted core, so all
# three are extracted first
test: setup layout netlists
	signoff extract signoff/adc_core.toml comparator cdac adc_core
	$(PYTHON) -m pytest -v -s tests

# Monte Carlo outside CI: 300 offset samples, and the schematic linearity rows over 30 samples
mc: all
	signoff sim signoff/adc_core.toml comparator_offset --samples 300
	$(PYTHON) -m codara.analysis.acceptance --samples 30

# DNL, INL and spectrum plots into doc/figures from the linearity runs of the last make signoff,
# with LABEL naming that run
plots:
	$(PYTHON) -m codara.analysis.plots --label "$(LABEL)"

# every schematic as SVG and the comparator layout as PNG into doc/figures
FIGURES ?= doc/figures

doc: svg layout
	$(PYTHON) -m codara.cells.picture build/gds/comparator.gds $(FIGURES)/comparator_layout.png
	$(PYTHON) -m codara.cells.picture build/gds/adc_core.gds $(FIGURES)/adc_core_layout.png

# xschem needs a $HOME/.xschem, so it runs in a scratch home, and the sized copies of dac_switch.sch
# get no figure of their own
svg:
	@mkdir -p $(FIGURES) && home=$$(mktemp -d) && mkdir $$home/.xschem && \
	for schematic in $(filter-out xschem/dac_switch_msb%.sch xschem/dac_switch_lsb%.sch,$(wildcard xschem/*.sch)); do \
	  figure=$(abspath $(FIGURES))/$$(basename $$schematic .sch).svg; rm -f $$figure; echo "doc: $$figure"; \
	  HOME=$$home xschem -q -x --rcfile xschem/xschemrc --tcl "set dark_colorscheme 0" \
	    --command "xschem zoom_full; xschem print svg $$figure; exit" $$schematic > /dev/null && \
	  test -s $$figure || { echo "doc: xschem wrote no $$figure"; rm -rf $$home; exit 1; }; \
	done; rm -rf $$home

# comparator, switch cells and the core's settling at the corners and crossings, outside CI, after
# make signoff; every study runs and writes its table before a miss in any fails the target
characterise:
	signoff extract signoff/adc_core.toml comparator adc_core
	cells=$$($(PYTHON) -m codara.characterise.switches --list-cells) && signoff extract signoff/adc_core.toml $$cells
	@status=0; $(PYTHON) -m codara.characterise.crossings || status=1; \
	$(PYTHON) -m codara.characterise.switches --workers $$(nproc) || status=1; \
	$(PYTHON) -m codara.analysis.settling --crossings --workers $$(nproc) || status=1; exit $$status

clean:
	rm -rf build
