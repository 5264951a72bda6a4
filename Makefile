PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice

YOSYS    ?= yosys
TCLSH    ?= tclsh
IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC    := build/logic

.PHONY: all logic netlists test test-logic test-measure clean
.DELETE_ON_ERROR:

all: netlists logic

logic: $(LOGIC)/sar_logic.spice $(LOGIC)/sar_logic.vvp

# generated netlists are committed, and CI checks that they equal their generator's output
netlists: spice/dac.spice

spice/dac.spice: scripts/dac.tcl
	$(TCLSH) scripts/dac.tcl $@

# abc hangs when TMPDIR is a long path
$(LOGIC)/sar_logic.v: rtl/sar_logic.sv scripts/synth.tcl
	mkdir -p $(@D)
	TMPDIR=/tmp RTL=$< LIBERTY=$(LIBERTY) NETLIST=$@ $(YOSYS) -q -l $(LOGIC)/synth.log -c scripts/synth.tcl

$(LOGIC)/sar_logic.spice: $(LOGIC)/sar_logic.v scripts/verilog_to_spice.tcl
	$(TCLSH) scripts/verilog_to_spice.tcl $< $(CELLS) $@

# the rtl for d_cosim in the whole-converter runs; without a timescale its outputs never leave 0
$(LOGIC)/sar_logic.vvp: benches/timescale.v rtl/sar_logic.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

test: test-measure test-logic

test-measure:
	$(TCLSH) tests/test_measure.tcl

test-logic:
	mkdir -p $(LOGIC)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC)/tb_sar_logic.vvp tests/logic/tb_sar_logic.sv rtl/sar_logic.sv
	$(VVP) -n $(LOGIC)/tb_sar_logic.vvp | tee $(LOGIC)/tb_sar_logic.log
	tail -n 1 $(LOGIC)/tb_sar_logic.log | grep -q ', 0 failed$$'

clean:
	rm -rf build/logic
