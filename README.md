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
wire loads. Records too long for transistor runs (the SNDR of a sine, the trim over mismatch,
linearity) run on a real-number SystemVerilog model around the RTL, whose parameters come from
block runs at the same corner. The macro's reference manual is doc/datasheet.md.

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

Figures come from the CI run of commit 2a005d6 on 2026-12-27 (`.ci/run` on a fresh clone with an
empty HOME, `signoff run` on signoff/conifer_adc.toml and signoff/refbuf.toml with `-j 8`;
SIGNOFF OPEN and SIGNOFF PASS, exit 0, 46 min 39 s). The whole converter runs with shunts of
1e15 Ohm in place of 1e12 Ohm (design notes, section "Shunts on the DAC's inner nodes drained the
top plate"), and refbuf_step and model_refbuf_step take time steps of at most 20 ns, which
resolve vdac's ringing after the heavy transitions. The source column
says whether a figure comes from the schematic (the SPICE netlists of this repository with
estimated wire loads), from a bench that simulates the drawn refbuf core from its extracted
netlist with the other blocks as schematics (extracted refbuf), or from the model with its
parameters taken from such block runs (model). Corners are typ (1.2 V, 27 C), slow_cold and
fast_hot as the locked limits define them. Noise figures are estimates from .noise. Rows marked
own are the project's, beside the specification's. Mismatch rows take fixed seeds 1 to 20 (1 to
30 for trim) at typ and are judged on one sigma about the mean, or on every sample for trim.

| Row | Bench figure | Limit | Source | typ | slow_cold | fast_hot | State |
| --- | --- | --- | --- | --- | --- | --- | --- |
| buffer_phase_margin | refbuf_loop.phase_margin_deg | >= 55 deg | extracted refbuf | 73.3 | 78.7 | 69.2 | met |
| buffer_settling | refbuf_step.error_mv | <= 0.4 mV | extracted refbuf | 0.0467 | 0.1654 | 0.0384 | met |
| dc_levels_typical | adc_levels.worst_error_lsb | <= 2 LSB | extracted refbuf | 0.105 |  |  | met |
| dc_levels_corners | adc_levels.worst_error_lsb | <= 4 LSB | extracted refbuf | 0.105 | 0.117 | 0.999 | met |
| dc_levels_ascending | adc_levels.descents | <= 0 codes | extracted refbuf | 0 | 0 | 0 | met |
| power | adc_levels.power_uw | <= 20 uW | extracted refbuf | 11.52 |  |  | met |
| model_agreement | adc_levels.model_difference_lsb | <= 1 LSB | model against extracted refbuf | 0 | 0 | 1 | met at the eight levels 16 to 1008; near full scale at fast_hot the model reads more than one code above the transistors, so the row is not met there |
| comparator_noise_stretch | comparator_noise.noise_lsb | <= 0.25 LSB | schematic | 0.178 | 0.128 | 0.229 | met (stretch) |
| trim_full_scale | trim.fs_error_after_lsb | <= 1.5 LSB | model | worst 0.703 of 30 samples (0.016 to 0.703) |  |  | met |
| trim_full_scale_before | trim.fs_error_before_lsb | printed | model | 0.156 to 6.44 over 30 samples |  |  | printed |
| sndr_worst_corner | model_sine.sndr_db | >= 56 dB | model | 59.84 | 60.46 | 59.01 | met |
| sndr_typical_stretch | model_sine.sndr_db | >= 59 dB | model | 59.84 |  |  | met (stretch) |
| logic_bench | logic_bench.failures | <= 0 failures | RTL around the model, Icarus | 0 |  |  | met |
| logic_reset | logic_bench.reset_unknowns | <= 0 outputs | RTL, Icarus | 0 |  |  | met |
| logic_setup_slack | logic_flow.setup_slack_ns | >= 0 ns | routed logic, OpenSTA | 0.415 (slow Liberty; fast 0.765) |  |  | met |
| logic_hold_slack | logic_flow.hold_slack_ns | >= 0 ns | routed logic, OpenSTA | 0.120 (fast Liberty; slow 0.288) |  |  | met |
| logic_route_violations | logic_flow.route_violations | <= 0 violations | routed logic | 0 |  |  | met |
| trim_steps (own) | trim_steps.min_step_mv | >= 0.77 mV | extracted refbuf | 1.0289 | 1.0288 | 1.0327 | met |
| trim_steps_largest (own) | trim_steps.max_step_mv | <= 1.29 mV | extracted refbuf | 1.0323 | 1.0289 | 1.0349 | met |
| tap16_ratio (own) | trim_steps.tap16_error_lsb | -0.5 to 0.5 LSB | extracted refbuf | -0.0344 | -0.0088 | -0.0417 | met |
| reference_noise (own) | refbuf_noise.noise_lsb | <= 0.10 LSB | extracted refbuf | 0.126 | 0.109 | 0.142 | unmet, open (pending) |
| refbuf_startup (own) | refbuf_startup.startup_us | <= 20 us | extracted refbuf | 14.9 | 18.3 | 13.4 | met |
| buffer_offset_sigma (own) | refbuf_offset.buffer_offset_mv | <= 1.5 mV | extracted refbuf | sigma 0.913 (mean 0.0633, 20 samples) |  |  | met |
| ladder_tap_sigma (own) | ladder_tap.ladder_tap_mv | <= 1.0 mV | extracted refbuf | sigma 0.168 (mean 0.0047, 20 samples) |  |  | met |
| buffer_settling_worst (own) | refbuf_step.error_worst_mv | <= 0.4 mV | extracted refbuf | 0.1718 | 0.5153 | 0.0386 | unmet at slow_cold, open (pending) |
| nulling_tracking (own) | refbuf_loop.rz_gm6_ratio | 0.5 to 2 | extracted refbuf | 0.678 | 0.832 | 0.578 | met |
| replica_headroom (own) | refbuf_loop.replica_headroom_mv | >= 100 mV | extracted refbuf | 304.4 | 244.8 | 372.7 | met |
| comparator_offset (own) | comparator_noise.offset_mv | <= 0.39 mV | schematic | 0.0502 | 0.0168 | 0.05 | met |
| comparator_offset_sigma (own) | comparator_offset.offset_mv | <= 2.0 mV | schematic | sigma 1.94 (mean 0.146, 20 samples) |  |  | met |
| comparator_decision (own) | comparator_noise.decision_ns | <= 100 ns | schematic | 15.4 | 34.4 | 10.0 | met |
| hold_match (own) | hold_match.hold_ratio | 0.9 to 1.1 | schematic | 1.000 | 1.008 | 0.990 | met (real bit switches in the state of code 16) |
| tracking_delay_spread (own) | tracking.delay_spread_ns | <= 10 ns | schematic | 0.341 | 3.72 | 0.144 | met |
| q_rdy_delay (own) | comparator_noise.q_rdy_min_ns | >= 1 ns | schematic | 2.12 | 2.48 | 1.91 | met |
| logic_spice_failures (own) | logic_spice.failures | <= 0 checks | schematic | 0 | 0 | 0 | met (in segments) |
| top_plate_low (own) | top_plate.top_min_mv | >= -50 mV | extracted refbuf | -25.5 | -16.0 | -26.3 | met |
| top_plate_high (own) | top_plate.top_over_vdd_mv | <= 50 mV | extracted refbuf | -326.5 | -216.5 | -407.8 | met |
| trip_point_worst (own) | adc_levels.trip_worst_mv | -0.2 to 0.2 mV | extracted refbuf | -0.558 | -0.502 | -0.866 | unmet, open (pending) |
| trip_point_spread (own) | adc_levels.trip_spread_mv | <= 0.1 mV | extracted refbuf | 0.179 | 0.211 | 0.338 | unmet, open (pending) |
| top_plate_drift (own) | top_plate.top_drift_mv | <= 0.078 mV | extracted refbuf | 0.0081 | 0.0001 | 0.555 | unmet at fast_hot, open (pending) |
| supply_rejection (own) | supply_ripple.psrr_vdac_min_db | >= 20 dB | extracted refbuf | 2.69 | 3.66 | 2.12 | unmet, open (pending) |
| buffer_phase_margin (refbuf.toml) | refbuf_core_loop.phase_margin_deg | >= 55 deg | extracted refbuf | 71.3 | 75.8 | 67.5 | met |

The code read at each level of the whole-converter run (adc_levels, same CI run). The error of
a conversion is its code minus v/LSB - 0.5, with v the input node at sampling, which sits about
0.1 LSB above the level because the vdac switches leak about 90 nA into the bottom plates while
they track.

| Level | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| 16 | 16 | 16 | 15 |
| 158 | 158 | 158 | 157 |
| 299 | 299 | 299 | 298 |
| 441 | 441 | 441 | 440 |
| 583 | 583 | 583 | 582 |
| 725 | 725 | 725 | 724 |
| 866 | 866 | 866 | 865 |
| 1008 | 1008 | 1008 | 1007 |

At typ and slow_cold every level reads the code of its centre (errors of -0.08 to -0.12 LSB),
and so does the model, run by adc_levels on the same frames at each corner: model_difference_lsb
is 0 there. At fast_hot every level reads one code low (errors near -1.0 LSB) while the model
reads the centres, so model_difference_lsb is 1, at the limit of model_agreement. The cause is
the comparator's in-situ trip point, which trip_point finds at -0.53 to -0.87 mV of top less hold
at fast_hot (-0.38 to -0.56 mV at typ) against 0.05 mV with its inputs held still; the inputs
sit 0.6 LSB (0.47 mV) above a transition, so at fast_hot the LSB decision falls the other way.
The model keeps the held-still offset (section Model). The top plate stayed between 47.9 mV and
vdd - 243.6 mV over every conversion of adc_levels. Power at typ is 10.60 uW from the supply and
reference pins in the whole-converter run (the bias current included) and 0.92 uW for the
kit-cell logic alone, which runs once, at typ where power is judged, on the comparator edges of
run 0, and converted that frame to 16 as run 0 did. The analog part was 10.39 uW at slow_cold and
12.61 uW at fast_hot.

## Model

The real-number model (model/conifer_adc_model.sv) surrounds rtl/sar_logic.sv, so every
model run exercises the product's RTL. At the falling edge of smp it samples the input as it
was one tracking delay earlier, with the delay interpolated at the input level, and adds the
kT/C noise of the top plate and of the hold capacitor. At each comparator firing with trial
word d it forms

    v(top) - v(hold) = (sum of c_i d_i vdac - (sum of all plates) vin) / ctop + kT/C terms
    vdac = vtap + buffer offset + residue * min(1, |weight change of the step| / 256) + reference noise

sets cmp when that lies below the comparator's offset plus its noise, and raises rdy after the
decision time. The residue is the signed settling error of the worse of the two heavy
transitions, so every step of 256 units or more takes it whole. The random sources are one
seeded gaussian generator sized from the .noise figures, so the noise of this clocked circuit
is an estimate from .noise.

Every parameter comes from block runs that the same command makes at the same corner
(tools/model_params.tcl), with the extracted buffer and the other blocks as schematics:
dac_weights for the plates, hold_match for ctop and chold (1 MHz, bit switches in the state of
code 16), the circuit of refbuf_offset for the 32 taps and the buffer offset, comparator_offset
at vmid 0.4 V, the vmid 0.4 V pass of comparator_noise, refbuf_noise, the circuit of refbuf_step
for the residue, and tracking for the delay at nine input levels. model_sine and adc_levels run
them at the nominal trim word 16; trim runs its own set at each mismatch sample. The model does
not take the in-situ trip points of trip_point: given them, it read seven of eight levels one
code below the transistors at typ, where without them it reads the same codes (design notes,
section "Model with the trip points, after the shunts").

| Parameter | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| vtap (mV) | 799.973 | 799.993 | 799.966 |
| buffer offset, vdac less vtap (mV) | -0.202 | -0.321 | -0.102 |
| c9 (pF) | 3.236 | 3.542 | 2.929 |
| c0 and the dummy (fF) | 6.32 | 6.92 | 5.72 |
| ctop (pF) | 6.793 | 7.403 | 6.180 |
| chold (pF) | 6.794 | 7.465 | 6.122 |
| comparator offset, top less hold (uV) | -19.5 | -19.5 | -58.6 |
| comparator noise (uV rms) | 136.9 | 96.5 | 173.3 |
| reference noise on vdac (uV rms) | 98.1 | 85.4 | 111.2 |
| residue (uV) | -172 | -515 | -39 |
| tracking delay over 0 to 0.8 V (ns) | 6.79 to 7.13 | 7.32 to 11.04 | 6.27 to 6.41 |

model_sine converts a -0.5 dBFS sine of 401 cycles in 4096 samples at 50 kS/s (4.9 kHz) and
judges it with the project's IEEE 1241 four-parameter fit (tools/sine_fit.tcl), which refuses a
clipped, short or garbled record and a frequency that moves in the fit. The same sine with every
random source off reads 61.5 dB at each corner, the quantisation limit at this amplitude, so the
distance to it is the model's noise. adc_levels runs the model on its own frames from reset at
each corner and prints the largest code difference to the transistors (model_agreement).
`make model-sweeps` runs the static linearity over 10 seeds, the SNDR over input frequency and
the comparison of the transistor tracking network with the model at slow_cold
(doc/model_sweeps.md, from a run outside CI on the sources of dcc7db6): DNL within 0.25 LSB and INL within 0.23 LSB, resolved to 1/8 LSB, with no
missing code; SNDR from 58.8 to 60.5 dB from 159 Hz to 24.5 kHz; and the network's samples
within 0.073 LSB of the model's, against 0.21 LSB for an undelayed sample. The comparator offset
is found by bisection in steps of 19.5 uV, which sets its resolution.

![model spectrum](doc/model_spectrum.png)

## Trim

The trim procedure (tools/trim.tcl) reads, at each of the 32 words, the codes of a ramp from
1012 to 1024 LSB in 1/8 LSB steps, places the last transition by counting the codes below 1023,
and takes the word whose transition lies closest to 1023 LSB, the lower word on a tie. The trim
bench runs it on the model for 30 fixed-seed mismatch samples at typ. Each sample runs the
ladder, buffer, comparator offset and noise, dac and reference noise decks at its seed (the
settling residue and tracking delay, which play no part in a held level, are left at zero), then
the model at every word with its noise on, and finds the noiseless last transition at the
chosen word and at word 16 on a ramp in 1/64 LSB steps.

Over the 30 samples of the CI run the error before trim, at word 16, ran from 0.16 to 6.44 LSB,
and after trim from 0.02 to 0.70 LSB, with words 12 to 21 chosen. Samples 1, 15 and 30, the
ones read, spent 75 to 94 CPU-seconds in their block runs (from the times that each run folder
keeps) and 3.6 to 6.8 s of wall time in the model, against a budget of 1.5 CPU-minutes a sample,
which samples 1 and 30 exceed. Corners keep the word chosen at typical. The corner benches run at
word 16.

## SAR logic

logic_bench (tools/logic_bench.tcl) runs two Icarus benches. tests/logic/logic_bench.sv puts
the model, with ideal blocks, no noise and a comparator that takes 100 ns, around sar_logic and
checks that no d line moves between the firing edge and rdy, the first code after reset released
mid-frame, after start toggled mid-frame and after idle, back-to-back frames, and that a slow ramp
reaches every code in order. tests/logic/reset_test.sv holds 24 copies of sar_logic, one for
each state of start, cmp, rdy and clk, and counts output bits that are unknown after reset.

logic_flow (tools/logic_flow.tcl) runs the stock OpenROAD-flow-scripts flow on sar_logic with
flow/config.mk, repairing at the slow and fast Liberty corners, and then times the routed design
with OpenSTA at each corner alone, with a 5% derate on cells and nets and the flow's extracted
parasitics. flow/sar_logic.sdc times clk at 600 kHz and rdy as a clock 1 ns after clk, the
comparator's fastest decision and the tight case for hold and removal. cmp settles at least 1 ns
(the q_rdy_delay row's minimum) ahead of rdy and holds for a quarter period. The asynchronous
clears are timed by recovery and removal. rst_n and start pass two-register synchronisers and
are false paths. d, trk, smp and cmp_clk must settle within 20 ns, a small part of the DAC's
settling time.

In the CI run the flow synthesised 105 cells and placed and routed them with no routing
violation. The worst setup slack was 0.415 ns on cmp to d at the slow Liberty corner (the R13
path) and the worst hold slack 0.120 ns at the fast corner. logic_bench gave no failure and no unknown output after reset.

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

## Mismatch, crossings, sweeps and faults

The DAC's bit weights over 10 fixed seeds (`make dac-mismatch`, doc/dac_mismatch.md) lie within
the spread expected of independent 0.5% units. The block benches were run once at four
crossings of the corners (`make crossings`, doc/crossings.md): every row held except
logic_spice, which stops on the time step there as at slow_cold and fast_hot. The buffer's
settling missed at ff with wcs passives before its tail was raised (design notes, section
"Buffer settling at ff with wcs passives"); both cases are listed in signoff/pending under
crossings.

Five planted faults run in CI, each a patch applied to a copy:

| Fault | Slip | Caught by | In the CI run |
| --- | --- | --- | --- |
| tests/faults/refbuf_nulling_gate.patch | M8's gate wired to d2 in the schematic and the layout alike | nulling_tracking on the extracted buffer | rz_gm6_ratio 68000 to 197000 against 0.5 to 2 |
| tests/faults/refbuf_layout_shared_well.patch | M8 and M10 drawn in the vdd n-well | LVS in the analog configuration | caught |
| tests/faults/bit_switch_width.patch | the vin gate of every bit switch at the kit's minimum width, not scaled with its plate | sndr_worst_corner on model_sine | 35.51 dB at slow_cold (58.46 at typ, 58.85 at fast_hot) |
| tests/faults/sar_logic_firing_edge.patch | the SAR registers clocked by cmp_clk in place of rdy | logic_bench | 46462 failures |
| tests/faults/dac_unit_count.patch | the dac generator's unit loop starting at 1 | sndr_worst_corner on model_sine | 48.38 dB at typ, 48.42 at slow_cold, 48.45 at fast_hot |

The CI run above, which ran every fault with `-j 8` on 8 cores, is the timed run of design
reviews R7 and R25. It took 46 min 39 s, over the aim of 30 minutes: the build and make test
3.3 min, signoff's spec check 40.5 min, set by adc_levels, and the faults 165 s. The earlier
runs took 42 min 27 s (8828993, before the in-situ benches), 68 min 17 s (798d3ed), 65 min 39 s
(the landing run of 276c7c8), 60 min 6 s (45903b0) and 78 min 58 s (aa2d6f8, the same work as
45903b0), so the same work can take 30% longer on this machine from one run to the next.

Run times in the same CI run, wall clock from each run's deck (or command) to the end of its
log, with 8 cores shared by all benches (each ngspice run on one thread). adc_levels runs four
whole-converter runs, the model's block runs (three at a time) and the trip-point deck in
parallel, then at typ the kit-cell logic, so during its first 33 minutes the CI run had about
twenty runs on its 8 cores, and the load average read 24 and 16 at two points in that time.
Mismatch benches give the span of their samples and the sum over them.

| Bench | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| refbuf_loop | 23 s | 51 s | 17 s |
| refbuf_step | 437 s | 441 s | 455 s |
| refbuf_startup | 15 s | 18 s | 14 s |
| trim_steps | 56 s | 83 s | 32 s |
| refbuf_noise | 7 s | 11 s | 4 s |
| top_plate | 228 s | 245 s | 227 s |
| comparator_noise | 396 s | 406 s | 256 s |
| tracking | 8 s | 7 s | 8 s |
| hold_match | 16 s | 19 s | 8 s |
| logic_spice | 269 s | 276 s | 263 s |
| supply_ripple | 48 s | 43 s | 41 s |
| adc_levels | 37.7 min | 34.4 min | 33.3 min |
| trip-point deck, inside adc_levels | 28.3 min | 33.7 min | 27.0 min |
| model_sine | 236 s | 230 s | 196 s |
| comparator_offset, 20 samples | 70 s (428 s summed) | | |
| refbuf_offset, 20 samples | 20 s (81 s summed) | | |
| ladder_tap, 20 samples | 4 s (9 s summed) | | |
| trim, 30 samples | 1589 s (6883 s summed) | | |
| logic_bench | 9 s | | |
| logic_flow | 165 s | | |

adc_levels' whole-converter runs and kit-cell logic run used 137.2, 135.7 and 130.5 CPU-minutes
of ngspice analysis at typ, slow_cold and fast_hot under that load, where the same runs at typ
took 70 to 74 CPU-minutes on a machine running little else (signoff sim, 17.7 and 22.4 min of
wall time). The kit-cell logic took 4.3 min after run 0 ended. The trip-point deck runs beside
the whole-converter runs and ended before each of them.
A whole-converter run spends about 80% of its analysis evaluating its transistors (design notes,
section "Where a whole-converter run spends its time"). The 30-minute aim is missed and is listed
in signoff/pending. Single-thread times of the benches on an idle machine were not recorded,
except refbuf_step's (2.2 to 2.4 min a corner by signoff sim on 2026-12-27); the
design notes give the times that were measured on one thread while the benches were designed.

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
| benches/ | ngspice decks run by signoff; sar_logic_cosim.spice wraps the RTL for d_cosim, adc_levels_logic.sp is the kit-cell logic alone that tools/adc_levels.tcl runs for its power, trip_point.sp is the in-situ trip point that tools/adc_levels.tcl runs beside the whole converter, adc_levels_controls.spice holds the clock, reset and start that both share, and comparator_inputs.spice holds the DAC, sample switch, comparator and sources that comparator_noise and comparator_offset share; refbuf_core_loop.sp is the analog configuration's copy of refbuf_loop with the DAC drawn from kit devices |
| tools/ | measurement code and command benches: the whole-converter run, the model's block runs (model_params.tcl), the model runner, the sine fit, the trim procedure and its bench, the logic bench and flow, and the scripts of the runs outside CI |
| scripts/ | generators, the synthesis script, the refbuf layout script and the script that names its extracted devices after the schematic, the layout-rule script, the layout image script and the datasheet's plot script |
| tests/ | the project's own tests, with their inputs in tests/cases and the planted faults in tests/faults; deck_tests.tcl holds what the known-answer tests of trip_point and supply_ripple share |
| signoff/ | signoff configurations (conifer_adc of kind models, refbuf of kind analog), the locked limits and the list of open items; signoff/sweeps holds the configurations of the runs outside CI |
| doc/ | datasheet, design review, design notes, the crossings, DAC mismatch and model sweep tables, and the plots |
