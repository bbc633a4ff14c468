# ------------------------------------------------------------------
# Makefile  build and check targets of OLAN-doubler
# ------------------------------------------------------------------
SIGNOFF ?= signoff
CONFIG  := signoff/olan_doubler.toml
VIN     ?= -0.599219,0.013281,0.700781
CORNER  ?= tt

.PHONY: all rtl convert ron crossings test clean

all: rtl

# ---------------------------------------------------------- controller
rtl: build/controller.vvp

build/controller.vvp: rtl/controller.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

# ---------------------------------------------------------- converter
# DC conversions on transistors at code centres 128, 520 and 960
convert: rtl
	$(SIGNOFF) sim $(CONFIG) converter --corner $(CORNER) --at vin=$(VIN)

# switch on-resistance over the signal range at ss_cold and 1.62 V
ron:
	$(SIGNOFF) sim $(CONFIG) switch_ron --corner ss_cold

# block benches once at the crossing corners, outside CI
CROSSINGS := ota_loop ota_startup mx2_gain comparator phasegen converter

crossings: rtl
	mkdir -p build
	$(SIGNOFF) sim crossings/olan_doubler.toml $(CROSSINGS) --out build/crossings \
		> build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# ---------------------------------------------------------- tests
# own tests and every sign-off configuration
build/venv/bin/pytest:
	python3 -m venv build/venv
	build/venv/bin/pip install -q --no-cache-dir pytest

test: rtl build/venv/bin/pytest
	PATH="$(CURDIR)/build/venv/bin:$$PATH" scripts/run_tests.sh

clean:
	rm -rf build
