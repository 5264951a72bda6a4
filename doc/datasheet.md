# conifer-adc datasheet

conifer-adc is a 10-bit, 50 kS/s successive-approximation ADC hard macro for IHP SG13G2 on
sg13_lv devices. It converts a single-ended input from 0 to 0.8 V (1 LSB = 0.78125 mV), driven
through 1 kOhm, and returns a code and a done flag every 12 clocks of a 600 kHz clock. A
5-bit trim word sets the full scale within about 2% in steps of about 1.3 LSB.

A 1.1 V reference feeds an rppd ladder whose 32 taps lie around 0.8 V. The trim word selects
one tap, and a two-stage Miller OTA in unity gain copies it onto the DAC bottom plates as vdac,
with a 9.8 pF reservoir. The OTA's nulling resistor is a triode PMOS whose gate a replica diode
on vdac sets, so that it tracks the second stage's 1/gm over process, supply and temperature.
The binary-weighted cap_cmim DAC samples the input on its bottom plates through CMOS
transmission gates while its top plate is held at a decoupled 0.4 V tap (vmid) of a separate
rppd string. A StrongARM comparator decides each bit between the top plate and a hold
capacitor of equal size sampled from vmid by a matched switch. The SAR logic is synthesised
to sg13g2_stdcell.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | ground |
| vref | input | 1.1 V reference, about 1.2 uA into the ladders |
| ibias | input | 0.5 uA bias current into the macro, from vdd |
| vin | input | analog input, 0 to 0.8 V, from a source of 1 kOhm or less |
| clk | input | 600 kHz clock |
| rst_n | input | asynchronous reset, active low, released through two registers |
| start | input | converts back to back while high, through a two-register synchroniser |
| trim4 .. trim0 | input | full-scale trim word, 16 (10000) nominal |
| code9 .. code0 | output | result of the last frame, valid from the rising edge of done |
| done | output | high for one clock when a new code is presented |

## Timing of a frame

A frame is 12 periods of clk, numbered 0 to 11, and starts on a rising edge of clk. Frames
follow each other without a gap while start is high.

| Cycle | Action |
| --- | --- |
| 0, 1 | The bottom plates track vin, and the top plate and hold capacitor are held at vmid. |
| 2 | At the rising edge, trk and smp fall: the input is sampled, and the MSB plate is raised to vdac. |
| 3 to 11 | At each rising edge the comparator fires on the trial word. When its ready signal (rdy) rises, the decided bit is set and the next trial bit is raised. The DAC then holds still until the next firing, about 1.55 us. |
| 0 of the next frame | The LSB is decided at the rising edge, and tracking of the next sample starts on its rdy. |
| 1 of the next frame | At the rising edge, code takes the result and done rises for one clock. |

The code of a sample therefore appears 11 clocks (18.3 us) after the sampling edge. The
converter tracks whenever it is not converting, also after reset and while idle, so the first
frame after start rises samples a settled input. After rst_n rises, two clock edges release the
internal reset, and start is taken two clock edges after it rises.

## Full-scale trim

The full scale is the input of the last transition (code 1022 to 1023), whose ideal place is
0.8 V - 1 LSB (1023 LSB, 0.79922 V). Its error includes the offset. The tester trims each part
once at 1.2 V and room temperature, and the chosen word is kept at every supply and
temperature.

1. Set trim to the word under test, hold start high and let one frame pass.
2. Apply a slow ramp from 1012 LSB (0.79063 V) to 1024 LSB (0.8 V) in steps of 1/8 LSB
   (0.098 mV), one conversion a step, taken at the middle of each step.
3. Count the codes below 1023. The last transition of this word lies at 1012 LSB plus 1/8 LSB
   times that count, and its full-scale error is that place less 1023 LSB.
4. Repeat for the 32 words and program the word whose error is smallest in magnitude. On a tie
   the lower word is taken.

tools/trim.tcl is this procedure (trim::pick), with its known-answer tests in
tests/test_trim.tcl. A code list that is longer or shorter than the ramp, or a code that is not
an integer, stops the procedure. A word whose last transition lies outside the ramp is placed at
the ramp's end, and the procedure stops only if that word is the one picked.

## Characteristics

