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

Figures from the CI run of commit 0df8f7d on 2026-12-25 (`.ci/run` on a fresh clone with an
empty HOME, which ran `signoff run signoff/conifer_adc.toml -j 8`; verdict SIGNOFF OPEN, exit 0,
27 min 4 s in all). The CI run of 226e1e2, before two refactors of the bench files, gave the
same figures in 24 min 55 s. Every figure is from the schematic: the SPICE netlists of this repository,
with no layout drawn or extracted. Corners are typ (1.2 V, 27 C), slow_cold and fast_hot as the
locked limits define them. Noise figures are estimates from .noise. Rows marked own are the
project's, beside the specification's. The commits after 0df8f7d change only the README.

| Row | Bench figure | Limit | typ | slow_cold | fast_hot | State |
| --- | --- | --- | --- | --- | --- | --- |
| buffer_phase_margin | refbuf_loop.phase_margin_deg | >= 55 deg | 79.3 | 83.3 | 76.0 | met |
| buffer_settling | refbuf_step.error_mv | <= 0.4 mV | 0.0212 | 0.0359 | 0.0281 | met |
| buffer_settling_worst (own) | refbuf_step.error_worst_mv | <= 0.4 mV | 0.0268 | 0.1140 | 0.0199 | met |
| nulling_tracking (own) | refbuf_loop.rz_gm6_ratio | 0.5 to 2 | 0.676 | 0.831 | 0.576 | met |
| replica_headroom (own) | refbuf_loop.replica_headroom_mv | >= 100 mV | 305 | 245 | 373 | met |
| trim_steps (own) | trim_steps.min_step_mv | >= 0.77 mV | 1.0309 | 1.0292 | 1.0331 | met |
| trim_steps_largest (own) | trim_steps.max_step_mv | <= 1.29 mV | 1.0313 | 1.0293 | 1.0353 | met |
| tap16_ratio (own) | trim_steps.tap16_error_lsb | -0.5 to 0.5 LSB | -0.033 | -0.008 | -0.037 | met |
| reference_noise (own) | refbuf_noise.noise_lsb | <= 0.10 LSB | 0.134 | 0.117 | 0.152 | unmet, open (pending) |
| top_plate_low (own) | top_plate.top_min_mv | >= -50 mV | -25.0 | -16.1 | -25.9 | met |
| top_plate_high (own) | top_plate.top_over_vdd_mv | <= 50 mV | -326 | -216 | -407 | met |
| comparator_noise_stretch | comparator_noise.noise_lsb | <= 0.25 LSB | 0.178 | 0.128 | 0.229 | met (stretch) |
| comparator_offset (own) | comparator_noise.offset_mv | <= 0.39 mV | 0.050 | 0.017 | 0.050 | met |
| comparator_decision (own) | comparator_noise.decision_ns | <= 100 ns | 15.4 | 34.4 | 10.0 | met |
| q_rdy_delay (own) | comparator_noise.q_rdy_min_ns | >= 1 ns | 2.12 | 2.48 | 1.91 | met |
| hold_match (own) | hold_match.hold_ratio | 0.9 to 1.1 | 1.000 | 1.008 | 0.990 | met |
| tracking_delay_spread (own) | tracking.delay_spread_ns | <= 10 ns | 0.34 | 3.72 | 0.14 | met |
| dc_levels_typical | adc_levels.worst_error_lsb | <= 2 LSB | 0.918 |  |  | met |
| dc_levels_corners | adc_levels.worst_error_lsb | <= 4 LSB | 0.918 | 0.984 | 0.996 | met |
| dc_levels_ascending | adc_levels.descents | 0 | 0 | 0 | 0 | met |
| power | adc_levels.power_uw | <= 20 uW | 10.80 | | | met |
| logic_spice_failures (own) | logic_spice.failures | 0 | 0 | stops | stops | open: stops on the time step at slow_cold and fast_hot |
| model_agreement | adc_levels.model_difference_lsb | <= 1 LSB | | | | model not built, open |
| sndr_worst_corner, trim_full_scale, logic_* | model_sine, trim, logic_bench, logic_flow | | | | | benches not built, open |

The code read at each level of the whole-converter run (adc_levels, same CI run). The error of
a conversion is its code minus v/LSB - 0.5, with v the input node at sampling, which sits about
0.1 LSB above the level because the vdac switches leak about 90 nA into the bottom plates while
they track.

| Level | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 16 | 17 | 17 | 17 |
| 158 | 159 | 159 | 158 |
| 299 | 299 | 300 | 299 |
| 441 | 441 | 442 | 441 |
| 583 | 583 | 584 | 583 |
| 725 | 725 | 726 | 725 |
| 866 | 867 | 867 | 866 |
| 1008 | 1008 | 1009 | 1007 |

Codes read one high where the input sits more than about 0.4 LSB above a transition, an offset
that the design notes trace (section "Offset of the converter") and that is not mended yet. The
top plate stayed between 4.4 mV and vdd - 277 mV over every conversion of adc_levels. Power at
typ is 9.88 uW from the supply and reference pins in the whole-converter run (the bias current
included) and 0.92 uW for the kit-cell logic alone on the same frames. The logic alone runs at
typ only, where power is judged, because at slow_cold it stops on the time step (see
logic_spice_failures); the analog part was 9.65 uW at slow_cold and 11.91 uW at fast_hot.

Run times in the same CI run, wall clock with 8 cores shared by all benches (each ngspice run
on one thread; adc_levels runs four whole-converter runs in parallel, then at typ four runs of
the logic alone, so the CI run had more runs than cores):

| Bench | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| refbuf_loop | 12 s | 20 s | 7 s |
| refbuf_step | 196 s | 187 s | 210 s |
| trim_steps | 85 s | 172 s | 61 s |
| refbuf_noise | 16 s | 22 s | 7 s |
| top_plate | 556 s | 562 s | 459 s |
| comparator_noise | 217 s | 248 s | 218 s |
| tracking | 21 s | 21 s | 20 s |
| hold_match | 1 s | 1 s | 1 s |
| logic_spice | 601 s | 419 s, to its stop | 557 s, to its stop |
| adc_levels | 27.1 min | 23.4 min | 23.1 min |

adc_levels used 106, 92 and 91 CPU-minutes at typ, slow_cold and fast_hot (ngspice analysis
time, summed over its runs), against a budget of 15 minutes a corner. The CI run took 27 min
4 s in all, inside its aim of 30 minutes on 8 cores. Single-thread times of the benches on an
idle machine were not recorded; the design notes give the times that were measured on one
thread while the benches were designed.

## Running

The machine must have ngspice, Yosys (with read_slang built in), Icarus Verilog, tclsh with
tcllib, the IHP SG13G2 kit under PDK_ROOT, and signoff. signoff is the project's sign-off
command and is a tool that the project needs. It is not part of this repository. Only
SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failure is on the
list of open items in signoff/pending.

The whole converter at typical, after building the logic netlist and compiling the RTL for
d_cosim (about 11 minutes on four threads, then 4 minutes for the kit-cell logic alone, in a
development run with other simulations sharing the cores):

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
| benches/ | ngspice decks run by signoff; sar_logic_cosim.spice wraps the RTL for d_cosim, adc_levels_logic.sp is the kit-cell logic alone that tools/adc_levels.tcl runs for its power, and adc_levels_controls.spice holds the clock, reset and start that both share |
| tools/ | measurement code used by the benches |
| scripts/ | generators and the synthesis script |
| tests/ | the project's own tests, with their inputs in tests/cases |
| signoff/ | signoff configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
