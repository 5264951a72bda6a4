# conifer-adc

conifer-adc is a 10-bit, 50 kS/s successive-approximation ADC hard macro for IHP SG13G2,
built from sg13_lv devices, rppd resistors and cap_cmim capacitors. It is the housekeeping
converter beside a low-power microcontroller. The input spans 0 to 0.8 V (1 LSB = 0.78125 mV)
and is driven through 1 kOhm. A 1.1 V bench reference feeds an rppd ladder, the 5-bit trim
word picks one of 32 taps around 0.8 V in steps of 1.03 mV, and a two-stage Miller OTA in
unity gain copies that tap onto the DAC bottom plates as vdac, which carries a 9.8 pF
reservoir so that the MSB trial's charge does not pull vdac and the top plate down. The OTA's
nulling resistor is a triode PMOS whose gate is set by a replica diode on vdac, so that its
resistance tracks the second stage's 1/gm over corners (Design and Analysis of a two-Stages Miller Compensated OpAmp
for High-Speed applications, section II, equations 13 to 15).

The DAC samples the input on its bottom plates through CMOS transmission gates while its top
plate is held at vmid (0.4 V, a separate decoupled rppd string). A PMOS-input StrongARM
comparator decides each bit between the top plate and a hold capacitor of equal size that was
sampled from vmid by a matched switch on the same edge. The SAR logic is SystemVerilog,
synthesised to sg13g2_stdcell. The whole-converter runs co-simulate its RTL in Icarus through
ngspice's d_cosim, with kit cells at its boundary, because ngspice stops on the time step with
the kit-cell logic in the whole converter. The kit-cell netlist is simulated alone, over one
frame by logic_spice and on the comparator edges of each whole-converter run for its power.

The core of the reference buffer is drawn (below), and every bench that carries refbuf
simulates its extracted netlist. The other blocks are simulated as schematics with estimated
wire loads.

```
            vref 1.1 V                              ibias (bench, from vdd)
               |                                        |
           +---+----+  t0..t31  +----------+  vtap  +---+----+  vdac
           | ladder +---------->+ trim_mux +------->+ refbuf +--------------+
           |  rppd  |           +----+-----+        +--------+              |
           +---+----+                ^ trim[4:0]       reservoir 9.8 pF ||--+
               | vmid (decoupled)                                           |
               |          +---------------+    vin (1 kOhm source)          |
               +--------->+ sample_switch |        |                        |
                          +--+---------+--+   +----+-------------+  b9..bd  |
                             | top     | hold | bit_switch x11   +<---------+
                             |         |      +----+-------------+
                          +--+---------+--+        | bottom plates
                          |  comparator   |   +----+----+
                          +-------+-------+   |   dac   +-- top
                                  | cmp, rdy  +---------+
                          +-------+-------+
   clk, rst_n, start ---->+   sar_logic   +----> code[9:0], done
                          +---------------+      trk, smp, d[9:0], cmp_clk
```

## Results

Figures from the CI run of commit 8d1a8ab on 2026-12-26 (`.ci/run` on a fresh clone with an
empty HOME, which ran `signoff run` on signoff/conifer_adc.toml and signoff/refbuf.toml with
`-j 8`; verdicts SIGNOFF OPEN and SIGNOFF PASS, exit 0, 30 min 0 s in all). The CI run of
ba883fb, before the comparator benches and the tools shared their common parts, gave the same
figures in 30 min 3 s. The source column
says whether a figure comes from the schematic (the SPICE netlists of this repository with
estimated wire loads) or, marked extracted refbuf, from a bench that simulates the drawn refbuf
core from its extracted netlist with the other blocks as schematics. Corners are typ (1.2 V, 27 C), slow_cold and fast_hot as the locked limits define
them. Noise figures are estimates from .noise. Rows marked own are the project's, beside the
specification's. Mismatch rows take fixed seeds 1 to 20 at typ and are judged on one sigma
about the mean.

