CONFIG  := signoff/babra.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt_1v00_27
PYTHON  ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
BENCHES := startup stab settle radix thd noise cmpos adc

.PHONY: all seq seq-update controls seq-test unit test sim layout cal calflow model-check sndr clean

all: seq controls

# SEQUENCER NETLIST
build/seq/stdcell.lib: $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/seq
	cp $< $@

build/seq/babra_seq.json: rtl/babra_seq.sv syn/babra_seq.ys build/seq/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/seq/yosys.log syn/babra_seq.ys

build/seq/babra_seq.spice: build/seq/babra_seq.json syn/spice_netlist.py
	$(PYTHON) syn/spice_netlist.py $< $@

seq: build/seq/babra_seq.spice

# the committed netlist is what the benches simulate; signoff checks that it equals the rebuilt one
seq-update: build/seq/babra_seq.spice
	cp $< spice/babra_seq.spice

# BENCH CONTROL PATTERNS
build/bench/radix_controls.spice: benches/radix_controls.py
	mkdir -p build/bench
	$(PYTHON) benches/radix_controls.py $@

build/bench/thd_controls.spice: benches/thd_controls.py benches/radix_controls.py
	mkdir -p build/bench
	$(PYTHON) benches/thd_controls.py $@

controls: build/bench/radix_controls.spice build/bench/thd_controls.spice

# RTL and gate netlist against the same self-checking testbench
seq-test: build/seq/babra_seq.json
	iverilog -g2012 -DFUNCTIONAL -o build/seq/rtl.vvp $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v \
	  rtl/babra_seq.sv tests/seq/babra_seq_tb.sv 2> build/seq/rtl.warnings
	vvp -n build/seq/rtl.vvp | tee build/seq/rtl.log
	grep -q "^seq_failures = 0$$" build/seq/rtl.log
	iverilog -g2012 -DFUNCTIONAL -o build/seq/gates.vvp $(STDCELL)/verilog/sg13g2_stdcell.v \
	  $(STDCELL)/verilog/sg13g2_udp.v build/seq/babra_seq.v tests/seq/babra_seq_tb.sv 2> build/seq/gates.warnings
	vvp -n build/seq/gates.vvp | tee build/seq/gates.log
	grep -q "^seq_failures = 0$$" build/seq/gates.log

# MEASUREMENT TESTS
unit:
	$(PYTHON) -m unittest discover -s tests

# WHOLE CHECK
# The drawn block's configuration is short and runs on two cores beside the converter's.
DRAWN := $(filter-out $(CONFIG),$(CONFIGS))

test: seq controls seq-test unit build/layout/babra_mdac1.gds
	status=0; jobs=""; \
	for config in $(DRAWN); do \
	  signoff run -j 2 $$config > build/$$(basename $$config .toml).log 2>&1 & jobs="$$jobs $$!"; \
	done; \
	signoff run $(CONFIG) || status=1; \
	for job in $$jobs; do wait $$job || status=1; done; \
	for config in $(DRAWN); do cat build/$$(basename $$config .toml).log; done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# ONE CORNER
sim: seq
	for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner $(CORNER) || status=1; \
	done; exit $${status:-0}

# STAGE-1 MDAC LAYOUT
# The kit's deck runs on one thread, and its density rules are left to the whole chip.
KLAYOUT_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE  ?= python3

build/layout/babra_mdac1.gds: layout/babra_mdac1.py
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_KIT) $(PYTHON_EXE) layout/babra_mdac1.py $@

layout: build/layout/babra_mdac1.gds
	rm -rf build/layout/drc
	$(PYTHON_EXE) $(KLAYOUT_KIT)/tech/drc/run_drc.py --path=$< --topcell=babra_mdac1 \
	  --run_dir=build/layout/drc --mp=1 --no_density > build/layout/drc.log 2>&1 \
	  || { grep "Violated rules" build/layout/drc.log >&2; exit 1; }
	signoff extract signoff/babra_mdac1.toml babra_mdac1

# CALIBRATION ON THE MODEL
# make cal PLUSARGS="+ra1=1.76 +ra2=1.88 +vin=0.003" sets the model and the held input
PLUSARGS ?=

cal:
	$(PYTHON) benches/icarus_bench.py calrun $(PLUSARGS)

# ENGINE THROUGH THE STOCK OPENROAD FLOW
CALFLOW_GDS := build/calflow/results/ihp-sg13g2/babra_cal/base/6_final.gds

calflow:
	syn/calflow.sh

doc/calflow.png: $(CALFLOW_GDS) syn/calflow_image.py
	$(PYTHON_EXE) syn/calflow_image.py $< $@

# NOT BUILT YET
model-check sndr:
	@echo "make $@: not built yet; it stands in signoff/pending" >&2; exit 2

clean:
	rm -rf build
