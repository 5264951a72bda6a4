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
tests/test_trim.tcl. A word whose last transition lies outside the ramp, a code list that is
longer or shorter than the ramp, or a code that is not an integer stops the procedure.
