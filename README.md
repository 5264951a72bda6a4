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

Figures from the CI run of commit bee142c on 2026-12-25 (`.ci/run` on a fresh clone, which ran
`signoff run signoff/conifer_adc.toml -j 8`; verdict SIGNOFF OPEN). Every figure is from the
schematic: the SPICE netlists of this repository, with no layout drawn or extracted. Corners
are typ (1.2 V, 27 C), slow_cold and fast_hot as the locked limits define them. Noise figures
are estimates from .noise. Rows marked own are the project's, beside the specification's.
A second CI run, of commit 8dba64a (the same circuits and benches, with this table and notes
added), gave the same figures, the same adc_levels stops and SIGNOFF OPEN in 25 min 32 s,
and so did a third, of commit 7700ce0 (adc_levels starting its transient inside .control),
in about 24 minutes, with one transient solution in each adc_levels run log.

| Row | Bench figure | Limit | typ | slow_cold | fast_hot | State |
| --- | --- | --- | --- | --- | --- | --- |
| buffer_phase_margin | refbuf_loop.phase_margin_deg | >= 55 deg | 90.2 | 92.6 | 87.9 | met |
| buffer_settling | refbuf_step.error_mv | <= 0.4 mV | 0.147 | 0.146 | 0.059 | met |
| buffer_settling_worst (own) | refbuf_step.error_worst_mv | <= 0.4 mV | 0.264 | 0.234 | 0.203 | met |
| nulling_tracking (own) | refbuf_loop.rz_gm6 | 1.5 to 6 | 3.13 | 3.84 | 2.67 | met |
| replica_headroom (own) | refbuf_loop.replica_headroom_mv | >= 100 mV | 303 | 244 | 371 | met |
| trim_steps (own) | trim_steps.min_step_mv | >= 0.77 mV | 1.0307 | 1.0305 | 1.0304 | met |
| trim_steps_largest (own) | trim_steps.max_step_mv | <= 1.29 mV | 1.0311 | 1.0306 | 1.0326 | met |
| reference_noise (own) | refbuf_noise.noise_lsb | <= 0.10 LSB | 0.146 | 0.126 | 0.166 | unmet, open |
| comparator_noise_stretch | comparator_noise.noise_lsb | <= 0.25 LSB | 0.178 | 0.128 | 0.229 | met |
| comparator_offset (own) | comparator_noise.offset_mv | <= 0.39 mV | 0.050 | 0.017 | 0.050 | met |
| comparator_decision (own) | comparator_noise.decision_ns | <= 100 ns | 13.2 | 32.3 | 8.2 | met |
| hold_match (own) | hold_match.hold_ratio | 0.9 to 1.1 | 1.000 | 1.008 | 0.990 | met |
| tracking_delay_spread (own) | tracking.delay_spread_ns | <= 10 ns | 0.34 | 3.71 | 0.14 | met |
| dc_levels_typical | adc_levels.worst_error_lsb | <= 2 LSB | none | | | not measured, open |
| dc_levels_corners | adc_levels.worst_error_lsb | <= 4 LSB | none | none | none | not measured, open |
| dc_levels_ascending | adc_levels.descents | 0 | none | none | none | not measured, open |
| power | adc_levels.power_uw | <= 20 uW | none | | | not measured, open |
| model_agreement | adc_levels.model_difference_lsb | <= 1 LSB | | | | model not built, open |
| sndr_worst_corner, trim_full_scale, logic_* | model_sine, trim, logic_bench, logic_flow | | | | | benches not built, open |

The whole-converter bench adc_levels does not yet give a figure: every one of its ngspice
runs stops with 'timestep too small' just after a clock edge, 16.7 to 30 us into the 72 us of
its three frames, at every corner in the CI run. The cause is not found; the attempts are in
doc/design_notes.md. Its rows, and every part not built yet, are listed in signoff/pending.

Run times in the same CI run, wall clock with 8 cores shared by all benches (each ngspice run
on one thread; adc_levels runs four ngspice runs in parallel, so the CI run had more runs than
cores):

| Bench | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| refbuf_loop | 16 s | 30 s | 13 s |
| refbuf_step | 548 s | 528 s | 585 s |
| trim_steps | 123 s | 298 s | 132 s |
| refbuf_noise | 21 s | 42 s | 18 s |
| comparator_noise | 186 s | 221 s | 169 s |
| hold_match | 2 s | 1 s | 2 s |
| tracking | 59 s | 54 s | 58 s |
| adc_levels, to its stop | 19 min | 18 min | 24 min |

The budgets are 15 minutes a corner for the whole-converter run and 30 minutes for CI on 8
cores. adc_levels went over its budget at every corner before it stopped, with 932 to 1440 s
of ngspice elapsed time in each of its four runs. The CI run took 24 minutes 15 seconds in
all, inside its budget only because adc_levels stops early. Single-thread times of the block
benches on an idle machine were not recorded in this run.

## Running

The machine must have ngspice, Yosys (with read_slang built in), Icarus Verilog, tclsh with
tcllib, the IHP SG13G2 kit under PDK_ROOT, and signoff. signoff is the project's sign-off
command and is a tool that the project needs. It is not part of this repository. Only
SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure is on the
list of open items in signoff/pending.

The whole converter at typical, after building the logic netlist and compiling the RTL for
d_cosim (about 11 minutes on four threads, then 4 minutes for the kit-cell logic alone):

    make all && signoff sim signoff/conifer_adc.toml adc_levels --corner typ -j 1

The project's own tests:

    make test

CI runs .ci/run, which installs what it uses, builds from source, runs `make test`, then
`signoff run` on every configuration in signoff/, and prints signoff/pending.

## Files

| Path | Contents |
| --- | --- |
| spice/ | one block a file, hand-written except dac.spice (generated by scripts/dac.tcl) |
| spice/conifer_adc.spice | top level, included by the benches |
| rtl/sar_logic.sv | SAR logic |
| benches/ | ngspice decks run by signoff; sar_logic_cosim.spice wraps the RTL for d_cosim, and adc_levels_logic.sp is the kit-cell logic alone that tools/adc_levels.tcl runs for its power |
| tools/ | measurement code used by the benches |
| scripts/ | generators and the synthesis script |
| tests/ | the project's own tests, with their inputs in tests/cases |
| signoff/ | signoff configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