Conditions are vdd 1.2 V, 27 C and vref 1.1 V at typ, and the corners slow_cold (ss, 1.08 V,
-40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), at trim word 16 unless a row
says otherwise. The worst corner column gives the corner farthest toward the limit. The source
column says what each figure comes from: the whole converter or a block on transistors with the
buffer's extracted core and the other blocks as schematics (extracted), a block schematic alone
(schematic), or the real-number model with its parameters from such block runs at the same
corner (model). Noise figures are estimates from .noise. CI 2a005d6 is the CI run of commit
2a005d6 on 2026-12-27, and sweeps is `make model-sweeps` on the sources of dcc7db6. Each row
names the row of the project's limits that judges it.

| Parameter | Row | Limit | Source | typ | Worst corner | Run |
| --- | --- | --- | --- | --- | --- | --- |
| Resolution | | 10 bits | design | 10 | | |
| Conversion rate | | 50 kS/s | design | 50 kS/s, 12 clocks of 600 kHz | | |
| Error at eight DC levels | dc_levels_typical, dc_levels_corners | <= 2 LSB at typ, <= 4 LSB at every corner | extracted | 0.11 LSB | 1.00 LSB, fast_hot | CI 2a005d6, adc_levels |
| Codes that fail to ascend | dc_levels_ascending | 0 | extracted | 0 | 0 | CI 2a005d6, adc_levels |
| Power, supply and reference | power | <= 20 uW at typ | extracted, with the kit-cell logic | 11.52 uW (10.60 analog, 0.92 logic) | | CI 2a005d6, adc_levels |
| SNDR, 4.9 kHz at -0.5 dBFS | sndr_worst_corner, sndr_typical_stretch | >= 56 dB at every corner, 59 dB at typ (stretch) | model | 59.84 dB (ENOB 9.65) | 59.01 dB (ENOB 9.51), fast_hot | CI 2a005d6, model_sine |
| SNDR, 159 Hz to 24.5 kHz | | | model | 59.60 to 59.86 dB | 58.81 dB at 24.5 kHz, fast_hot | sweeps |
| DNL, 10 mismatch seeds | | | model | within -0.25 to 0.25 LSB, no missing code | | sweeps |
| INL, 10 mismatch seeds | | | model | within -0.23 to 0.22 LSB | | sweeps |
| Model against transistors, eight levels | model_agreement | <= 1 LSB, met at the eight levels 16 to 1008; near full scale at fast_hot the model reads more than one code above the transistors, so the row is not met there | model and extracted | 0 LSB | 1 LSB, fast_hot | CI 2a005d6, adc_levels |
| Full-scale error after trim, 30 seeds | trim_full_scale | <= 1.5 LSB | model | 0.02 to 0.70 LSB | | CI 2a005d6, trim |
| Full-scale error at word 16, 30 seeds | trim_full_scale_before | printed | model | 0.16 to 6.44 LSB | | CI 2a005d6, trim |
| Trim step, adjacent words | trim_steps, trim_steps_largest | 0.77 to 1.29 mV | extracted | 1.029 to 1.032 mV | 1.029 to 1.035 mV | CI 2a005d6, trim_steps |
| Comparator input noise, rms | comparator_noise_stretch | <= 0.25 LSB (stretch) | schematic | 0.178 LSB | 0.229 LSB, fast_hot | CI 2a005d6, comparator_noise |
| Comparator offset, one sigma, 20 seeds | comparator_offset_sigma | <= 2.0 mV | schematic | 1.94 mV | | CI 2a005d6, comparator_offset |
| Comparator decision, 0.08 mV overdrive | comparator_decision | <= 100 ns | schematic | 15.4 ns | 34.4 ns, slow_cold | CI 2a005d6, comparator_noise |
| Reference noise on vdac, rms | reference_noise | <= 0.10 LSB, unmet | extracted | 0.126 LSB | 0.142 LSB, fast_hot | CI 2a005d6, refbuf_noise |
| Buffer phase margin, whole DAC on vdac | buffer_phase_margin | >= 55 deg | extracted | 73.3 deg | 69.2 deg, fast_hot | CI 2a005d6, refbuf_loop |
| Buffer settling, 1.2 us after the MSB transition | buffer_settling | <= 0.4 mV | extracted | 0.047 mV | 0.165 mV, slow_cold | CI 2a005d6, refbuf_step |
| Buffer settling, heaviest transition | buffer_settling_worst | <= 0.4 mV, unmet | extracted | 0.172 mV | 0.515 mV, slow_cold | CI 2a005d6, refbuf_step |
| Buffer start-up from 0 V | refbuf_startup | <= 20 us | extracted | 14.9 us | 18.3 us, slow_cold | CI 2a005d6, refbuf_startup |
| Buffer offset, one sigma, 20 seeds | buffer_offset_sigma | <= 1.5 mV | extracted | 0.91 mV | | CI 2a005d6, refbuf_offset |
| Input delay, signal-dependent part | tracking_delay_spread | <= 10 ns | schematic | 0.34 ns | 3.72 ns, slow_cold | CI 2a005d6, tracking |
| Supply rejection, vdd to vdac, 600 kHz / 1.2 MHz | supply_rejection | >= 20 dB, unmet | extracted | 5.13 / 2.69 dB | 4.12 / 2.12 dB, fast_hot | CI 2a005d6, supply_ripple |
| 600 kHz ripple on vdd for 0.25 LSB of error | | | extracted | 0.375 mV | 0.336 mV, fast_hot | CI 2a005d6, supply_ripple |
| In-situ comparator trip point, states of codes 16 to 1008 | trip_point_worst | within 0.2 mV, unmet | extracted | -0.38 to -0.56 mV | -0.53 to -0.87 mV, fast_hot | CI 2a005d6, adc_levels |
| Leakage drift of the top plate over a conversion | top_plate_drift | <= 0.078 mV, unmet | extracted | 0.008 mV | 0.555 mV, fast_hot | CI 2a005d6, top_plate |
| Logic setup slack, 5% derate | logic_setup_slack | >= 0 ns | routed logic | 0.415 ns, slow Liberty | | CI 2a005d6, logic_flow |
| Logic hold slack, 5% derate | logic_hold_slack | >= 0 ns | routed logic | 0.120 ns, fast Liberty | | CI 2a005d6, logic_flow |

