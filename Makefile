# ------------------------------------------------------------------
# Makefile  build and check targets of OLAN-doubler
# ------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/olan_doubler.toml
VIN     ?= -0.599219,0.013281,0.700781
CORNER  ?= tt

.PHONY: all rtl gds pex png plots convert power-up ron crossings model model-halved r12 flow test clean

all: rtl gds pex

# ---------------------------------------------------------- controller
rtl: build/controller.vvp

build/controller.vvp: rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# ---------------------------------------------------------- layout
MAGICRC := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON  ?= $(or $(PYTHON_EXE),python3)

gds: build/mx2.gds

# Magic goes on after a script error, so the GDS is removed first and
# must be written again.
build/mx2.gds: layout/mx2.tcl
	mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/mx2.tcl < /dev/null > build/mx2_magic.log 2>&1 \
		|| { tail -20 build/mx2_magic.log; exit 1; }
	test -s $@ || { grep -i -A3 error build/mx2_magic.log; exit 1; }

# Magic's netlist of the stage with its fingers merged, which the
# converter's benches simulate
pex: build/mx2_merged.spice

build/mx2_merged.spice: build/mx2.gds scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/mx2.toml mx2
	python3 scripts/merge_fingers.py build/extracted/mx2.spice $@

# picture of the drawn stage for the documents
png: build/mx2.gds
	$(PYTHON) scripts/layout_png.py build/mx2.gds doc/mx2_layout.png 900

# ---------------------------------------------------------- datasheet
# DNL, INL and spectrum plots from the model records of the last sign-off
# run of the converter
build/plotenv/bin/python:
	python3 -m venv build/plotenv
	build/plotenv/bin/pip install -q --no-cache-dir matplotlib

plots: build/plotenv/bin/python
	build/plotenv/bin/python scripts/datasheet_plots.py build/signoff/olan_doubler/spec/model doc

# ---------------------------------------------------------- converter
# one DC conversion on transistors for each input, by default in codes
# 128, 520 and 960, and a table of input, code and ideal code
convert: rtl pex
	$(SIGNOFF) sim convert/olan_doubler.toml converter --corner $(CORNER) --at vin=$(VIN) --out build/convert \
		> build/convert.log 2>&1; status=$$?; grep '^row ' build/convert.log; \
		[ $$status -eq 0 ] || tail -5 build/convert.log; \
		python3 scripts/convert_table.py build/convert || status=1; exit $$status

# first code after power-up at ss_cold with mismatch
power-up: rtl pex
	$(SIGNOFF) sim runs/power_up.toml converter --out build/power_up

# switch on-resistance over the signal range at ss_cold and 1.62 V
ron: pex
	$(SIGNOFF) sim $(CONFIG) switch_ron --corner ss_cold

# block benches once at the crossing corners, outside CI
CROSSINGS := ota_loop ota_startup mx2_gain comparator phasegen converter

crossings: rtl pex
	mkdir -p build
	$(SIGNOFF) sim crossings/olan_doubler.toml $(CROSSINGS) --out build/crossings \
		> build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# offset and gain drift of 8 seeds at tt from -40 to 125 C, outside CI
DRIFT_OUT  := build/drift
DRIFT_JOBS ?= 2

.PHONY: drift
drift: pex
	mkdir -p build
	$(SIGNOFF) sim drift/olan_doubler.toml mx2_gain --out $(DRIFT_OUT) -j $(DRIFT_JOBS) \
		> build/drift.log 2>&1; status=$$?; cat build/drift.log; \
		python3 scripts/offset_drift.py $(DRIFT_OUT) || status=1; exit $$status

# ---------------------------------------------------------- model
MODEL_SOURCES := rtl/controller.sv model/olan_doubler_analog.sv \
                 model/olan_doubler_model.sv model/tb_model.sv

model: build/model.vvp

build/model.vvp: $(MODEL_SOURCES)
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# the model at tt with its phase time halved, outside CI, to show how far
# its figures rest on the settling terms
model-halved: rtl pex
	mkdir -p build
	MODEL_PHASE_SCALE=0.5 $(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0 --out build/model_halved \
		> build/model_halved.log 2>&1; status=$$?; grep -v '^ ' build/model_halved.log | tail -6; exit $$status

# upper threshold of the ninth decision swept on the otherwise ideal model
r12: build/model.vvp
	python3 model/r12.py build/model.vvp build/r12

# ---------------------------------------------------------- controller layout
# the controller through ORFS on sky130hd, routed and timed
flow:
	sh scripts/flow.sh

# ---------------------------------------------------------- tests
# own tests and every sign-off configuration
build/venv/bin/pytest:
	python3 -m venv build/venv
	build/venv/bin/pip install -q --no-cache-dir pytest

test: rtl gds pex build/venv/bin/pytest
	PATH="$(CURDIR)/build/venv/bin:$$PATH" scripts/run_tests.sh

clean:
	rm -rf build
