PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# every python step, the benches' post scripts included, runs from a virtual environment under build, made with
# the python3 that the caller's PATH gives, because Debian's own python refuses pip outside one
VENV := build/venv
VENV_READY := $(VENV)/.installed
VENV_PACKAGES := pytest numpy klayout
SYSTEM_PYTHON := $(shell PATH='$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))' command -v python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(subst $(CURDIR)/$(VENV)/bin:,,$(PATH))
PYTHON := python3

CELLS := babad_ota babad_cmfb babad_bias babad_fb
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DEVICES := build/xschem/devices/nmos_lv.sym build/xschem/devices/pmos_lv.sym
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# longest first, so that no slot is left waiting on a long bench at the end of a run side by side
BENCHES := gain_change wake gains distortion bias_start step model supply loop_dm noise loop_cm closed_loop offset
CROSSINGS := ss_bcs_cold ff_wcs_hot ff_wcs_cold ff_low_hot

.PHONY: all venv netlist layout ctrl model flow rules gmid predict typical crossings analysis offset-trace pictures test \
  pytest signoff matching clean

all: netlist layout ctrl model gmid

venv: $(VENV_READY)

$(VENV_READY):
	@test -n "$(SYSTEM_PYTHON)" || { echo "no python3 on PATH to make $(VENV) from" >&2; exit 1; }
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(VENV_PACKAGES)
	@touch $@

netlist: $(NETLISTS)

$(DEVICES): tools/junction_symbols.sh
	sh tools/junction_symbols.sh build/xschem/devices

# xschem fails now and then where its home folder is missing
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc $(DEVICES)
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $< </dev/null >build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat build/xschem/$*.log; echo "no subcircuit $* in $@" >&2; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "missing symbol in $@" >&2; exit 1; }

build/xschem/babad_fb.spice: xschem/babad_ladder.sch xschem/babad_ladder.sym xschem/babad_select.sch xschem/babad_select.sym

# the OTA core, drawn with the kit's Magic generators; Magic leaves EXTBlock out of the rppd
layout: build/layout/babad_ota.gds

build/layout/babad_ota.gds: layout/babad_ota.tcl layout/extblock.py | $(VENV_READY)
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null >build/layout/magic.log 2>&1 \
	  || { cat build/layout/magic.log; exit 1; }
	$(PYTHON) layout/extblock.py $@ || { rm -f $@; exit 1; }

# the project's own measurement of LU.b and the wide-metal spacing on the drawn core; both always run
rules: layout | $(VENV_READY)
	@status=0; \
	$(PYTHON) tools/rule_latchup.py build/layout/babad_ota.gds || status=1; \
	$(PYTHON) tools/rule_wide_metal.py build/layout/babad_ota.gds || status=1; \
	exit $$status

# the controller on the kit's standard cells, for the transistor runs
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
ctrl: build/ctrl/babad_ctrl.spice

build/ctrl/babad_ctrl.spice: rtl/babad_ctrl.sv tools/ctrl_spice.py | $(VENV_READY)
	@mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -p "read_slang $<; synth -top babad_ctrl -flatten; \
	  dfflibmap -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	  abc -liberty $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; opt_clean -purge; \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; splitnets -ports; opt_clean -purge; \
	  write_verilog -noattr -noexpr build/ctrl/babad_ctrl.v"
	$(PYTHON) tools/ctrl_spice.py build/ctrl/babad_ctrl.v $(STDCELL)/spice/sg13g2_stdcell.spice $@ \
	  --include $(STDCELL)/spice/sg13g2_stdcell.spice || { rm -f $@; exit 1; }

# the behavioural model of the driver, for the model bench
model: build/model/babad.osdi

build/model/babad.osdi: model/babad.va
	@mkdir -p build/model
	openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }

gmid: build/gmid/tables.json

build/gmid/tables.json: model/gmid.py | $(VENV_READY)
	$(PYTHON) model/gmid.py --out build/gmid

predict: netlist gmid | $(VENV_READY)
	$(PYTHON) model/predict.py --tables build/gmid/tables.json --report build/predict/report.md
	@cat build/predict/report.md

# the whole driver at the typical corner, the benches side by side with one ngspice thread each, JOBS at a
# time. Each bench prints one line as it ends, with its verdict, time and first line of figures, and leaves its
# whole output in build/typical/BENCH.log. The mismatch run goes last with its samples JOBS at a time, because
# its 100 samples one after another would take about 15 minutes. Every bench runs, and the target fails if any
# of them missed a row or gave no figure
JOBS ?= $(shell nproc)
MISMATCH := offset
TYPICAL_BENCH = sh -c 'begin=$$(date +%s); \
  signoff sim signoff/babad.toml BENCH -j $$0 --corner typical --out build/typical/BENCH >build/typical/BENCH.log 2>&1; \
  status=$$?; verdict=met; \
  [ $$status = 0 ] || verdict="FAILED (exit $$status, missed rows: $$(grep -c "^row .*missed" build/typical/BENCH.log))"; \
  echo "BENCH $$verdict in $$(( $$(date +%s) - begin )) s: $$(head -n 1 build/typical/BENCH.log)"; \
  [ $$status = 0 ]'

