PYTHON ?= python3
CONFIG := signoff/trilink.toml
CORNERS := tt slow_cold slow_hot fast_cold
RUNS := build/signoff/trilink/spec
ISLANDS := build/islands.vvp build/bit_islands.vvp build/rangeswitch_islands.vvp
MODEL := model/tl_tx.sv model/tl_rx.sv model/tl_rx_c_element.sv
MODEL32 := model/tl_tx32.sv model/tl_rx32.sv
MODEL_DEPENDS := $(MODEL) model/tl_params.svh
CONTROLLERS := rtl/tl_tx_ctrl.sv rtl/tl_rx_ctrl.sv rtl/tl_sync.sv
DRAWN := tl_dmir tl_drest tl_enc tl_assist
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all build layout model modelbench png params figures plots link trip bit assist shares logic flow mtbf bus32 tests signoff test clean

all: build

build: $(ISLANDS) model build/logic.vvp build/logic_reset.vvp build/logic_start.vvp layout

# drawn array
layout: $(patsubst %,build/layout/%.gds,$(DRAWN))

# The kit's PCell library writes a fixed file name in TMPDIR, so each cell gets its own.
build/layout/%.gds: layout/%.py layout/sg13.py spice/%.spice
	@mkdir -p build/layout build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -r $< -rd out=$@

# islands of the analog benches, run by d_cosim
build/%.vvp: tb/%.sv $(wildcard tb/*.svh)
	@mkdir -p build
	iverilog -g2012 -I tb -o $@ $<

# model benches
model: build/model_words.vvp build/model_bit.vvp build/verilator/model_words build/model_bus32.vvp \
	build/verilator/model_bus32

build/model_words.vvp: tb/model_words.sv $(MODEL_DEPENDS)
	@mkdir -p build
	iverilog -g2012 -I model -s model_words -o $@ tb/model_words.sv $(MODEL)

build/model_bit.vvp: tb/model_bit.sv tb/bit_islands.sv $(wildcard tb/*.svh) $(MODEL_DEPENDS)
	@mkdir -p build
	iverilog -g2012 -I tb -I model -s model_bit -o $@ tb/model_bit.sv tb/bit_islands.sv $(MODEL)

# The benches run for well under a second, so the C++ is built unoptimised: -Os took the bus
# about 13 CPU minutes to compile, -O0 about 3.
VERILATOR_O0 := -CFLAGS -O0 -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"

build/verilator/model_words: tb/model_words.sv $(MODEL_DEPENDS)
	@mkdir -p build/verilator
	verilator --binary --timing -j 2 -Wall -Imodel --top-module model_words $(VERILATOR_O0) \
		--Mdir build/verilator/model_words.obj -o ../model_words tb/model_words.sv $(MODEL)

build/model_bus32.vvp: tb/model_bus32.sv $(MODEL32) $(MODEL_DEPENDS)
	@mkdir -p build
	iverilog -g2012 -I model -s model_bus32 -o $@ tb/model_bus32.sv $(MODEL32) $(MODEL)

build/verilator/model_bus32: tb/model_bus32.sv $(MODEL32) $(MODEL_DEPENDS)
	@mkdir -p build/verilator
	verilator --binary --timing -j 2 -Wall -Imodel --top-module model_bus32 $(VERILATOR_O0) \
		--Mdir build/verilator/model_bus32.obj -o ../model_bus32 tb/model_bus32.sv $(MODEL32) $(MODEL)

# controllers around the model at typical, and their reset test
LOGIC_BENCH := tb/logic.sv tb/logic_midword.sv tb/protocol_check.sv

build/logic.vvp: $(LOGIC_BENCH) $(CONTROLLERS) $(MODEL_DEPENDS)
	@mkdir -p build
	iverilog -g2012 -I model -s logic_bench -o $@ $(LOGIC_BENCH) $(CONTROLLERS) $(MODEL)

build/logic_reset.vvp: tb/logic_reset.sv $(CONTROLLERS)
	@mkdir -p build
	iverilog -g2012 -s logic_reset -o $@ tb/logic_reset.sv $(CONTROLLERS)

build/logic_start.vvp: tb/logic_start.sv rtl/tl_rx_ctrl.sv rtl/tl_sync.sv
	@mkdir -p build
	iverilog -g2012 -s logic_start -o $@ tb/logic_start.sv rtl/tl_rx_ctrl.sv rtl/tl_sync.sv

logic: build/logic.vvp build/logic_reset.vvp build/logic_start.vvp
	@vvp -n build/logic.vvp +trilink_params=model/params/tt.txt
	@vvp -n build/logic_reset.vvp
	@vvp -n build/logic_start.vvp

flow:
	flow/run.sh

# synchroniser MTBF at both slow corners, by hand, outside signoff run
mtbf:
	signoff sim bench/mtbf.toml mtbf --corner slow_cold --samples 0 -j 1 --out build/mtbf/slow_cold
	signoff sim bench/mtbf.toml mtbf --corner slow_hot --samples 0 -j 1 --out build/mtbf/slow_hot

# the model's own benches with every corner's committed parameters, on the programs that make
# build has made
modelbench:
	$(PYTHON) model/benches.py $(patsubst %,model/params/%.txt,$(CORNERS))

# single benches at typical, each row at its own ranges and supplies
link: build
	signoff sim $(CONFIG) link --corner tt

trip: build
	signoff sim $(CONFIG) trip --corner tt

bit: build
	signoff sim $(CONFIG) bit --corner tt

assist: build
	signoff sim $(CONFIG) assist --corner tt

# device-group shares of the trip sigma, by hand, outside signoff run
shares: build
	signoff sim bench/tripshare.toml tripshare --corner tt --at fast=0 --samples 0 -j 1 --out build/shares

# the 32-bit bus at tt and slow_hot in both ranges, by hand, outside signoff run
build: build/bus32_islands.vvp

bus32: build
	signoff sim bench/bus32.toml bus32 bus32trip --corner tt,slow_hot --at fast=1,0 --samples 0 -j 2 --out build/bus32

# documents, from the run folders of the last make signoff
params:
	@for corner in $(CORNERS); do cp $(RUNS)/model/$$corner/params.txt model/params/$$corner.txt || exit 1; done

# datasheet tables; RUN_NAME says which run made them
figures:
	@test -n "$(RUN_NAME)" || { echo "figures: give RUN_NAME, the run that made $(RUNS)"; exit 1; }
	$(PYTHON) doc/figures.py $(RUNS:/spec=) "$(RUN_NAME)"

plots:
	$(PYTHON) doc/plots.py $(RUNS)

png: layout
	@mkdir -p build/tmp/png
	@for cell in $(DRAWN); do TMPDIR=$(CURDIR)/build/tmp/png $(KLAYOUT) -r layout/plot.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; done

tests: build
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run $(CONFIG)
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done

test: tests signoff

clean:
	rm -rf build