| Row | Bench figure | Limit | Source | typ | slow_cold | fast_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| buffer_phase_margin | refbuf_loop.phase_margin_deg | >= 55 deg | extracted refbuf | 73.3 | 78.7 | 69.2 | met |
| buffer_settling | refbuf_step.error_mv | <= 0.4 mV | extracted refbuf | 0.0362 | 0.0862 | 0.0104 | met |
| dc_levels_typical | adc_levels.worst_error_lsb | <= 2 LSB | extracted refbuf | 0.918 |  |  | met |
| dc_levels_corners | adc_levels.worst_error_lsb | <= 4 LSB | extracted refbuf | 0.918 | 0.984 | 1.03 | met |
| dc_levels_ascending | adc_levels.descents | <= 0 codes | extracted refbuf | 0 | 0 | 0 | met |
| power | adc_levels.power_uw | <= 20 uW | extracted refbuf | 11.5 |  |  | met |
| model_agreement | adc_levels.model_difference_lsb | <= 1 LSB |  |  |  |  | not built, open (pending) |
| comparator_noise_stretch | comparator_noise.noise_lsb | <= 0.25 LSB | schematic | 0.178 | 0.128 | 0.229 | printed (stretch) |
| trim_full_scale | trim.fs_error_after_lsb | <= 1.5 LSB |  |  |  |  | not built, open (pending) |
| trim_full_scale_before | trim.fs_error_before_lsb | printed |  |  |  |  | not built (stretch) |
| sndr_worst_corner | model_sine.sndr_db | >= 56 dB |  |  |  |  | not built, open (pending) |
| sndr_typical_stretch | model_sine.sndr_db | >= 59 dB |  |  |  |  | not built (stretch) |
| logic_bench | logic_bench.failures | <= 0 failures |  |  |  |  | not built, open (pending) |
| logic_reset | logic_bench.reset_unknowns | <= 0 outputs |  |  |  |  | not built, open (pending) |
| logic_setup_slack | logic_flow.setup_slack_ns | >= 0 ns |  |  |  |  | not built, open (pending) |
| logic_hold_slack | logic_flow.hold_slack_ns | >= 0 ns |  |  |  |  | not built, open (pending) |
| logic_route_violations | logic_flow.route_violations | <= 0 violations |  |  |  |  | not built, open (pending) |
| trim_steps (own) | trim_steps.min_step_mv | >= 0.77 mV | extracted refbuf | 1.0289 | 1.0288 | 1.0327 | met |
| trim_steps_largest (own) | trim_steps.max_step_mv | <= 1.29 mV | extracted refbuf | 1.0323 | 1.0289 | 1.0349 | met |
| tap16_ratio (own) | trim_steps.tap16_error_lsb | -0.5 to 0.5 LSB | extracted refbuf | -0.0344 | -0.0088 | -0.0417 | met |
| reference_noise (own) | refbuf_noise.noise_lsb | <= 0.10 LSB | extracted refbuf | 0.126 | 0.109 | 0.142 | unmet, open (pending) |
| refbuf_startup (own) | refbuf_startup.startup_us | <= 20 us | extracted refbuf | 14.9 | 18.3 | 13.4 | met |
| buffer_offset_sigma (own) | refbuf_offset.buffer_offset_mv | <= 1.5 mV | extracted refbuf | sigma 0.913 (mean 0.0633, 20 samples) |  |  | met |
| ladder_tap_sigma (own) | ladder_tap.ladder_tap_mv | <= 1.0 mV | extracted refbuf | sigma 0.168 (mean 0.0047, 20 samples) |  |  | met |
| buffer_settling_worst (own) | refbuf_step.error_worst_mv | <= 0.4 mV | extracted refbuf | 0.0628 | 0.377 | 0.0594 | met |
| nulling_tracking (own) | refbuf_loop.rz_gm6_ratio | 0.5 to 2 | extracted refbuf | 0.678 | 0.832 | 0.578 | met |
| replica_headroom (own) | refbuf_loop.replica_headroom_mv | >= 100 mV | extracted refbuf | 304.4 | 244.8 | 372.7 | met |
| comparator_offset (own) | comparator_noise.offset_mv | <= 0.39 mV | schematic | 0.0502 | 0.0168 | 0.05 | met |
| comparator_offset_sigma (own) | comparator_offset.offset_mv | <= 2.0 mV | schematic | sigma 1.94 (mean 0.146, 20 samples) |  |  | met |
| comparator_decision (own) | comparator_noise.decision_ns | <= 100 ns | schematic | 15.4 | 34.4 | 10.0 | met |
| hold_match (own) | hold_match.hold_ratio | 0.9 to 1.1 | schematic | 1.000 | 1.008 | 0.990 | met |
| tracking_delay_spread (own) | tracking.delay_spread_ns | <= 10 ns | schematic | 0.341 | 3.72 | 0.144 | met |
| q_rdy_delay (own) | comparator_noise.q_rdy_min_ns | >= 1 ns | schematic | 2.12 | 2.48 | 1.91 | met |
| logic_spice_failures (own) | logic_spice.failures | <= 0 checks | schematic | 0 | stops | stops | open: stops on the time step |
| top_plate_low (own) | top_plate.top_min_mv | >= -50 mV | extracted refbuf | -25.5 | -16.0 | -26.3 | met |
| top_plate_high (own) | top_plate.top_over_vdd_mv | <= 50 mV | extracted refbuf | -326.5 | -216.5 | -407.8 | met |
| buffer_phase_margin (refbuf.toml) | refbuf_core_loop.phase_margin_deg | >= 55 deg | extracted refbuf | 71.3 | 75.8 | 67.5 | met |

