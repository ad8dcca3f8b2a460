PYTHON ?= python3
CONFIG := signoff/trilink.toml
ISLANDS := $(patsubst tb/%.sv,build/%.vvp,$(wildcard tb/*.sv))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all build layout png link trip bit tests signoff test clean

all: build

build: $(ISLANDS) layout

layout: build/layout/tl_dmir.gds

build/layout/tl_dmir.gds: layout/tl_dmir.py
	@mkdir -p build/layout
	$(KLAYOUT) -r layout/tl_dmir.py -rd out=$@

png: build/layout/tl_dmir.gds
	$(KLAYOUT) -r layout/plot.py -rd gds=$< -rd png=doc/tl_dmir.png

build/%.vvp: tb/%.sv $(wildcard tb/*.svh)
	@mkdir -p build
	iverilog -g2012 -I tb -o $@ $<

link: build
	signoff sim $(CONFIG) link --corner tt --at fast=1,0

trip: build
	signoff sim $(CONFIG) trip --corner tt --at fast=1,0

bit: build
	signoff sim $(CONFIG) bit --corner tt --at fast=1,0

tests:
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/tl_dmir.toml

test: tests signoff

clean:
	rm -rf build
