# fallow-mixer
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv sim op layout pex lef model test tools-test signoff pending clean

# Python with numpy and klayout for the layout scripts, the tools and signoff's post-processing,
# first on the path of every recipe
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

# runs at a time for the targets outside CI
JOBS ?= 2

all: test

venv: $(VENV)/installed

$(VENV)/installed:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check numpy klayout
	touch $@

# conv at the typical corner, while designing
sim: pex model
	signoff sim signoff/fallow_mixer.toml conv --corner tt

# DC operating point at rest, for the headroom table; its branch currents need the schematic
op: venv
	signoff sim signoff/fallow_mixer.toml op --corner $(or $(CORNER),tt) --schematic

# the drawn core and the macro, from their scripts
layout: venv
	python3 layout/fm_core.py
	python3 layout/fm_top.py

# Magic's netlists of the core and the macro (the match runs first), their fingers folded back into
# the schematic's devices. The macro keeps Magic's names (xcore_qap), which signoff gives a deck's probes
# (xdut.xcore.qap) once the macro is extracted; the core's inner names get their dots back, because
# the decks reach them through the schematic fm_top in signoff/fm_core.toml.
pex: layout
	signoff extract -D folded= signoff/fm_core.toml fm_core
	python3 tools/fold.py build/extracted/fm_core.spice build/pex/fm_core.spice --schematic cells/fm_core.spice --cell fm_core
	signoff extract -D folded= signoff/fm_top.toml fm_top
	python3 tools/fold.py build/extracted/fm_top.spice build/pex/fm_top.spice

# the macro's LEF abstract, written by Magic from its GDS
lef: layout
	mkdir -p build/lef
	cd build/lef && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
		../../layout/lef.tcl > lef.log 2>&1 || { cat lef.log; exit 1; }
	@grep -q "^MACRO fm_top" build/lef/fm_top.lef || { echo "no fm_top in build/lef/fm_top.lef" >&2; exit 1; }

# the mixer model for ngspice's OSDI loader
model:
	mkdir -p build/model
	openvaf model/fallow_mixer.va -o build/model/fallow_mixer.osdi

# pictures of the drawn core and macro for the docs (doc/fm_core_layout.png, doc/fm_top_layout.png)
.PHONY: picture
picture: layout
	python3 layout/plot.py fm_core
	python3 layout/plot.py fm_top

tools-test: venv
	python3 -m unittest discover -s tests -v

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff: pending pex lef model
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/" >&2; exit 1; }
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: tools-test signoff

# each short testbench of the mixer and of the I/Q pair once at every crossing outside CI, JOBS runs
# at a time (default 2) (writes doc/crossings.rst, and fails on a miss)
.PHONY: crossings
crossings: pex model
	JOBS=$(JOBS) python3 tools/crossings.py

# every row's bench at its corners and samples on the schematic core, for the results table
.PHONY: schematic
schematic: venv
	signoff sim signoff/fallow_mixer.toml conv lo_only pd wake stab noise --schematic -j $(JOBS) --out build/schematic

# LO-stage offset run and the IF offset by contributor, schematic, JOBS runs at a time (default 2)
.PHONY: offset
offset: venv
	signoff sim signoff/fallow_mixer.toml lo_amp_offset --corner tt,ss,ff --samples 30 --schematic -j $(JOBS) --out build/offset/lo_amp_offset
	signoff sim signoff/fallow_mixer.toml offset_sens --corner tt --samples 0 --schematic -j $(JOBS) --out build/offset/sens
	signoff sim signoff/fallow_mixer.toml offset_draws --corner tt --samples 30 --schematic -j $(JOBS) --out build/offset/draws
	python3 tools/offset_breakdown.py --corner tt,ss,ff --lo-amp build/offset/lo_amp_offset
	python3 tools/offset_breakdown.py --corner tt --sens build/offset/sens --draws build/offset/draws

# records too long for CI, JOBS runs at a time (default 2): the model's curves at every corner with
# transistor points at tt, and a transistor two-tone run; the I/Q pair's divider sensitivity over LO2
# frequency and power (-45 to 0 dBm in 3 dB steps) and 30 mismatch runs of iq_conv at tt, ss and ff
# (writes doc/records.rst, failures too)
RECORD_CORNERS := tt,ss,ff,ss_hot,ff_hot_reshigh
SENSE_HZ := 4.0e9,4.2e9,4.4e9,4.6e9,4.78e9,5.0e9,5.2e9,5.4e9,5.6e9
SENSE_WATTS := 3.16e-08,6.31e-08,1.26e-07,2.51e-07,5.01e-07,1e-06,2e-06,3.98e-06,7.94e-06,1.58e-05,3.16e-05,6.31e-05,0.000126,0.000251,0.000501,0.001
.PHONY: records
records: pex model
	@status=0; \
	signoff sim signoff/fallow_mixer.toml records --corner $(RECORD_CORNERS) -j $(JOBS) --out build/records/model || status=1; \
	signoff sim signoff/fallow_mixer.toml two_tone --corner tt --out build/records/two_tone || status=1; \
	signoff sim signoff/fm_iq.toml lodiv_sense --corner tt,ss,ff --samples 0 --at flo2=$(SENSE_HZ) \
		--at plo2=$(SENSE_WATTS) -j $(JOBS) --out build/records/iq_sense || status=1; \
	signoff sim signoff/fm_iq.toml iq_conv --corner tt,ss,ff --samples 30 -j $(JOBS) --out build/records/iq_conv || status=1; \
	python3 tools/records.py --collect build/records/model/spec/records \
		--two-tone build/records/two_tone/spec/two_tone/tt --iq-sense build/records/iq_sense/spec/lodiv_sense \
		--iq-conv build/records/iq_conv/spec/iq_conv || status=1; \
	exit $$status

# port impedances at every corner on the extracted macro, for the datasheet (doc/datasheet_ports.rst)
.PHONY: ports
ports: pex
	signoff sim signoff/fallow_mixer.toml ports --corner $(RECORD_CORNERS) -j $(JOBS) --out build/ports
	python3 tools/datasheet.py --ports build/ports/spec/ports --run "make ports" --write doc/datasheet_ports.rst

# datasheet plots (doc/*.png) from the records and a sign-off run, outside CI, in a venv with matplotlib
PLOT_VENV := build/plot-venv

$(PLOT_VENV)/installed:
	/usr/bin/python3 -m venv $(PLOT_VENV)
	$(PLOT_VENV)/bin/pip install --quiet numpy matplotlib
	touch $@

.PHONY: plots
plots: $(PLOT_VENV)/installed
	$(PLOT_VENV)/bin/python tools/plots.py --records build/records/model/spec/records \
		--run build/signoff/fallow_mixer/spec --out doc --label "signoff run --release"

clean:
	rm -rf build