The code read at each level of the whole-converter run (adc_levels, same CI run). The error of
a conversion is its code minus v/LSB - 0.5, with v the input node at sampling, which sits about
0.1 LSB above the level because the vdac switches leak about 90 nA into the bottom plates while
they track.

| Level | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 16 | 17 | 17 | 17 |
| 158 | 159 | 159 | 158 |
| 299 | 300 | 300 | 299 |
| 441 | 442 | 442 | 441 |
| 583 | 584 | 584 | 584 |
| 725 | 726 | 726 | 726 |
| 866 | 867 | 867 | 867 |
| 1008 | 1009 | 1009 | 1009 |

Every level at typ and slow_cold, and most at fast_hot, read one code high. The input sits 0.6
LSB above a transition at each level, so the converter carries an offset of about +0.4 LSB,
which the design notes trace (section "Offset of the converter") and which is not mended yet.
The redrawn buffer moved its own systematic offset from +0.19 to -0.20 mV at typ (trim_steps),
which lowers vdac and adds about 0.25 LSB to it. The top plate stayed between 4.5 mV and
vdd - 277 mV over every conversion of adc_levels. Power at typ is 10.61 uW from the supply and
reference pins in the whole-converter run (the bias current included) and 0.92 uW for the
kit-cell logic alone on the same frames. The logic alone runs at typ only, where power is judged;
one of its four runs stopped on the time step with the deck's options and reached its end with
the second of adc_levels' option sets (design notes, section "Kit-cell logic alone stopped at
typ"). The analog part was 10.41 uW at slow_cold and 12.64 uW at fast_hot.

## Reference buffer layout

![refbuf layout](doc/refbuf_layout.png)

The core of refbuf is drawn by scripts/refbuf_layout.tcl from the kit's Magic device
generators: the input pair as a column of ten 1.5 um by 8 um units (dummy, ABBA ABBA, dummy),
the mirrors, M6's eleven fingers, the bias diode and sinks in one substrate ring, M8 beside the
replica M10 in an n-well tied to the output, and the Miller capacitor as four 23 um cap_cmim
units. The cell is 146.6 um by 54.6 um (8000 um2). In the CI run signoff/refbuf.toml (kind
analog) found no DRC error in the kit's KLayout deck, an LVS match, and 200 fF of wiring in the
capacitance-only extraction, and its row held the phase margin of the extracted core with the
DAC and reservoir on vdac (refbuf_core_loop) to 67.5 degrees at the worst corner. The
project's own script (scripts/layout_rules.py, run by `make test`) found the farthest N+ area
13.2 um from a substrate tie (LU.b, 20 um) and no wide-metal spacing violation.

## Mismatch, crossings and faults

The DAC's bit weights over 10 fixed seeds (`make dac-mismatch`, doc/dac_mismatch.md) lie within
the spread expected of independent 0.5% units. The block benches were run once at four
crossings of the corners (`make crossings`, doc/crossings.md): every row held except
logic_spice, which stops on the time step there as at slow_cold and fast_hot. The buffer's
settling missed at ff with wcs passives before its tail was raised (design notes, section
"Buffer settling at ff with wcs passives"); both cases are listed in signoff/pending under
crossings.

Two planted faults run in CI, each a patch applied to a copy: M8's gate wired to d2 in the
schematic and the layout alike (tests/faults/refbuf_nulling_gate.patch), caught by
nulling_tracking on the extracted buffer, and M8 and M10 drawn in the vdd n-well
(tests/faults/refbuf_layout_shared_well.patch), caught by LVS in the analog configuration. The
CI time above includes both. The model and logic faults are not built yet.

Run times in the same CI run, wall clock from each run's deck to the end of its log, with
8 cores shared by all benches (each ngspice run on one thread; adc_levels runs four
whole-converter runs in parallel, then at typ the kit-cell logic runs, so the CI run had more
runs than cores). Mismatch benches give the span of their 20 samples and the sum over them.

