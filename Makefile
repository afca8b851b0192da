PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3

CELLS := babad_ota babad_cmfb babad_bias babad_fb
NETLISTS := $(CELLS:%=build/xschem/%.spice)
GENERATED := $(CELLS:%=build/generated/%.sch)
DEVICES := build/xschem/devices/nmos_lv.sym build/xschem/devices/pmos_lv.sym
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := closed_loop loop_dm loop_cm step wake noise supply bias_start offset
CROSSINGS := ss_bcs_cold ff_wcs_hot ff_wcs_cold ff_low_hot

.PHONY: all netlist generated schematics gmid predict typical crossings test pytest signoff clean

all: netlist gmid

netlist: $(NETLISTS)

# the schematics are typed out from the device tables in xschem/generate
schematics:
	@for cell in $(CELLS); do $(PYTHON) xschem/generate/$$cell.py xschem || exit 1; done

generated: $(GENERATED)

build/generated/%.sch: xschem/generate/%.py xschem/generate/schematic.py
	$(PYTHON) $< build/generated

$(DEVICES): tools/junction_symbols.sh
	sh tools/junction_symbols.sh build/xschem/devices

# xschem fails now and then where its home folder is missing
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(DEVICES)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $< </dev/null >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "missing symbol in $@" >&2; exit 1; }

gmid: build/gmid/tables.json

build/gmid/tables.json: model/gmid.py
	$(PYTHON) model/gmid.py --out build/gmid

predict: netlist gmid
	$(PYTHON) model/predict.py --tables build/gmid/tables.json --report build/predict/report.md
	@cat build/predict/report.md

# the whole driver at the typical corner, one bench after the other
typical: netlist
	@for bench in $(BENCHES); do signoff sim signoff/babad.toml $$bench --corner typical || exit 1; done

# every bench but the mismatch run at the crossings of the ranges, recorded in build/crossings.log; it runs
# them all and exits non-zero if any run missed a row or gave no figure
crossings: netlist
	@status=0; : >build/crossings.log; \
	for corner in $(CROSSINGS); do for bench in $(filter-out offset,$(BENCHES)); do \
	  signoff sim sweeps/crossings.toml $$bench --corner $$corner >>build/crossings.log 2>&1 || status=1; \
	done; done; grep -v '^Not a sign-off' build/crossings.log; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlist generated
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist generated gmid pytest predict signoff

clean:
	rm -rf build
