# Jujcap: 8-bit 250 MS/s differential switched-capacitor pipeline DAC, IHP SG13G2.
#   make sim    the whole DAC at the typical corner: SFDR, power and full scale
#   make test   what CI runs: netlists, logic, layout, pytest, signoff run of the array and of the DAC, the pending list
#   make blocks the review findings' block benches at every corner (signoff sim, one bench at a time)
#   make sweeps the model fitted at every corner and supply end, on tones across the band and mismatch seeds
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
export TMPDIR := /tmp
PYTHON ?= python3
CONFIG := signoff/jujcap.toml
# One simulation a core: more run side by side stretch every run's time and none ends sooner.
CORES ?= $(shell nproc)
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB_TYP := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Leaf cells, children before parents (leafnet.py checks a child's ports inside its parent).
LEAVES := tgate tgate_h unit unit_7 gate_inv gate_nand2 gate_nor2 gate_aoi22 gate_cinv gate_tg clkgen stagebuf stagebuf_m1 stagebuf_7 refbuf driver bias
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlist logic layout sim test pytest signoff blocks plots tables sweeps clean
all: netlist logic

netlist: $(NETLISTS)

# One netlist at a time (.NOTPARALLEL below): xschem runs started together can cut a netlist off.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) python/leafnet.py
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.full.spice $< > build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@test -s build/xschem/$*.full.spice || { echo "xschem wrote no netlist for $*"; exit 1; }
	$(PYTHON) python/leafnet.py build/xschem/$*.full.spice $* $@

.NOTPARALLEL: $(NETLISTS)

# The deskew register: gate netlist (Yosys, typical Liberty) as Verilog and as SPICE.
logic: build/logic/deskew.spice

build/logic/deskew.v: rtl/jujcap_deskew.sv flow/synth.tcl
	@mkdir -p build/logic
	LIB=$(LIB_TYP) OUT=$@ yosys -q -l build/logic/synth.log -c flow/synth.tcl

build/logic/deskew.spice: build/logic/deskew.v python/v2spice.py
	$(PYTHON) python/v2spice.py $< $(KIT)/spice/sg13g2_stdcell.spice $@

# The drawn array: Magic runs the script in build/layout and writes jj_array.gds there. The picture
# in docs/plots is remade on request (make docs/plots/layout_jj_array.png).
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/jj_array.gds

build/layout/jj_array.gds: layout/jj_array.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/jj_array.tcl < /dev/null > jj_array.log 2>&1
	@! grep -q "^Error" build/layout/jj_array.log || { cat build/layout/jj_array.log; exit 1; }
	@grep -q "Magic DRC count 0$$" build/layout/jj_array.log || { grep "DRC count" build/layout/jj_array.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

docs/plots/layout_jj_array.png: build/layout/jj_array.gds layout/png.py
	$${PYTHON_EXE:-python3} layout/png.py $< $@

pytest: logic
	$(PYTHON) -m pytest -q tests

# The whole DAC at typical (schematic netlists until the array is drawn).
sim: netlist logic layout
	signoff sim $(CONFIG) sfdr --corner tt --at fclk=2.5e8
	signoff sim $(CONFIG) swing --corner tt

signoff: netlist logic layout
	signoff run -j $(CORES) signoff/array.toml
	signoff run -j $(CORES) $(CONFIG)

test: netlist logic layout pytest
	@status=0; signoff run -j $(CORES) signoff/array.toml || status=$$?; \
	signoff run -j $(CORES) $(CONFIG) || status=$$?; \
	echo "---- time of each simulation (review R9) ----"; $(PYTHON) python/bench_times.py build/signoff/jujcap || true; \
	echo "---- signoff/pending: what is not met or not built yet ----"; cat signoff/pending; exit $$status

BLOCK_BENCHES ?=
blocks: netlist logic
	@for b in $(BLOCK_BENCHES); do for c in tt ss_cold ss_hot ff_hot; do \
	  signoff sim $(CONFIG) $$b --corner $$c; done; done

# The datasheet's plots, drawn from the folders of a signoff run (default: the last `make test`).
# Needs matplotlib (requirements-docs.txt); CI does not draw them.
RUN ?= build/signoff/jujcap
LABEL ?= $(RUN)
WORST ?= ss_hot
WORST_STATIC ?= ff_hot
plots:
	@mkdir -p docs/plots
	$(PYTHON) python/plots.py spectrum $(RUN)/spec/sfdr/tt_fclk_250000000.0 docs/plots/sfdr_tt.png "$(LABEL), tt, 250 MS/s"
	$(PYTHON) python/plots.py static $(RUN)/spec/static/tt_fclk_250000000.0_sample_1 docs/plots/static_tt.png "$(LABEL), tt, sample 1"
	$(PYTHON) python/plots.py spectrum $(RUN)/spec/sfdr/$(WORST)_fclk_250000000.0 docs/plots/sfdr_worst.png "$(LABEL), $(WORST), 250 MS/s"
	$(PYTHON) python/plots.py samples $$(ls -d $(RUN)/spec/static/$(WORST_STATIC)_fclk_250000000.0_sample_* | paste -sd,) docs/plots/static_samples.png "$(LABEL), $(WORST_STATIC)"
	$(PYTHON) python/plots.py step $(RUN)/spec/settle/tt_fclk_250000000.0 docs/plots/settle_tt.png "$(LABEL), tt"

# Results tables of the README and datasheet from a make test run folder; CITE names the run.
tables:
	$(PYTHON) python/results_table.py $(RUN)/spec/values.csv "$(CITE)" README.md docs/datasheet.md
	$(PYTHON) python/datasheet_tables.py $(RUN) README.md docs/datasheet.md

# Model sweeps over the corners and supplies, outside CI (about 31 minutes). The six model_fit runs
# go one after another. PLOT_PYTHON draws the plot and needs matplotlib (requirements-docs.txt).
PLOT_PYTHON ?= $(PYTHON)
sweeps: netlist logic layout
	$(PYTHON) python/model_sweeps.py run
	$(PLOT_PYTHON) python/model_sweeps.py plot

clean:
	rm -rf build
