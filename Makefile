# Umaret build and checks

PYTHON ?= python3
CONFIG := signoff/umaret.toml
CORNER ?= typical

.PHONY: setup build rtl test signoff cpu check loop-whole tdc-sweep sim clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

build: rtl

# compile the logic and its d_cosim wrapper, and read it into Yosys
rtl:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/umaret_logic.vvp rtl/*.sv
	iverilog -g2012 -o build/rtl/umaret_cosim.vvp rtl/*.sv benches/cosim/umaret_cosim.sv
	yosys -q -l build/rtl/yosys.log -p "read_slang rtl/*.sv --top umaret_logic; synth -top umaret_logic; stat" > /dev/null

test: build
	$(PYTHON) -m pytest -q tests
	bash tests/rtl/run.sh

signoff: build
	signoff run $(CONFIG)

cpu:
	$(PYTHON) scripts/cpu_report.py build/signoff/umaret

check: test signoff cpu

# whole transistor loop at one corner, outside CI
loop-whole:
	mkdir -p doc/runs
	UMARET_LOOP=whole signoff sim $(CONFIG) loop --corner $(CORNER) | tee doc/runs/loop-whole-$(CORNER).txt

# decoder sweep through the transistor TDC at the fast corner, outside CI
tdc-sweep:
	mkdir -p doc/runs
	signoff sim $(CONFIG) tdc_sweep --corner fast | tee doc/runs/tdc-sweep-fast.txt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