| Bench | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| refbuf_loop | 12 s | 23 s | 5 s |
| refbuf_step | 174 s | 174 s | 181 s |
| refbuf_startup | 32 s | 42 s | 31 s |
| trim_steps | 100 s | 177 s | 63 s |
| refbuf_noise | 13 s | 22 s | 8 s |
| top_plate | 505 s | 533 s | 393 s |
| comparator_noise | 185 s | 219 s | 179 s |
| tracking | 17 s | 17 s | 17 s |
| hold_match | 0 s | 1 s | 1 s |
| logic_spice | 538 s | 379 s, to its stop | 493 s, to its stop |
| adc_levels | 29.2 min | 22.6 min | 22.1 min |
| comparator_offset, 20 samples | 190 s (932 s summed) | | |
| refbuf_offset, 20 samples | 67 s (174 s summed) | | |
| ladder_tap, 20 samples | 6 s (19 s summed) | | |

adc_levels used 101.8, 89.0 and 87.3 CPU-minutes at typ, slow_cold and fast_hot (ngspice
analysis time of the runs that reached their end), against a budget of 15 minutes a corner; at
typ 6.9 min of its wall time went to the kit-cell logic, one run of which ran twice. The CI run
took 30 min 0 s in all with both planted faults, at its aim of 30 minutes on 8 cores.
Single-thread times of the benches on an idle machine were not recorded; the design notes give
the times that were measured on one thread while the benches were designed.

## Running

The machine must have ngspice, Yosys (with read_slang built in), Icarus Verilog, tclsh with
tcllib, Magic, OpenROAD with OpenSTA (sta) and OpenROAD-flow-scripts under FLOW_HOME, a Python
with KLayout's module as PYTHON_EXE, the IHP SG13G2 kit under PDK_ROOT, and signoff. signoff is the project's sign-off
command and is a tool that the project needs. It is not part of this repository. Only
SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure is on the
list of open items in signoff/pending.

The whole converter at typical, after building the logic netlist and compiling the RTL for
d_cosim (about 11 minutes on four threads, then 4 minutes for the kit-cell logic alone, in a
development run with other simulations sharing the cores):

    make all && signoff sim signoff/conifer_adc.toml adc_levels --corner typ -j 1

The project's own tests, which include the known-answer copies of the comparator offset deck
and the layout-rule script on its test layouts and on the drawn buffer:

    make test

The reference buffer's layout, its extraction and the image in doc/ (`make all` builds the
first two):

    make layout png

Runs outside CI, each writing its table into doc/:

    make crossings dac-mismatch model-sweeps

The datasheet's plots, after `make model-sweeps` (they need gnuplot, from Debian's
gnuplot-nox, which CI does not install because CI makes no plot):

    make plots

CI runs .ci/run, which installs what it uses, builds from source, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## Files

| Path | Contents |
| --- | --- |
| spice/ | one block a file, hand-written except dac.spice (generated by scripts/dac.tcl) |
| spice/conifer_adc.spice | top level, included by the benches |
| rtl/sar_logic.sv | SAR logic |
| model/ | the real-number model around rtl/sar_logic.sv, and the driver that runs it from a parameter file |
| flow/ | the OpenROAD-flow-scripts configuration and constraints of sar_logic |
| benches/ | ngspice decks run by signoff; sar_logic_cosim.spice wraps the RTL for d_cosim, adc_levels_logic.sp is the kit-cell logic alone that tools/adc_levels.tcl runs for its power, adc_levels_controls.spice holds the clock, reset and start that both share, and comparator_inputs.spice holds the DAC, sample switch, comparator and sources that comparator_noise and comparator_offset share; refbuf_core_loop.sp is the analog configuration's copy of refbuf_loop with the DAC drawn from kit devices |
| tools/ | measurement code and command benches: the whole-converter run, the model's block runs (model_params.tcl), the model runner, the sine fit, the trim procedure and its bench, the logic bench and flow, and the scripts of the runs outside CI |
| scripts/ | generators, the synthesis script, the refbuf layout script and the script that names its extracted devices after the schematic, the layout-rule script, the layout image script and the datasheet's plot script |
| tests/ | the project's own tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | signoff configurations (conifer_adc of kind models, refbuf of kind analog), the locked limits and the list of open items; signoff/sweeps holds the configurations of the runs outside CI |
| doc/ | datasheet, design review, design notes, the crossings, DAC mismatch and model sweep tables, and the plots |
