# dilator-sar build and checks
PYTHON ?= python3
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
HD_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all logic cdac convert pytest signoff test clean

all: logic cdac

# SAR register, synthesised to kit cells and typed out as SPICE
logic: build/sar_logic.spice

build/sar_logic.v: rtl/sar_logic.sv scripts/synth_sar_logic.ys
	mkdir -p build
	TMPDIR=/tmp yosys -q -s scripts/synth_sar_logic.ys -l build/sar_logic.yosys.log

build/sar_logic.spice: build/sar_logic.v scripts/verilog_to_spice.py
	$(PYTHON) scripts/verilog_to_spice.py build/sar_logic.v $(HD_SPICE) build/sar_logic.spice

# the committed array must equal what its script types out
cdac: scripts/gen_cdac.py blocks/cdac.spice
	mkdir -p build
	$(PYTHON) scripts/gen_cdac.py > build/cdac.spice
	cmp build/cdac.spice blocks/cdac.spice

convert: logic
	signoff sim signoff/sar_adc.toml convert_main --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/sar_adc.toml

test: all pytest signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
