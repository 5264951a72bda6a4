PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS    := $(STDCELL)/spice/sg13g2_stdcell.spice

MAGIC    ?= magic
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_EXE ?= python3
LAYOUT   := build/layout

YOSYS    ?= yosys
TCLSH    ?= tclsh
IVERILOG ?= iverilog
VVP      ?= vvp

LOGIC    := build/logic
MODEL    := build/model

.PHONY: all logic model layout png netlists test test-measure test-model-params test-logic test-comparator-offset test-layout-rules test-sine-fit test-trim test-linearity test-model test-logic-flow test-logic-spice test-trip-point test-supply-ripple layout-rules crossings flow dac-mismatch model-sweeps plots clean
.DELETE_ON_ERROR:

all: netlists logic model layout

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

# the real-number model around the product's rtl
model: $(MODEL)/model_run.vvp

$(MODEL)/model_run.vvp: model/model_run.sv model/conifer_adc_model.sv rtl/sar_logic.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $^

layout: $(LAYOUT)/refbuf.gds $(LAYOUT)/refbuf_pex.spice

# magic stays at its prompt after a tcl error, so stdin is closed and the outputs are checked
$(LAYOUT)/refbuf.gds $(LAYOUT)/refbuf_magic.spice &: scripts/refbuf_layout.tcl
	mkdir -p $(LAYOUT)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) scripts/refbuf_layout.tcl < /dev/null > $(LAYOUT)/magic.log 2>&1
	test -s $(LAYOUT)/refbuf.gds && test -s $(LAYOUT)/refbuf_magic.spice

# the benches probe refbuf's devices by their schematic names
$(LAYOUT)/refbuf_pex.spice: $(LAYOUT)/refbuf_magic.spice spice/refbuf.spice scripts/refbuf_pex.tcl
	$(TCLSH) scripts/refbuf_pex.tcl spice/refbuf.spice $(LAYOUT)/refbuf_magic.spice $@

png: doc/refbuf_layout.png

# the datasheet's curves, after make model-sweeps; needs gnuplot
plots: all
	$(TCLSH) scripts/datasheet_plots.tcl

doc/refbuf_layout.png: $(LAYOUT)/refbuf.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $(LYP) $@

test: test-measure test-model-params test-logic test-comparator-offset test-layout-rules layout-rules test-sine-fit test-trim test-linearity test-model test-logic-flow test-logic-spice test-trip-point test-supply-ripple

test-measure:
	$(TCLSH) tests/test_measure.tcl

test-model-params:
	$(TCLSH) tests/test_model_params.tcl

test-logic:
	mkdir -p $(LOGIC)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(LOGIC)/tb_sar_logic.vvp tests/logic/tb_sar_logic.sv rtl/sar_logic.sv
	$(VVP) -n $(LOGIC)/tb_sar_logic.vvp | tee $(LOGIC)/tb_sar_logic.log
	tail -n 1 $(LOGIC)/tb_sar_logic.log | grep -q ', 0 failed$$'

test-sine-fit:
	$(TCLSH) tests/test_sine_fit.tcl

test-trim:
	$(TCLSH) tests/test_trim.tcl

test-linearity:
	$(TCLSH) tests/test_linearity.tcl

# known answers of the model with ideal blocks
test-model: $(MODEL)/model_run.vvp
	$(TCLSH) tests/test_model.tcl

# known-answer logs of the flow's timing and routing reports
test-logic-flow:
	$(TCLSH) tests/test_logic_flow.tcl

# the trip-point search on a stand-in with planted trips, and copies of the deck with a shift in
# series with the hold input, simulated through signoff at typ
test-trip-point:
	$(TCLSH) tests/test_trip_point.tcl

# supply_ripple's analyses and figures after a stand-in with known transfers
test-supply-ripple:
	$(TCLSH) tests/test_supply_ripple.tcl

# restarts and joined checks of the segmented kit-cell logic run, from small logs and raw files
test-logic-spice:
	$(TCLSH) tests/test_logic_spice.tcl

# layouts with known answers, drawn at run time
test-layout-rules:
	$(PYTHON_EXE) tests/test_layout_rules.py

# LU.b and the wide-metal spacing on the drawn reference buffer
layout-rules: $(LAYOUT)/refbuf.gds
	$(PYTHON_EXE) scripts/layout_rules.py $(LAYOUT)/refbuf.gds refbuf

# known-answer copies of the comparator offset deck, simulated through signoff at typ
test-comparator-offset:
	$(TCLSH) tests/test_comparator_offset.tcl

# block benches at the crossings of the corners, outside CI; writes doc/crossings.md
crossings:
	$(TCLSH) tools/crossings.tcl 6

# dac weight error of every bit over 10 fixed seeds at typ; writes doc/dac_mismatch.md
dac-mismatch:
	$(TCLSH) tools/dac_mismatch.tcl signoff/sweeps/dac_mismatch.toml doc/dac_mismatch.md

# dnl and inl over 10 seeds at typ, sndr over frequency at each corner, and the transistor
# tracking network against the model at slow_cold; writes doc/model_sweeps.md
model-sweeps: all
	$(TCLSH) tools/model_sweeps.tcl signoff/sweeps/model_sweeps.toml doc/model_sweeps.md

# stock OpenROAD flow of sar_logic and its timing at the slow and fast corners, in build/flow
flow:
	$(TCLSH) tools/logic_flow.tcl

clean:
	rm -rf build/logic build/model build/layout