typical: netlist layout ctrl model | $(VENV_READY)
	@mkdir -p build/typical
	@start=$$(date +%s); status=0; \
	printf '%s\n' $(filter-out $(MISMATCH),$(BENCHES)) | xargs -P $(JOBS) -I BENCH $(TYPICAL_BENCH) 1 || status=1; \
	printf '%s\n' $(filter $(MISMATCH),$(BENCHES)) | xargs -I BENCH $(TYPICAL_BENCH) $(JOBS) || status=1; \
	echo "typical: $(words $(BENCHES)) benches in $$(( $$(date +%s) - start )) s with JOBS=$(JOBS)"; exit $$status

# every bench but the mismatch run at the crossings of the ranges, side by side as in typical, recorded in
# build/crossings.log; it runs them all and exits non-zero if any run missed a row or gave no figure
crossings: netlist layout ctrl model | $(VENV_READY)
	@rm -rf build/crossings; mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(filter-out offset,$(BENCHES)); do echo $$corner $$bench; done; done | \
	  xargs -P $(JOBS) -L 1 sh -c 'signoff sim sweeps/crossings.toml $$1 --corner $$0 -j 1 --out build/crossings/$$0_$$1 \
	    >build/crossings/$$0_$$1.log 2>&1'; status=$$?; \
	cat build/crossings/*.log | grep -v '^Not a sign-off' >build/crossings.log; cat build/crossings.log; exit $$status

# the stage gain and power-down branch tables of the design notes, on the schematics, outside ci
analysis: netlist | $(VENV_READY)
	@for corner in typical slow_cold slow_hot slow_hot_lowrc fast_hot ff_low_hot; do \
	  signoff sim sweeps/analysis.toml stages --corner $$corner --schematic --at source_cm=0.7125,0.75,0.78 \
	    --out build/analysis/stages_$$corner || exit 1; \
	done
	signoff sim sweeps/analysis.toml power_down --corner fast_hot --schematic --out build/analysis/power_down

# the length-error trace of the offset on the OTA schematic, outside ci: the mismatch run on the schematic and
# on the schematic split into one instance a finger, then runs without mismatch with one multi-finger device
# 2 nm longer each; build/offset_trace/report.md holds the table
TRACE_SAMPLES ?= 100
TRACE_JOBS ?= 2
TRACE_SIM := signoff sim sweeps/offset_trace.toml offset --corner typical
TRACE_CELL := build/xschem/babad_ota.spice

offset-trace: netlist | $(VENV_READY)
	rm -rf build/offset_trace
	$(PYTHON) sweeps/offset_trace.py netlists --cell $(TRACE_CELL) --out build/offset_trace/netlists
	@status=0; \
	for variant in schematic split_all; do \
	  $(TRACE_SIM) -D variant=$$variant --samples $(TRACE_SAMPLES) -j $(TRACE_JOBS) --out build/offset_trace/$$variant \
	    >build/offset_trace/$$variant.log 2>&1 || status=1; \
	done; \
	ls build/offset_trace/netlists | sed -n 's/^babad_ota\.\(longer_.*\)\.spice$$/\1/p' | { echo nominal; cat; } | \
	  xargs -P $(TRACE_JOBS) -I NAME sh -c 'variant=NAME; [ NAME = nominal ] && variant=schematic; \
	    $(TRACE_SIM) -D variant=$$variant --samples 0 -j 1 --out build/offset_trace/NAME \
	    >build/offset_trace/NAME.log 2>&1' || status=1; \
	$(PYTHON) sweeps/offset_trace.py report --cell $(TRACE_CELL) --runs build/offset_trace \
	  >build/offset_trace/report.md || status=1; \
	cat build/offset_trace/report.md; exit $$status

# the distortion bench at typical with its tolerances as committed and ten times tighter, outside ci; it fails
# when the third harmonic moves by 1 dB or more at either frequency
.PHONY: distortion-tolerance
distortion-tolerance: netlist layout | $(VENV_READY)
	signoff sim signoff/babad.toml distortion --corner typical --out build/distortion_tolerance/committed
	signoff sim signoff/babad.toml distortion --corner typical --at tolerance=0.1 --out build/distortion_tolerance/tight
	$(PYTHON) -m meas.tolerance build/distortion_tolerance/committed build/distortion_tolerance/tight

# the controller through the stock flow alone, as the flow bench runs it
flow: | $(VENV_READY)
	sh flow/run.sh

# the schematic and layout pictures of doc/plots, outside ci
pictures: netlist layout | $(VENV_READY)
	@command -v rsvg-convert >/dev/null || { apt-get update -qq && apt-get install -y -qq librsvg2-bin; }
	@command -v magick >/dev/null || { apt-get update -qq && apt-get install -y -qq imagemagick; }
	sh tools/pictures.sh

pytest: | $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# extracted capacitance of the OTA's node pairs, read from the netlist that the run of signoff/babad_ota.toml leaves
matching: | $(VENV_READY)
	$(PYTHON) tools/pair_capacitance.py build/signoff/babad_ota/netlists/babad_ota.spice

signoff: netlist layout ctrl model | $(VENV_READY)
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: netlist layout ctrl model rules gmid pytest predict signoff matching

clean:
	rm -rf build
