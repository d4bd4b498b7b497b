# dilator-sar build and checks
PYTHON ?= python3
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all logic generated layout convert decision2 pytest signoff test clean

all: logic generated layout

# SAR register, synthesised to kit cells and typed out as SPICE
logic: build/sar_logic.spice

build/sar_logic.v: rtl/sar_logic.sv scripts/synth_sar_logic.tcl
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/sar_logic.yosys.log -c scripts/synth_sar_logic.tcl

build/sar_logic.spice: build/sar_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py build/sar_logic.v $(HD_SPICE) build/sar_logic.spice

# drawn core
CORE_NETLISTS = sar_core comparator trim_bank clock_generator delay_unit

layout: build/layout/sar_core.gds

build/layout/sar_core.gds: layout/sar_core.py $(CORE_NETLISTS:%=blocks/%.spice)
	$(PYTHON) layout/sar_core.py

# committed netlists that a script types out must equal what it types out now
generated:
	mkdir -p build/generated
	$(PYTHON) scripts/gen_cdac.py --out build/generated/cdac.spice
	$(PYTHON) scripts/gen_trim_bank.py --out build/generated/trim_bank.spice
	for block in cdac trim_bank; do \
	    cmp build/generated/$$block.spice blocks/$$block.spice || exit 1; \
	done

convert: logic
	signoff sim signoff/sar_adc.toml convert_main --corner tt
	cat build/signoff/sar_adc.sim.convert_main/spec/convert_main/tt/post.log

# whole conversion with the input within 1 uV of the decision-2 threshold
decision2: logic
	signoff sim signoff/sar_adc.toml decision2 --corner tt
	cat build/signoff/sar_adc.sim.decision2/spec/decision2/tt/command.log

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sar_adc.toml
	signoff run signoff/sar_core.toml

# the pending list is printed whatever the verdict, and the verdict is make's exit status
test: all pytest
	status=0; \
	signoff run signoff/sar_adc.toml || status=1; \
	signoff run signoff/sar_core.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf build