## Curves

The output spectrum of the model at typ, from the model_sine run that `make plots` makes
(`tclsh scripts/datasheet_plots.tcl`), with the same parameters and seed as the CI bench.

![model spectrum](model_spectrum.png)

The transfer, DNL and INL of the model at typ with the mismatch of seed 1, from `make
model-sweeps`. The transitions are resolved to 1/8 LSB, the ramp's step.

![model linearity](model_linearity.png)

The loop gain and phase of the reference buffer at typ, extracted core, with every bottom plate
on vdac and the reservoir, from refbuf_loop run by `make plots`. The two trim-word ends lie on
top of each other.

![refbuf loop](refbuf_loop.png)

The drawn core of the reference buffer (146.6 um by 54.6 um).

![refbuf layout](refbuf_layout.png)

## Known limits

The supply must be quiet at the clock and its harmonics. The reference buffer passes supply
ripple above its loop's crossover with only 2 to 7 dB of rejection, so 600 kHz ripple on vdd
must stay below 0.3 mV for the error of top less hold to stay under 0.25 LSB at every corner.

The comparator's trip point in the converter, after sampling and with the plates in a code's
state, lies 0.38 to 0.56 mV below its trip point with its inputs held still at typ and 0.53 to
0.87 mV below at fast_hot, and depends on the code. At typ and slow_cold every level reads the
code of its centre. At fast_hot every level reads one code low, and near full scale, where the
top-plate leakage adds, more than one. The full-scale trim does not remove this offset. At 85 C
near full scale the top-plate switch leaks about 0.56 mV onto the top plate over a conversion,
a gain error that the trim at 27 C does not follow. The reference noise on vdac is 0.109 to
0.142 LSB rms against the project's budget of 0.10 LSB. The model carries it, and the SNDR rows
hold with it. The model decides at the comparator's offset with its inputs held still and
carries no top-plate leakage, so at fast_hot it reads the code of the input's centre where the
transistors read lower. There is no power-down mode and no bootstrapped input switch.
