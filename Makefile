PYTHON ?= python3
CONFIG := signoff/trilink.toml
ISLANDS := $(patsubst tb/%.sv,build/%.vvp,$(wildcard tb/*.sv))

.PHONY: all build link trip bit tests signoff test clean

all: build

build: $(ISLANDS)

build/%.vvp: tb/%.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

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

test: tests signoff

clean:
	rm -rf build
