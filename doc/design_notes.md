# Design notes

Failures met while designing, each with its cause and fix.

## Input gate too slow near 0.6 V at slow_cold

The tracking bench gave a signal-dependent input delay of 18.9 ns at slow_cold with a 20 um
transmission gate at the MSB, against a limit of 10 ns. Near 0.6 V both devices of the gate
are weak at 1.08 V and -40 C, and the PMOS also carries its body effect. The gate was widened
to 60 um at the MSB (scaled with the plate), which gives 3.7 ns.

## Wide single fingers lose conduction

The first 60 um gate, drawn as one finger, gave 64 kOhm at 0.7 V and slow_cold where a 10 um
finger gave 1.4 kOhm, and the tracking delay rose to 126 ns. The kit's model does not scale
a single finger that wide (a 30 um PMOS finger carried 0.5% of the current of six 5 um
fingers at slow_cold, and a 16 um finger 74% of four 4 um fingers). Wide devices are split
into fingers of 5 um or less, and their junction areas follow the kit's formula for shared
diffusions. The comparator's input pair went from one 16 um finger to four.

## Comparator offset search stopped on the time step

After the input pair was split into fingers, one bisection trial of comparator_noise at
slow_cold, with the inputs within microvolts of the trip point, stopped with 'timestep too
small'. A shunt of 1e15 ohm on every node (the rshunt option) lets it run, and the figures at
the other corners did not move.

## Sample switch too weak at slow_cold

An NMOS-only top-plate switch of 2 um left top and hold 270 mV apart 3 us after a full-scale
step at slow_cold with vmid at 0.5 V. Tracking lifts the top plate to about 1.26 V, where the
NMOS, with its source at vmid and its body effect, barely conducts. A parallel PMOS on each
side and 4 um devices bring the difference under 5 uV.

## Comparator noise at fast_hot

With 55 fF integration capacitors and a tail of 0.5 um, the comparator's .noise estimate was
0.288 LSB at fast_hot, over the stretch goal of 0.25 LSB. Capacitors of 120 fF and a tail of
0.8 um give 0.231 LSB, at the cost of a 34 ns decision at slow_cold and 0.31 uW at typical.

## Comparator decisions wrong at reltol 1e-4

With the DAC on the inputs, inputs under 0.2 mV were decided wrongly at reltol 1e-4 (for
example -190 uV read as high). The comparator's benches run at reltol 1e-5, where the
decisions are monotonic, as they are at 1e-6.

## Reference buffer output stuck at 0 V

The first operating point of refbuf sat at 0 V. inp was on the mirror's diode side, which
makes the loop positive. inp now drives M2, on the output side of the mirror.

## Bias mirrors copied three times their ratio

Sinks of 2 um length copied about three times their ratio (M7 gave 13 uA in place of 4 uA),
because in weak inversion they ran at a higher drain voltage than the diode. The sinks are
now 4 um long, the bias diode sits nearer moderate inversion, and M7 was resized.

## Wide single PMOS finger in the second stage

A single 53 um finger for M6 showed a threshold of 0.66 V against 0.44 V for fingers of
10 um or less. That pulled the first stage's output down and put M2 in triode at slow_cold.
M6 is drawn as eight fingers.

## Reference noise over its budget

The first cut put 176 uV rms (0.23 LSB) on vdac, from 2 um2 input devices and 0.3 uA
branches. Input devices of four times the area and a tail of 1.4 uA in place of 0.6 uA bring
it to 114 uV (0.146 LSB) at typical, still over the 0.10 LSB budget. About half of it is
flicker noise integrated from 1 Hz, the rest is the buffer's thermal noise over its 0.5 MHz
loop bandwidth, and the ladder contributes about 29 uV. This is the first recorded attempt on
the reference_noise row.

## Input pair headroom at slow_cold

The larger input devices left M1 exactly 100 mV of headroom at slow_cold. Wider mirror
devices and narrower input devices give 116 to 125 mV.

## Slow loop-gain bench

refbuf_loop took 21 s a corner, because each ac analysis repeated an operating point whose
direct Newton iteration always fails before gmin stepping. The bench now runs one ac analysis
a trim word with noopiter and changes the word with alter.

## Settling figure depends on the maximum time step

refbuf_step gave 0.147 mV with a 100 ns maximum step and 0.11 mV with 200 ns. The bench keeps
100 ns, the more pessimistic, and places breakpoints on the measurement times. The transient
with the KLU solver ran for over 10 minutes and was stopped, so the bench uses the default
sparse solver.

## Whole-converter run too slow for its budget

One ngspice run of the nine frames of adc_levels (reset, the first frame and eight levels)
was estimated at about 55 CPU-minutes a corner, against a budget of 15 minutes. The time goes
into device evaluation: about 21 ms an iteration, most of it the PSP model of the 1868
transistors of the logic's kit cells, which switch at every clock edge. A maximum step of
100 ns saves about 30% over none; the KLU solver was slower than the default. The bench now
runs four ngspice runs of three frames each in parallel, one thread each. Each run starts
from reset and its first frame converts the level visited before its two counted levels, so
every level keeps its predecessor of the order 16, 1008, 158, 866, 299, 725, 441, 583, and
run 0's first frame is the first frame after reset.

## Whole-converter run stops on the time step after clock edges (kit-cell logic)

No run of adc_levels has yet reached its end. Every run stops with 'timestep too small' a
little after a clock edge, mostly during the conversion of its first frame (14 to 30 us of
72 us), once at 5 us, when the reset synchroniser is released. The node that ngspice names
changes from run to run (the bias node, vref, vin, clk, rst_n, start, b7, a node of the
buffer): it is the node that failed the convergence test once the step had been cut to
1e-19 s, and it does not point at the cause. The bias
node was still to a microvolt there, and a 1 pF capacitor on it stopped at the same instant.
A run that wrote every node showed its last accepted point on the breakpoint at the start of a
clock edge, with no node moving fast; from there every step, down to 1e-19 s, failed to
converge. The cause is not found. The attempts, each a four-way run at typical unless it says
otherwise, with the times at which its runs stopped:

| Change from the bench's options (gear, reltol 1e-4, rshunt 1e12) | Stops |
| --- | --- |
| none | 17.5 to 18.3 us; the first single run at 25 us |
| 1 pF on the bias node | the same instant |
| vntol 50 uV, abstol 10 pA | 18.3, 16.7, 18.3, 22.5 us |
| vntol 100 uV, abstol 100 pA | 18.3, 15.8, 19.2, 16.7 us |
| cshunt 0.1 fF | 18.3, 27.5, 18.3, 18.3 us |
| rshunt 1e11, vntol 50 uV, abstol 10 pA (passed 18.6 us on run 0 alone) | 18.3 and 18.3 us; one ended with no stop in its log, which was not kept, and one was ended unfinished |
| the same with KLU, the set that logic_spice needs | 5.0 and 5.0 us, the other two ended unfinished |
| cshunt 0.1 fF, trtol 1 (passed 18.4 us on run 0 alone) | 20.8, 24.2, 20.8 us, one ended unfinished |
| rshunt 1e11, vntol 50 uV, abstol 10 pA, trtol 1 | 21.7, 5.0, 21.7, 19.2 us |
| reltol 1e-3, cshunt 0.1 fF | 14.2, 20.0, 16.7, 15.0 us |
| reltol 1e-3, cshunt 0.1 fF, trtol 1 | 16.7, 15.0, 16.7 us, one ended unfinished |
| no rshunt | 18.3, 16.7, 17.5, 16.7 us |
| the logic synthesised without its tie cell | 15.0, 18.3, 18.3, 17.5 us |

On run 0 alone, to 18.6 us, with cshunt 0.1 fF: KLU stopped at 5.0 us, trapezoidal
integration at 11.7 us (0.6 ns into the edge), gmin 1e-10, 100 iterations a step and pivtol
1e-18 at 18.3 us, pivrel 0.1 at 17.5 us, and 5 ns clock edges at 14.2 us. A shortened copy
with ideal resistors in place of the ladder's 1111 rppd units stopped at 5.0 us in 75 s, and
served to try changes fast: cap_cmim without its 55 mOhm series resistor still stopped there,
and so did a clock made by squaring a sine with two kit inverters, which sets no breakpoints
(at 2.9 us, while the first inverter switched). Leaving out the buffer, the sample switch or
the DAC and its switches, reltol 1e-3, abstol 100 pA with vntol 100 uV, or no rshunt let that
edge pass; the last three then stopped later in whole runs (above). A small deck of the kit's
clock buffer and 22 flip-flops ran 40 us without a stop. The CI run of the bench's own options at
all three corners stopped between 16.7 and 30 us in every run. The cause is still not found.

The whole-converter runs now co-simulate the logic's rtl instead. rtl/sar_logic.sv is compiled
by Icarus and runs inside ngspice through d_cosim, wrapped as a subcircuit with sar_logic's
ports (benches/sar_logic_cosim.spice), so the top level is unchanged. A kit buffer loads each
net that the logic reads (clk, rst_n, start, cmp, rdy) and feeds an adc_bridge, and each output
of the rtl drives its net through a dac_bridge and a kit buffer, so the blocks see real edges
and real drive. With this the first run of adc_levels at typ finished all of its three frames
in about 13 min a run, four runs sharing the cores with three other simulations. Three traps
were met on the way. Icarus needs a timescale in the compiled source, or every output of
d_cosim stays at 0, so the Makefile compiles benches/timescale.v ahead of the rtl. The
instance's nets map to the module's ports in declaration order, a vector's msb first. An
adc_bridge with in_low below in_high passes an unknown state while its input crosses the band,
which Verilog takes as a second rising edge (0 to x to 1), so the rdy-clocked registers
advanced twice and bit 8 was skipped at mid-scale inputs. Every adc_bridge has one threshold,
vdd/2.

The kit-cell netlist stays verified at transistor level in two places. logic_spice runs it
alone over one frame at every corner and checks its outputs. At typ, where power is judged,
adc_levels runs it alone once more after each whole-converter run, driven by the cmp and rdy
edges that the comparator gave in that run (each crossing redrawn as a 1 ns edge through 100 Ohm), and adds its supply power
over the same frame to the converter's. Power is taken over the first whole frame of each of
the four runs (10 to 30 us), because the kit-cell logic alone runs at about 10 s of CPU a
microsecond and a later window would double its share of the CI time. The kit buffers at the boundary of the
co-simulated logic draw from vdd in the whole-converter run as well, so the logic's output
stage is counted twice in power_uw, which errs high. In the first CI run the logic alone also
ran at slow_cold and fast_hot. At fast_hot it finished (3.16 uW for the logic, 15.07 uW in
all), but at slow_cold three of its four runs stopped on the time step (the stop below), and
signoff voided that corner's whole-converter figures with them, although they had been printed
(worst error 0.984 LSB, no descents). The logic alone now runs at typ only, and the other
corners print the analog part of the power alone.

## Whole-converter run simulated twice

The logs of the first four-way run held two transient solutions each: ngspice in batch mode
ran the deck's .tran line again after its .control block, which doubled the run time. The
deck now starts its transient inside .control and has no .tran line, as refbuf_step does.
The other benches in the signoff configuration start their analyses inside .control too;
logic_spice has a .tran line and no .control block, so it also runs once.

## Ladder units and run time

The trim string was first drawn as 1067 rppd units of 1 um by 3.7 um (1020.6 Ohm at typical)
and the vmid string as 44 units. Each rppd is an OSDI instance of r3_cmc, and the 1111
instances doubled the run time of every deck that carries the ladder: the whole-converter run
took 4.5 min with ideal resistors and 9.5 min with the unit ladder, on the same deck and corner.

The parts of the trim string outside the 31 tap units are now long units: 40 units of
75.21 um below t0 (19 tap units each) and 6 units of 182.475 um above t31 (46 tap units each),
all 1 um wide like the tap units. The ladder has 121 instances. The vmid string keeps its 44
units, which cost about 2 s of refbuf_step.

A long unit is not exactly k short units. rppd has an end resistance of 35 Ohm um / w per end,
which does not scale with length, is not part of the res corners, and has its own temperature
coefficient (-950 ppm/K against +170 ppm/K for the sheet). Fitted from single units, a 1 um
unit has 70.0 Ohm of ends and 256.9 Ohm/um of body at typical, 74.5 Ohm and 279.9 Ohm/um at
slow_cold, and 66.1 Ohm and 233.8 Ohm/um at fast_hot, so the ends move by -2.4% and +3.8%
against the body. A tap unit carries 6.9% of its resistance in its ends, a long unit under
0.4%. With 20 and 7 long units the ladder alone moved t16 by +0.013 LSB at slow_cold and
-0.022 LSB at fast_hot. The chosen counts put the ends below and above t16 (40 + 16 and 15 + 6)
in the 776:291 ratio of the resistance, so the ladder alone reads t16 0.0005 LSB low at all
three corners, as the unit string did. The other taps move by up to 0.05 LSB, and the trim step
is 1.029 to 1.033 mV.

trim_steps prints tap16_error_lsb, held by an own row to 0.5 LSB at every corner. It read
-0.032, -0.008 and -0.035 LSB at typ, slow_cold and fast_hot (schematic, development runs of
trim_steps from the committed cells), within 0.0001 LSB of the unit string; most of it is
about 0.12 nA of trim_mux leakage drawn from t16. The full scale of word 16 moves by -0.155 mV
at slow_cold and +0.152 mV at fast_hot against typ with either ladder, which is the buffer's
offset. On one thread at typ, refbuf_step fell from 126 to 129 s to 77 to 82 s and trim_steps
from 23 to 29 s to 19 to 20 s.

## rdy ahead of cmp at the SAR registers

rdy followed q by three gates, 0.16 ns at fast_hot and 0.30 ns at typ, while cmp reaches the
rdy-clocked registers through a mux2 and an or2 and must then meet setup, so a decision that
differed from the one before could be missed. Two inverters of 0.3 um by 1.5 um now sit between
the hit detection and the rdy driver. They hold rdy 1.91 ns behind q at fast_hot, 2.12 ns at
typ and 2.48 ns at slow_cold (comparator_noise, schematic). Inverters 1 um long gave 1.06 ns at
fast_hot, too close to the 1 ns minimum. The decision time rose by about 2 ns and the energy per
firing by 0.05 pJ at typ. comparator_noise measures the delay with the logic's own input cells
on q and rdy (eight mux2, an o21ai and a nor2b on q, a buf_4 on rdy), which raised its run time
from 31 s to 90 s at typ. A lighter load of one cell of each kind and 20 fF for the rest moved
the offset search at vmid 0.4 V from 0.017 to 0.285 mV, so every cell is kept. logic_spice moves
cmp only 1 ns ahead of rdy; with cmp 1 ns after rdy instead, d9 read wrong after the first rdy.

## Slow logic bench

The one-frame run of the kit-cell logic took over 4 minutes at typ. Its .tran 10n capped the
step at 10 ns, every clock or control edge costs about 50 time points, and each point takes
several evaluations of 1868 PSP transistors at about 10 ms each (95% of the time). A 100 ns
maximum step and a lead-in one cycle shorter bring it to 260 s. reltol 1e-3 or trtol 20 halve
the points but stop on the time step at a clock edge.

## Kit-cell logic alone stops on the time step

With its own options, logic_spice stops with 'timestep too small' at the start of a clock edge
at slow_cold (21.87 us) and fast_hot (28.53 us), while typ runs the whole frame with no failed
check. The same stop came with a 10 ns maximum step (25.20 us at slow_cold), with the sparse
solver in place of KLU (1.87 us) and with smooth sources that set no breakpoints (1.81 us, on a
flat stretch 54 ns before a clock edge). This is the stop that halted the whole converter with
the kit-cell logic, and its cause is not found. logic_spice_failures is open in signoff/pending
at those two corners.
The frame now runs as segments (section "Kit-cell logic alone run as segments").

## Top plate below vss after sampling

The first whole-converter run with the co-simulated logic (adc_levels at typ, schematic, before
the fix below) read 17 for code 16, 1005 for 1008, 159 for 158, 865 for 866 and 300 for 299,
with the top plate down to -244 mV and vdac down to 0.60 V. Near full scale the top plate's
final value after the MSB trial is only 10 to 40 mV above vss, and the MSB trial draws about
1.2 pC from vdac while the other plates fall. The MSB plate, floating between its switches,
followed the top plate down to 0.18 V, vdac dipped, and the junctions on the top plate
conducted.

A 9.8 pF reservoir on vdac and a four times wider MSB vdac switch alone still gave -273 mV in
top_plate at typ, with the MSB plate at 0.18 V. The MSB's own delay chain was slowed by its
20 um vin-gate drivers on late1, so its vdac switch closed about 4 ns after the vss switches of
the small bits. late1 now drives a minimum inverter in every bit, and the vss switches close on
their own enable two stages after the vdac switches (they still open at once on trk). That left
-37 mV at typ and -104 mV at slow_cold for 0.8 V at trim word 0, because at slow_cold the 16 um
PMOS, with 0.78 V of gate drive, could not follow plates that fell within 2 ns. A slower
pull-up on the vss switch gate (0.3/3 um) still gave -80 mV. vss switches of units*1n (0.5 um
at the MSB), which let the plates fall over about 10 ns, give -16 mV at slow_cold and -26 mV at
fast_hot. A 5 pF reservoir gave -30 and -45 mV, so 9.8 pF is kept. The top-plate rows hold the
lowest top plate to -50 mV and the highest to vdd + 50 mV at every corner.

## Reference buffer with the reservoir

With R8 gm6 at its new target (CL + Cc)/Cc = 6 (M8 12 um), buffer_settling_worst was 0.56 mV
at typ. After the MSB kick (vdac at 0.69 V) vdac overshot by 37 mV, because R8 Cc, about
190 ns, delays the Miller feedback. A smaller Cc (2.2 pF, unity gain at 0.70 MHz) and a larger
tail (2.1 uA) each raised the overshoot to about 64 mV. R8 at 0.5 to 0.8 of the target cut it
to about 8 mV. M8 of 15 um left 0.389 mV at slow_cold and 0.30 mV at fast_hot. M8 of 17 um
with a tail of 1.8 uA gives 0.114 mV at worst, with a phase margin of 76 to 83 degrees. The
nulling-resistor row now holds the ratio of R8 gm6 to (CL + Cc)/Cc, with CL measured from the
load current on vdac, to 0.5 to 2, which is the old range of 1.5 to 6 about a target of 3. The
ratio reads 0.58 to 0.83 at the corners.

## Offset of the converter

With the fixes above, adc_levels at typ (schematic) read every level within 1 LSB, but five of
the twelve conversions read one code high (16 as 17 twice, 158 as 159, 866 as 867 twice) while
the input at sampling sat 0.1 LSB above each code centre. The top plate less the hold node
before each firing shows why. After the last decision it sits 0.75 to 1.0 mV below the value
that the DAC and the sampled input give, except at code 1008, and the comparator in the
converter trips between -0.4 and -1.2 mV of top less hold, not at the 0.05 mV that
comparator_noise finds with its inputs held still. Both terms are under 1.5 LSB and partly
cancel. top_plate at fast_hot showed top less hold drifting 0.77 mV over decisions 3 to 8 near
full scale, the same at reltol 1e-5. Sub-threshold leakage of the top plate's sample-switch NMOS
while the top plate sits near vss at 85 C is the likely part of it, since the hold switch has no
voltage across it. Neither cause is confirmed or mended yet. (Later traced: the first term was
the bench's shunts on the DAC's inner nodes, section "Shunts on the DAC's inner nodes drained
the top plate".)

The sampled input also sits 0.09 mV above the source (0.11 LSB). The vdac switches, now 33 um
in all, leak about 90 nA from vdac into the bottom plates while they track, and that current
returns through the 1 kOhm source. The error of a conversion is taken against the input node
at sampling, so it does not enter the figures.

## Buffer settling at ff with wcs passives

The crossings run (doc/crossings.md) found refbuf_step's MSB error at 0.46 mV in ff at 85 C
with wcs passives, against 0.4 mV, while fast_hot read 0.03 mV. The MSB kick left vdac 7.7 mV
high 0.2 us after the transition, and the error then fell with the loop's time constant of about
0.33 us, so 1.2 us was not enough once the larger wcs capacitors met the fast corner's tail
current. A tail of 3.8 um in place of 3 um (about 2.3 uA) raises the loop bandwidth by a fifth
and brought the error there to 0.05 mV (schematic). The case is listed under crossings in
signoff/pending until that corner is part of the locked limits.

## Buffer offset under mismatch

refbuf_offset reads vdac less vtap at word 16 from one operating point, and its row takes the
sigma of 20 fixed-seed samples. With the first drawn buffer it read 1.33 mV over seeds 1 to 20
but 1.65 mV over seeds 1 to 100, above the 1.5 mV budget, so the 20-seed row passed only by the
draw. A linear fit of the 100 offsets on the devices' drawn parameters gave 0.83 and 0.82 mV
from the input devices and 0.68 and 0.62 mV from the mirror. A threshold step in M3 or M4
moves vdac by 1.8 times its size, because in weak inversion the mirror has 1.8 times the gm of
the input pair. Input devices of twice the width (48 um2 each) and a mirror of twice the width
(96 um2 each) bring it to 1.13 mV over 100 seeds. A mirror four times longer read 0.96 mV, but
its pole took the phase margin to 64 degrees at fast_hot and left 0.45 mV of settling error at
ff with wcs passives, so the wider mirror was taken. On the schematic the phase margin is then
73.5, 78.8 and 69.3 degrees at typ, slow_cold and fast_hot, the input pair keeps 124 mV at
slow_cold, and start-up takes 18.3 us at slow_cold.

## Comparator offset under mismatch

comparator_offset reads the signed offset at the top plate with the DAC and hold capacitor on
the comparator's inputs. Over seeds 1 to 20 its sigma is 1.94 mV against the 2.0 mV budget
(schematic, 22 s a sample). The input pair was sized for about 1.4 mV, and the rest comes from
the latch and the two sample switches.

## Edge counts in logic_spice

At ff with 85 C and 1.08 V logic_spice reported six failed checks, each of the form 'trk rises
1 times, not 1'. The count was a mean times a length, which came out a rounding step away from
1, and the check compared it exactly. It now allows half a count either way.

## Reference start-up

refbuf_startup ramps vdd, vref and the bias current from 0 V over 10 us. Every node starts at
0 V, with no operating point and no .nodeset, and the DAC with its switches and the reservoir
sits on vdac. The buffer does not act until vdd is near 0.65 V. While vdd is still rising it
overshoots vtap by up to 0.2 V, and it follows vtap from about 11 us. From then on vtap sets the
time: it rises through the ladder and the mux into the 5 pF hold capacitor with a time constant
of 1.4 us at typ and 1.7 us at slow_cold, and the buffer trails it by about 0.26 us. A 20 ns
maximum step with reltol 1e-5 moved the figure by 1 ns. The bench prints startup_us only if vdac
ends within 1 mV of vtap and vtap within 10 mV of its tap, and a copy with no bias current
printed none. vmid was 0.18 V at 24 us at typ: its string and 50 pF decoupling have a time
constant near 40 us, which no row covers, so the converter needs a few hundred microseconds
after power-up before its first conversion.

## Mismatch in the kit's models

With samples, signoff loads the mismatch sections of the kit's corner libraries and sets the
seed to the sample number. Every instance draws its own values, while copies made with m share
one draw. The rppd mismatch multipliers are drawn about 1 rather than 0, so in each of four
seeds the mean of 40 equal units sat 0.3 to 0.7% above nominal. Rows that take sigma about the
mean do not see this.

## Reference buffer layout

The refbuf core is drawn by scripts/refbuf_layout.tcl from the kit's Magic generators. One
substrate ring on vss holds the NMOS devices: the input pair as a column of ten units (dummy,
ABBA ABBA, dummy), then MB, M5, M7 and M9. M3, M4 and M6 share an n-well tied to vdd, and M8 and
M10 share one tied to the output. Drains rise on Metal2 to a bus above each gate contact, and
sources fall to their ring. The nets meet on Metal4 trunks between the rows, reached by Metal3
risers, and the script stops if two risers of different nets share a track. The script also
extracts the flattened cell with capacitance only, and a second script names the extracted
devices after the schematic, so that the benches can probe them. Both configurations sign off
on that netlist, which signoff matches against the schematic.

## Miller capacitor and second stage redrawn for the generators

The kit's Magic generator draws a cap_cmim of at most 30 um a side, so the 46 um Miller
capacitor became four 23 um units of the same area. M6's eleven fingers of 4.818 um are off the
5 nm grid and are drawn 4.82 um wide (53.02 um in all), inside LVS's 1% tolerance. Each side of
the input pair is one device of four fingers in the schematic, and the estimated wire loads were
removed. On the schematic at typ the phase margin moved from 79.3 to 79.8 degrees and the
settling errors from 0.021 to 0.032 mV (MSB) and from 0.027 to 0.015 mV (heaviest).

## Metal2 on the dummies and beside M6's drain pin

The first DRC run found four Metal2 areas of 0.138 um2 on the dummies' contact strips, against a
minimum of 0.144 um2 (M2.d), and a Metal2 space of 0.14 um where a drain pin sat between two of
M6's fingers (M2.b). The dummies' strips were widened to 0.3 um, and every drain pin now sits over
a drain strip. Since the input units are 1.5 um wide, the dummies' strips meet the minimum area
without the widening.

## Layout drawn over the previous run

The second run of the layout script loaded the refbuf.mag that the first run had saved and drew
on top of it. inp and inn then carried two labels each, and LVS reported them open. The script
now deletes its earlier outputs before it draws.

## Undrawn cells in the analog configuration

The analog configuration first listed ladder, trim_mux, dac, bit_switch and sample_switch
without layouts, so that refbuf_loop could run there. DRC and LVS passed, but the phase-margin
row failed because those cells had no layout. The configuration now runs refbuf_core_loop, in
which the DAC's units, its vdac switches (with the vin gates and vss switches off) and the
reservoir are kit devices of the same sizes. The tap comes from a source through 75 kOhm, and
the top plate is held at vmid through 850 kOhm and the 50 pF decoupling. At typ it sees
15.89 pF on vdac against 16.20 pF in refbuf_loop.

## Device probes on the extracted buffer

Magic numbers the devices that it extracts, so refbuf_loop's probes of M1 to M9 and of the
Miller capacitor failed on the extracted netlist. The naming script merges the fingers and units
of each schematic device into one instance of its name, with widths, junction areas and
perimeters summed and ng set to the number of pieces. It keeps the two shorted dummies and every
parasitic capacitor, sorted because Magic lists them in no fixed order. It reads the layout
script's extraction of the Magic database, which gave 159 fF of wiring capacitance against
156 fF from signoff's extraction of the GDS.

## Layout fault stopped its own build

With M8 and M10 drawn in the vdd well, the naming script found no device for M8 and the fault's
build failed, which signoff does not count as a catch. The fault's build now remakes the GDS
alone, and LVS reports vdd and out shorted.

## Layout rules measured by the project

scripts/layout_rules.py measures latch-up rule LU.b and the wide-metal spacing rules on the
flattened layout of a block, beside the kit's KLayout deck, which is the sign-off DRC. The
layers are those of the layer table of the SG13G2 layout rules (section 2). P-well, N+ active
and the substrate tie are derived as the kit's deck derives them, except that a tie must be
contacted. Every part of N+ active outside an n-well must lie within 20 um of a contacted P+ tap
outside any n-well (section 7.2). The tie zone is the Minkowski sum of the ties with a
256-sided polygon inscribed in the circle, so the check errs by at most 2 nm on the strict side,
and the farthest distance is found by bisection to 5 nm.

| Figure | Kit rule | Layer | Line wider than | Parallel run above | Space at least |
| --- | --- | --- | --- | --- | --- |
| metal1_wide_space | M1.e | Metal1 | 0.30 um | 1 um | 0.22 um |
| metal1_wide_10um_space | M1.f | Metal1 | 10 um | 10 um | 0.60 um |
| metalN_wide_space | Mn.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| metalN_wide_10um_space | Mn.f | Metal2 to Metal5 | 10 um | 10 um | 0.60 um |
| topmetal2_wide_space | TM2.bR | TopMetal2 outside IND | 5 um | 50 um | 5 um |

A wide line is what survives shrinking and regrowing by half the width, so a line exactly at
the width is not wide. The space is measured between all metal of the layer and its wide lines,
over a projection above the run, as in the kit's deck. The script exits 2 for a missing or
unreadable file, for no single top cell, for a cell without Activ or Metal1, for N+ active with
no contacted tie, and for any crash. TopMetal1 has no wide-spacing rule in the kit and is not
checked, and fill shapes are left out as in the kit's rules.

## LU.b in the kit's deck is looser than the specification

The kit's deck grows the ties by 20 um in 0.5 um octagonal steps and flags only N+ shapes that do
not touch that zone at all, and it counts a P+ tap without a contact as a tie. An N+ area 1 um
wide whose far edge lies 21 um from the tie passes the kit's deck, and so does an N+ area whose
only nearby tap has no contact. The project's script fails both. On the wide-metal rules the two
agreed on all 20 test layouts.

## A crash read as a violation

The first version of the layout-rule script called a method that the klayout module does not
have. Python's exit status for the uncaught exception was 1, the script's own code for a
violated rule. Every exception now ends with status 2 (undecided).

## LU.b on a partial layout

A draft buffer layout with guard rings and no transistors had no N+ active outside its n-well,
so LU.b had nothing to measure and passed. The script prints the N+ area and the number of ties
beside the verdict, so that an empty pass can be seen.

## Device-naming script ported to Tcl

The Tcl port of the script that names the extracted devices at first differed from the first
version on a drain perimeter written as "054", which a conditional expr returned as raw text and
Tcl then read as octal 44. Every value is now parsed through one scan-based routine, and about
1,600 altered extraction netlists gave the same output or failed in both. The first version also
accepted an extraction cut off inside its capacitor list and wrote a netlist with parasitics
missing, so the layout script has Magic close the extraction with .ends, and the naming script
refuses a file without it. Magic crashes when HOME is unset, so the build needs HOME set, even
to an empty folder.

## Comparator offset search stopped on one seed

Over seeds 1 to 100, comparator_offset stopped with 'timestep too small' at the sampling edge in
two samples (21 and 99) when the deck sampled until 60 ns and fired at 0.2 us. With the timing of
comparator_noise (sampling until 0.1 us, firing at 0.3 us) seed 21 runs through. Over the 98
samples that ran, the sigma was 1.49 mV, against 1.94 mV over seeds 1 to 20.

## Reference noise, later attempts

The first attempt on reference_noise is recorded above. Four more, each with refbuf_noise on the
schematic at typ unless it says otherwise:

| Attempt | Change | noise_lsb |
| --- | --- | --- |
| 2 | tail 3.8 um (2.3 uA) alone | 0.136 (0.135 before) |
| 3 | Miller capacitor doubled to 6.4 pF, tail doubled, M8 doubled to keep R8 gm6 on its target | 0.113 |
| 4 | as 3, with input devices of twice the width and 9.8 pF on vtap in place of 5 pF | 0.098, 0.113 at fast_hot, 0.084 at slow_cold |
| 5 | input devices and mirror of twice the width, tail 3.8 um (taken for offset and settling) | 0.125, 0.142 at fast_hot, 0.109 at slow_cold |

A higher tail alone does nothing, because the noise bandwidth grows with gm1 while the density
falls with it, so the buffer's thermal noise is set by kT/Cc with a factor for the mirror. The
white density on vdac (73 to 104 nV per root hertz) dominates the flicker noise once the input
devices are larger. Attempt 4 meets the budget at typ alone, costs 2.2 uW and about 5,000 um2 of
capacitor, and drops rz_gm6_ratio to 0.496 at fast_hot, below its 0.5 limit, so it was not
taken. Meeting 0.10 LSB at fast_hot would need a Miller capacitor near three times the present
one with the tail and M8 scaled to match. The row stays unmet in signoff/pending with the figures
of attempt 5.

## Kit-cell logic alone stopped at typ

After the buffer was redrawn, one of the four kit-cell logic runs of adc_levels at typ (run 1)
stopped with 'timestep too small' at 13.33 us, on a clock edge, and CI failed on dc_levels and
power. The other three ran to the end, and the stop is the one of logic_spice at slow_cold and
fast_hot (section "Kit-cell logic alone stops on the time step"), met now on new comparator
edges. Rerun by hand with single changes to its options, run 1 stopped at the same instant
with gmin 1e-10 or gear of order 2, at 15.8 us with reltol 1e-5 and at 23.3 us with trapezoidal
integration, and ran to the end with a 20 ns maximum step or with vntol 1e-6 and abstol 1e-12.
The same changes made other runs stop: with vntol 1e-6 runs 2 and 3 stopped at 5.0 us, with
the 20 ns step runs 0 and 3. The supply current of the runs that ended agreed within 1%
(0.761 to 0.769 uA). A 1e8 Ohm shunt on every node also ran through but drew 17 uA through the
shunts, so it cannot give the power. adc_levels now reruns a stopped logic run with the next of
a fixed list of option sets (the 20 ns step, then the tighter tolerances, then trapezoidal
integration), prints which set each run took, and fails if a run stops with all of them.

## Model input held between steps

The model's driver moves a sine input in 20 ns steps while the converter tracks, and the model
first took the value of the last step at its sampling instant. At 4.9 kHz and -0.5 dBFS the
input moves up to 0.23 mV in 20 ns, so samples sat up to 0.3 LSB late, which a comparison of
the sampled value with the sine at the sampling instant showed. The model now extrapolates
from the last two steps when they lie less than 100 ns apart, and holds a DC level that was
set longer ago. tests/test_model.tcl checks a sample taken 1 us early against the sine at that
instant, within 2 uV.

## Tracking comparison stepped and rang

The first run of tracking_model gave its transient a 2 ns print step, which ngspice also takes
as the largest time step, and had not ended after 25 minutes over its 315 us. With a 50 ns
largest step it ran in about 2 minutes, but the samples of the input network then differed
from the model's by up to 3.9 LSB with no pattern. A waveform around the first sample showed
vin and the bottom plates ringing by 3 mV from one time point to the next, the trapezoidal
rule's ringing on the 1 kOhm source and the plates. The deck now integrates with gear, as the
whole-converter deck does.

## Constraint of rdy as a range

logic_flow first gave rdy a source latency from 1 ns to 100 ns after clk, the comparator's
fastest and slowest decisions. The timer then set the 100 ns latency against the 1 ns one on
paths launched and captured by rdy alone and reported -98 ns of setup slack, a pessimism from
the common part of the clock path that it does not remove for a source latency. rdy is now
timed at the single latency of 1 ns, which is the tight case for hold and removal, while its
crossings with clk keep about half a period at any decision time.

## Model fault that stopped a block run

The first model-moving fault was a dac generator whose unit loop starts at 1, so every bit is
one unit short and b0 and the dummy have none. In the CI run of dcc7db6, model_sine under it
read 48.4 dB at typ and 48.5 dB at fast_hot, but at slow_cold the comparator's noise block run
stopped with 'timestep too small' during its bisection (node qbstack of the comparator), so the
row gave no value there and signoff counted the fault as not caught. Rerun by hand, the same
deck ran to its end with a largest time step of 5 ns in place of 50 ns, and also with abstol
1e-13 and vntol 1e-7, while maxord 2 stopped at the same instant. The stalled trial had also
thrown the bisection off, to an offset of -2.19 mV where the completed runs found -0.017 mV.
The model's noise deck now takes the 5 ns step, which leaves its figures at the nominal corners
unchanged (model_sine at slow_cold 60.48 dB before and after), and under the fault model_sine
read 48.41 dB at slow_cold. comparator_noise and comparator_offset, which bisect the same way
with 50 ns, were left as they are, and their runs have not stopped so far. The CI run of
3a85ffa listed this fault as a miss while the deck was unmended.

A second fault takes the vin gate of every bit switch at the kit's minimum width in place of
its scaling with the plate (0.15 um in place of 60 um at the MSB). Run outside CI on a copy, it
moved the tracking delay at slow_cold from 7 to 11 ns to between 15 ns and 1.7 us over the input
range, and model_sine read 35.5 dB at slow_cold, 58.5 dB at typ and 58.9 dB at fast_hot.

## Model against the transistors

adc_levels reads every level one code high at typ and slow_cold and most of them at fast_hot,
from the converter offset of about +0.4 LSB (section "Offset of the converter"), while the
model, whose comparator offset comes from the comparator with its inputs held still, reads the
code of each centre. model_difference_lsb is therefore 1 at every corner, at the limit of
model_agreement. No block run yet carries the part of the offset that appears only in the
whole converter, so the model cannot take it, and a noise draw of the model that lands one code
low on any level would read 2. The offset was later traced to the bench's shunts (section
"Shunts on the DAC's inner nodes drained the top plate").

## Trim word against its noiseless error

The trim procedure reads codes with the model's noise on, as a tester reads them, and its
estimate of the last transition carries that noise. At sample 13 of the CI run it picked word
15 with a noiseless error of 0.69 LSB, where word 16 had 0.66 LSB. Both lie well inside the
1.5 LSB limit; the procedure's tests hold it to the rule it states on noiseless code lists.

## Whole-converter run time and tolerance

Run 0 of adc_levels at typ (levels 16, 16 and 1008, extracted buffer) was profiled outside CI,
each variant on one thread of this machine while other simulations shared its cores, so the
counts of time points are compared and not the seconds.

| Variant (first 30 us unless stated) | time points | iterations |
| --- | --- | --- |
| the deck as it was (reltol 1e-4) | 10976 | 36742 |
| dac units without the kit model's 55 mOhm series resistor | 10719 | 35897 |
| refbuf as its schematic in place of the extracted core | 14616 | 47812 |
| the deck as it was, whole run of 74 us | 34305 | 114867 |

About 90% of the points lie within 40 ns of a firing edge and 20 ns of a falling clock edge
during the conversion (some 650 points a bit), where the step falls to a few picoseconds while the
comparator, the switch drivers and the kit buffers at the logic's boundary switch. Over the
first 17.6 us, trtol (1 or 20), itl4 (30 or 100) and 1 ns edges on the logic's bridges left the
4569 time points exactly as they were, while reltol 1e-3 halved them, reltol 1e-5 doubled them
(8832) and chgtol 1e-13 halved them (2409). The step is set by the truncation error of the
devices' small charges against chgtol, not by trtol.

The tolerances were then compared over the whole of run 0 (design review R21), reading top less
hold 1 ns before each of the 30 firings and the three codes, against a run at reltol 1e-5 and
chgtol 1e-16:

| Options | time points | top less hold against reltol 1e-5, chgtol 1e-16 | codes |
| --- | --- | --- | --- |
| reltol 1e-5, chgtol 1e-16 | 170739 | | 17, 17, 1009 |
| reltol 1e-4, chgtol 1e-14 (the deck as it was) | 34305 | within 0.048 mV | 17, 17, 1009 |
| reltol 1e-5, chgtol 1e-13 | 36040 | within 0.030 mV | 17, 17, 1009 |
| reltol 1e-5, chgtol 1e-12 | 17282 | within 0.075 mV | 17, 17, 1009 |

No code moves between the tolerances, and the supply currents agree within 0.01%. The offset of
the converter is therefore not numerical: before the LSB firing of level 16 top less hold reads
-0.74 mV where the DAC and the sampled input give +0.29 mV, and the same shift of about -0.9 mV
stands before the later firings of every frame and at level 1008. chgtol 1e-12 at reltol 1e-5
halves the time points against the deck as it was, but adc_levels stays at reltol 1e-4 (section
"Whole-converter run stopped on the time step").

The shift is not there at sampling. Against the DAC and the sampled input, top less hold reads
-0.20 mV before the MSB firing of level 16 and falls by about 0.1 mV at each firing after it, to
-1.02 mV before the LSB firing. The hold node sampled vmid at 0.353 V in this run, because the
top plate and hold node, which the operating point leaves apart from vmid while the logic's
outputs are low, share their charge with vmid when tracking starts after reset, and vmid recovers
with its 42 us time constant. A run with vmid, the top plate and the hold node started at the
string's 0.4 V (.ic) moved top less hold before each firing by at most 0.11 mV and read the same
codes, so the unsettled vmid is not the cause either. trip_point fires once after each sample
and does not see this growth, which appears only over a conversion of ten firings; its cause is
not traced. (It was traced later to the bench's shunts, section "Shunts on the DAC's inner nodes
drained the top plate".)

## Kit-cell logic on a timed comparator

To start the kit-cell logic run of adc_levels beside the whole-converter runs, its comparator
edges were first drawn from a timed stand-in (rdy 13 ns after each firing edge, cmp 2 ns ahead)
in place of the edges recorded in a whole-converter run. The kit-cell logic then began a new
frame at the seventh firing and never raised done, while the rtl in Icarus, given the same edges,
converted the word. The same netlist on the recorded edges of run 0 converted the frame to the
code of the whole-converter run (17) and raised done. The cause was not traced. adc_levels runs
the logic once on the recorded edges of run 0, as soon as that run ends and beside the other
three, and fails unless the logic's code and done match run 0's first conversion. The earlier
four logic runs, one after each whole-converter run, checked no output.

## Supply rejection of the reference buffer (open)

supply_ripple drives vdd through 2 ohm with every block of the reference path, the DAC in the
conversion state of code 1008 at trim word 16, the sample switch with its hold capacitor and the
comparator on that one supply, and the bias current taken from vdd. On the extracted buffer at
typ, vdac follows vdd with 5.1 dB of rejection at 600 kHz and 2.7 dB at 1.2 MHz, and top less hold
with 5.7 and 3.3 dB. 5 mV of 600 kHz ripple moves top less hold by 2.6 mV (3.3 LSB) at typ. This
confirms the estimate of the design review: above the loop's crossover the Miller capacitor holds
d2 on vdac, so M6's vsg carries the ripple. The AC figure and the transient agree (5 mV less
5.7 dB is 2.6 mV).

| Figure (extracted buffer, other blocks schematic) | typ | slow_cold | fast_hot |
| --- | --- | --- | --- |
| vdd to vdac at 600 kHz / 1.2 MHz (dB) | 5.13 / 2.69 | 6.57 / 3.66 | 4.15 / 2.13 |
| vdd to top less hold at 600 kHz / 1.2 MHz (dB) | 5.69 / 3.25 | 7.09 / 4.18 | 4.75 / 2.74 |
| top less hold, 5 mV of 600 kHz ripple, peak (mV) | 2.60 | 2.22 | 2.90 |
| ripple for 0.25 LSB, scaled linearly (mV) | 0.375 | 0.440 | 0.337 |

Indirect compensation was tried on the schematic. Each mirror side was split into two series
halves with the gate on d1 (a 1.5 um half on vdd and a 0.5 um half above it), and Cc was returned
to the node between them (split2), which is a low-impedance node, so that d2 is free of vdac at
high frequency. Figures are from the schematic at typ with the DAC of refbuf_loop on vdac unless
stated.

| Attempt | Change | phase margin | settling (MSB / heaviest) | rejection at 600 kHz / 1.2 MHz |
| --- | --- | --- | --- | --- |
| 1 | mirror split 1 um / 1 um, Cc on split2, M8 as before (R8 gm6 = 4.1) | -6 deg, crossover 5 MHz | not run | 11.8 / 9.1 dB |
| 2 | as 1, M8 200 um (R8 gm6 = 0.35) | 97 deg, crossover 2.5 MHz | not run | 10.3 / 5.9 dB |
| 3 | mirror split 1.5 um / 0.5 um at 48 um2 a side, a copy of Cc from split1 to vss, 0.5 pF from d2 to vdd, replica M10 2 um / 2 um, M8 50 um (R8 gm6 = 0.29) | 78.2 deg (80.2 slow_cold, 77.0 fast_hot) | 0.57 / 0.67 mV | 33.5 / 22.6 dB (36.8 / 27.1 slow_cold), supply_ripple |
| 4 | as 3, M7 doubled to 10 um (3.7 uA and 4.4 uW more) | not rerun | 0.20 / 0.51 mV typ, 0.079 / 0.051 mV slow_cold | as 3 |
| 5 | as 3, with 0.2 pF or 0.5 pF from d2 to out beside the indirect path | 75.0 / 71.7 deg | MSB 0.095 / 0.025 mV (frames alone, heaviest not read) | 24.4 / 16.4 dB and 18.4 / 11.3 dB |

Attempt 1 peaked because R8 in series with Cc makes the Cc branch resistive above 1/(R8 Cc), and
the local loop through M6, Cc, M12 and d2 then rings near 3 MHz. Attempt 2 showed why the
rejection stayed low: split2 follows vdd, so Cc draws the ripple current sCc vdd out of the mirror
and into d2 as before. Putting the mirror alone on a clean supply gave 28.5 dB. Attempt 3 cancels
that current with an equal capacitor from split1 to vss, whose current the mirror returns into d2
with the opposite sign; the residue at 1.2 MHz is set by the mirror's own pole, which is why the
mirror was halved. The 0.5 pF from d2 to vdd was needed because without it the local loop gain
reached 0 dB again near 5 MHz, where the switches of the DAC make the load look smaller.
In attempt 3, supply_ripple gave 0.104 mV of error for 5 mV of ripple at typ (0.083 at
slow_cold, with the comparator still firing in the transient). fast_hot was not measured,
because the bench's operating point failed there with that netlist, while it converges with the
present buffer. R8 in this topology no longer cancels a zero. It damps the output pole pair, whose Q rises
with R8 gm6 Cc^2 / (CL Cd), so a resistance that tracks 1/gm6 keeps that damping over corners.
With R8 gm6 at 1.2 the phase margin fell to 47 degrees.

Attempts 3 and 4 miss buffer_settling. After the MSB kick, vdac overshoots by 71 to 76 mV and
comes back only at the slew rate of the M7 sink. The Miller current now reaches d2 through the
cascode, so d2 swings about alpha Cc / Cd (near 3) times the kick on vdac, and M6 turns on
exponentially. The original buffer overshoots by 26 mV. Other single changes to attempt 3, run
through the refbuf_step frames alone, gave the following MSB error at typ (overshoot in
parentheses): 1 pF from d2 to vdd, 0.79 mV (66 mV); R8 four times larger, 3.6 mV (95 mV); an 8 kOhm
source resistor on M6 (an ideal test), 0.32 mV (48 mV); a 1 um / 1 um split with 1 pF on d2,
0.38 mV (72 mV).

Attempt 5 shows the trade-off directly. A direct Miller path that is large enough to hold d2
near vdac during the kick brings the overshoot back (38 mV with 0.5 pF) and the rejection down
with it. No attempt met 20 dB at 1.2 MHz together with buffer_settling. The buffer is unchanged,
and supply_rejection stays open. The datasheet can state the ripple
limit that supply_ripple prints (ripple_limit_mv), which is the 600 kHz ripple on vdd that keeps
the error of top less hold under 0.25 LSB, scaled linearly from the 5 mV run.

## Leakage onto the top plate (open)

At fast_hot near full scale the top plate sits within about 30 mV of vss in the MSB trial.
The NMOS of the top-plate switch, with vmid on its far side, then leaks into the top plate,
while its copy on the hold node has no voltage across it. top_plate now prints this drift as
top_drift_mv. The figure is the charge that the top-plate switch passes into the top plate,
less the charge that the hold switch passes into the hold node, from 50 ns after the sampling
edge to the last decision, over the top plate's capacitance. The charges are the integrals of
the DC terminal currents (PSP's ide and ise) of the switch devices, so the charge that the
junction and overlap capacitances move back and forth is left out. The capacitance comes from
an AC analysis at the end of the deck, with the switch open and trk low, as hold_match measures
it (6.21 pF at fast_hot, schematic). The figure is the largest magnitude of the three cases, and
each case is also printed with its sign.

PSP reports ide and ise for the terminals that it takes as drain and source. These terminals
trade places with the sign of vds, and a PMOS current carries the opposite sign. The bench
therefore picks the terminal on the top plate from the node voltages at each time point. The
rule was checked at one operating point against the current in a voltage source on the node,
in both directions of vds (ff, 85 C, top at 0.03 V and at 0.8 V, vmid at 0.4 V): 2.099 nA and
10.4 pA into the node, read both ways.

With the switch as built, top_drift_mv reads 0.0081 mV at typ, 0.0001 mV at slow_cold and
0.556 mV at fast_hot (extracted refbuf, the last from the 0.79 V case at word 16), against the
0.078 mV (0.1 LSB) row. The fast_hot drift comes from the NMOS. The PMOS's junction leakage,
about 0.5 fC over the conversion, is nearly the same on both nodes. Narrower or stacked NMOS devices cut the leakage but cannot settle the
top plate within tracking at slow_cold. After a full-scale rise on every bottom plate, the top
plate comes down through the PMOS until it nears vmid, which the step has lifted to 0.48 V, and
the NMOS then finishes alone with about 0.6 V of gate drive and its body effect. The settling
runs below used the ladder, the DAC and the comparator with every bottom plate stepped through
100 Ohm, and read top less hold 3.3 us after the step (schematic, slow_cold).

| Top-plate NMOS, hold copy the same | Drift, fast_hot | Top less hold after 3.3 us, rise / fall |
| --- | --- | --- |
| 4 um by 0.13 um, as built | 0.49 mV, 0.54 mV after the bit switches changed | -0.8 uV / 0.03 uV |
| two 0.5 um by 0.13 um in series | 0.032 mV | 12.1 mV / 0.06 uV |
| 0.5 um by 0.13 um | 0.04 mV, estimated from the leakage | 1.67 mV / -0.08 uV |
| 0.7 um by 0.13 um | 0.06 mV, estimated from the leakage | 112 uV / 0.04 uV |

Longer channels do not help. These devices leak more as L grows (at ff and 85 C, 1 um wide:
0.37 nA at L = 0.13 um, 0.85 nA at 0.18 um and 1.63 nA at 0.25 um; 4 um wide: 2.0 nA at
0.13 um and 14 nA at 1 um), and their conduction at slow_cold grows in about the same
proportion, so the ratio of the two stays within 15% from 0.13 to 0.25 um. The switch stays at 4 um. A gate held at vdd above vmid while tracking (a
bootstrapped gate, as for the input switch), which would let a 0.5 um NMOS settle, is not built.

## Kit-cell logic alone run as segments

logic_spice stopped with 'timestep too small' at slow_cold (21.87 us) and fast_hot (28.53 us).
It now runs as segments from tools/logic_spice.tcl. Every segment saves every node and writes a
binary raw file. When a segment stops on the time step, the next one starts from the last
accepted point. It gets an .ic on every node voltage of that point and its sources redrawn as
PWL from that instant, and it runs to the end of the frame. At most eight segments are run,
and any other error, a failed operating point or a log without its closing line fails the
bench. The deck's own checks then run on the joined waveforms, loaded back into ngspice.

The restart takes an operating point with each node held by its .ic rather than uic. The PSP
devices have an internal gate node behind their gate resistance (#gp), which .ic cannot name
("IC on non-existent node, ignored"), and uic would start it at 0 V. The sources are sampled
once on 50 ps steps and thinned to their corners, because the transient sets no breakpoint at
the end of a pulse edge. Sampled with the bench's 100 ns maximum step, the clock edge at the
slow_cold stop was redrawn 3.9 ns long in place of 2 ns.

With this, logic_spice runs its frame with no failed check at every corner (schematic of the
kit cells). typ needs one segment, slow_cold two (stop at 21.8657 us) and fast_hot two (stop at
28.5329 us). power_uw reads 1.015 uW at typ, 0.757 at slow_cold and 3.321 at fast_hot.

After a stopped transient, batch ngspice also prints 'incomplete or empty netlist ... no
simulations run', and it prints the same for the check run, which only loads data. The log
reader accepts that line only in those two cases.

## In-situ trip point

trip_point runs the real DAC, the eleven bit switches, the reference path at trim word 16 with
the 9.8 pF reservoir, the sample switch and the comparator with the logic's inputs as load, at
reltol 1e-5 and the default chgtol (1e-14). The d lines hold the state of a code (the code with bit 0 raised)
from tracking. Each trial samples from the tracking operating point, settles 1.6 us and fires
once. The trip point is the top plate less hold just before the firing, the mean of the last
trials either side of the bisected input (6 trials a state within 1.2 mV, 0.0375 mV at the input).

Before the repair, at typ (schematic, with the extracted reference buffer), the four states read
-0.525 mV (code 16), -0.520 mV (511), -0.380 mV (512) and -0.558 mV (1008), so trip_worst_mv
was -0.558 mV and trip_spread_mv 0.178 mV. hold_match with the real switches in the state of code
16 gave a top plate of 6.79 pF at 1 MHz, 5.27 pF at 30 MHz and 2.77 pF at 100 MHz against a hold
of 6.79 pF, and in the state of code 1008 6.99, 4.34 and 4.11 pF.

## Plates on vss float at the comparator's speed (taken back out)

The vss switches are units*1n wide so that the plates fall over about 10 ns at sampling (see Top
plate below vss after sampling). At the comparator's speed a plate on such a switch is nearly
floating, so in the state of code 16, where almost every plate sits on vss, the top plate's
capacitance falls to 5.27 pF at 30 MHz while the hold stays at 6.79 pF. The pair's channel charge
at firing then lifts the top plate more than the hold.

A second vss switch per bit, units*32n wide (16 um at the MSB, like the vdac switch), now closes
about 33 ns after the slow one (10.5 to 13 ns with a first 8 um pull-down, 33 to 34.5 ns at every
corner with 20 um) and opens with it. Its gate is a nor3 of gndg inverted, gndg delayed by a
0.3/20 um pull-down on a 7 by 7 um MIM capacitor, and d, so that it opens at once when d rises
(1.0 to 1.3 ns before the vdac switch's gate falls) or when trk rises. The MSB plate from 0.6 V is
within 60 mV of vss 16 ns (typ) to 27 ns (slow_cold) after its slow switch closes, so the wide
switch only finishes the fall. With it, the top plate in the state of code 16 stays at 6.79 pF up
to 30 MHz and 6.75 pF at 100 MHz, and at typ the trip point reads -0.025 mV at code 16,
-0.164 mV at 511 and -0.165 mV at 512, so the step at the mid-scale carry is gone. Code 1008
still reads -0.557 mV, which leaves trip_worst_mv at -0.557 mV and trip_spread_mv at 0.532 mV.

With the repair, at slow_cold the four states read 0.000, -0.145, -0.146 and -0.501 mV (worst
-0.501 mV, spread 0.501 mV), and at fast_hot, run in the states of codes 16 and 1008 alone,
-0.026 and -0.628 mV. top_plate_low reads -25.4 mV (typ), -15.8 mV (slow_cold) and
-26.1 mV (fast_hot), the same as the -16 and -26 mV recorded before the change. refbuf_step's error_worst_mv at slow_cold is 0.386 mV with the
second switch and 0.377 mV without it, so that row has little margin at slow_cold either way.

## Trip-point bench run time

One trial took 2500 time steps at chgtol 1e-16 and 920 at the default, nearly all of them in the
100 ns after sampling and the 100 ns after the firing, so a longer settling time is cheap. The
first cut ran at chgtol 1e-15 and seven trials within 2.4 mV. On the shared machine (load near
8) a state took 5 to 7 minutes, 21 to 28 minutes a corner, against an aim of 4. At typ with the
second vss switch, the default chgtol of 1e-14 read the states of codes 16 and 1008 as -0.0254
and -0.5574 mV in 8.7 minutes, and chgtol 1e-15 read -0.0256 and -0.5565 mV in 13.3 minutes, both
on a lightly loaded machine. The deck now runs at the default chgtol with six trials within 1.2 mV, which keeps
the resolution of 0.0375 mV at the input.

As its own bench it started only after 37 minutes of the CI run of 798d3ed and set the run's end
(16 to 19 minutes a corner). tools/adc_levels.tcl now runs the deck beside its whole-converter
runs, where in the CI run of 45903b0 it took 34 to 43 minutes under a load near 20 and ended
before them, and adc_levels prints its figures for the rows.

## Plates on vdac float on the reservoir (open)

In the state of code 1008 the plates on vdac reach vss only through the 9.8 pF reservoir, because
the buffer's loop is far slower than the firing. The top plate is then the DAC in series with the
reservoir, 4.34 pF at 30 MHz. Attempts:

| Attempt | Change | Code 1008 at typ | Rows |
| --- | --- | --- | --- |
| 1 | second vss switch | -0.557 mV, spread 0.532 mV | unmet |
| 2 | second vss switch, reservoir 19.8 pF (115 um square) | -0.349 mV | unmet |
| 3 | second vss switch, reservoir 39.4 pF (162 um square) | top plate 5.84 pF at 30 MHz (hold_match) | unmet by estimate |

Reaching 0.1 mV of spread this way would take a reservoir of roughly 100 pF or more, with the
buffer's load and phase margin redone. Cutting the comparator's kickback (a preamplifier, or input
isolation) mends both sides at once and is the remaining option.

## Whole-converter run stopped on the time step

With the second vss switch and reltol 1e-5 with chgtol 1e-12, adc_levels failed in three ways.
At typ run 3 (levels 725, 441 and 583) stopped with 'timestep too small' at 18.34 us and ran
through at chgtol 5e-13. At fast_hot the operating point of runs 0 and 3 (levels 16 and 725
first) failed through gmin and source stepping at reltol 1e-5 with chgtol 1e-12, 5e-13 and 1e-13
alike. At reltol 1e-4 it converged, but with the default chgtol run 0 stopped on the time step at
30.0 us, and with chgtol 1e-12 the co-simulated logic reported time reversal in Icarus in runs 0
and 3. And at slow_cold level 583 read 585 (1.93 LSB), where top less hold before the last
firing was -0.061 mV, against -0.071 mV at typ where it read 584, so model_difference_lsb was 2
there (the converter's own offset of about 1.3 LSB at that level, section "Whole-converter run
time and tolerance", leaves the LSB decision at the comparator's threshold).

The second vss switch was therefore taken back out of bit_switch, and adc_levels runs its deck
as it was (reltol 1e-4, default chgtol), which ran through at every corner in every CI run
before. A whole-converter run that stops on the time step is run again beside the others with a
50 ns largest step and then with chgtol 2e-14, and adc_levels prints which set each run took.
The second vss switch stays the mend that trip_point and hold_match found for the plates on vss
(section "Plates on vss float at the comparator's speed"), to come back once the whole converter
runs through with it at every corner.

## Model with the in-situ trip points

The model was given the four in-situ trip points of trip_point at typ (-0.025, -0.165, -0.166 and
-0.557 mV at the trial words 17, 511, 513 and 1009, taken straight between them), from block runs
inside adc_levels. A trip point below zero asks for a higher input to keep a bit, so the model's
codes fell, at 866.5 LSB to 865, while the transistors read 867, and model_difference_lsb became 2
against the 1 LSB of model_agreement. Without them the model reads the centres (866 there) and
the difference stays 1. trip_point fires once after each sample and finds the converter reading
low near full scale, while the whole converter reads about 0.9 LSB high at every level, because
top less hold loses about 0.1 mV at each of its ten firings (section "Whole-converter run time
and tolerance"). A comparator alone firing ten times on inputs held through 100 Ohm lost 0.008 mV
a firing (typ, schematic), a tenth of that, with both nodes rising and the hold node more. The
trip points were taken back out of the model, and the code that read them was removed with them,
because the in-situ bench does not yet carry the mechanism that sets the converter's offset. A
bench that fires a whole conversion in each state would. Once that mechanism was found to be the
bench's shunts and mended, the model was given the trip points again (section "Model with the
trip points, after the shunts").

## Shunts on the DAC's inner nodes drained the top plate

adc_levels ran with the rshunt option at 1e12 Ohm, which puts a shunt to ground on every node.
The kit's cap_cmim has an inner node between its 55 mOhm series resistor and the capacitor, so
the top plate carried 1025 of these shunts in parallel, about 1 GOhm, while the hold node carried
five. Near 0.35 V the top plate lost about 0.35 nA: 0.053 mV/us, about 0.09 mV over each 1.67 us
bit period and 0.8 mV by the LSB decision. This was the loss of about 0.1 mV a firing (section
"Whole-converter run time and tolerance") and the whole of the converter's offset of about
+0.9 LSB. The same shunts held the floating top plate near 0 V in the operating point, and
tracking then shared that charge with vmid, which is why the hold node sampled vmid at 0.353 V
in the first frame.

It was found on run 0 at typ (schematic, extracted buffer), run by hand to 31 us. Zero-volt
sources in series with the top plate's and the hold node's connections to the sample switch and
to the comparator gave the charge into each over every bit period: under 0.07 fC a period, where
the drop needs 0.6 fC. The bottom plates sat within 0.1 uV of vss and vdac. Top less hold fell
steadily between firings, not at them, and the step a DAC unit gave read 0.747 mV for the large
bits and up to 0.81 mV for the LSB, where charge held on the top plate makes it one figure. With
no current into the top plate through its devices and linear plates, a conductance to ground was
left, and the shunts were it.

adc_levels now runs at rshunt 1e15, as comparator_noise, comparator_offset and trip_point do. At
typ every step between firings is 0.952 of its ideal size, top less hold before the LSB firing of
level 16 reads 0.12 mV below the DAC and the sampled input, the hold node samples vmid at
0.393 V, and every level reads the code of its centre (errors -0.079 to -0.108 LSB, worst
0.105 LSB), with model_difference_lsb 0 and 34003 time points for run 0 where it took 34305
(signoff sim at typ, model without trip points). The earlier figures of adc_levels (the CI runs
of 8828993 and 798d3ed and the hand runs of the landed deck) carry this loss. In the CI run of
45903b0 slow_cold also read every centre (worst 0.117 LSB), while fast_hot read every level one
code low (worst 0.999 LSB), which the loss had hidden there (section "Model with the trip
points, after the shunts").

A looser charge tolerance was tried on the same run 0 with the old shunts: chgtol 1e-13 at reltol
1e-4 took 17041 time points and 561 s of analysis against 34305 and 1087 s, read the same three
codes, and moved top less hold before the firings by up to 0.072 mV, growing by about 0.007 mV a
firing. It was not taken, because it was run at typ alone.

## Model with the trip points, after the shunts

With the shunts mended, adc_levels at typ was run twice by signoff sim, once with the model on
its block runs alone and once with the model given trip_point's four in-situ trip points
(-0.525, -0.521, -0.380 and -0.558 mV, taken straight between the trial words 17, 511, 513 and
1009 as in section "Model with the in-situ trip points"). The transistors read the code of every
level's centre both times. Without the trip points the model read the same twelve codes
(model_difference_lsb 0); with them it read seven of the eight counted levels one code low (16,
1008, 158, 866, 299, 441 and 583), model_difference_lsb 1.

The converter's own decisions put its trip point above the bench's: at level 16 it kept bit 4
with top less hold at -0.503 mV just before the firing, where a trip point of -0.525 mV would
have dropped it. trip_point samples from the tracking operating point and fires once, with the
comparator's common node and integrating nodes at rest, while in the converter the comparator
has fired every 1.67 us before every decision but the MSB. The model therefore keeps the offset
of the comparator with its inputs held still, and the in-situ trip points serve their own rows.
A trip bench that fires in the converter's rhythm before the bisected firing is the next step.

In the CI run of 45903b0 the converter read every level's centre at typ and slow_cold, as the
model did (model_difference_lsb 0), but one code low at every level at fast_hot (worst error
-0.999 LSB), where trip_point read -0.53 to -0.87 mV and the model, deciding at -0.06 mV, read
the centres (model_difference_lsb 1). There the trip points would move the model toward the
transistors; the model with them was run at typ alone.

A copy of trip_point that fires the comparator once, one bit period (1.67 us, the clock high for
half of it) before the bisected firing, was run by hand through signoff sim in the states of
codes 16 and 1008 (schematic, extracted buffer, after the CI run; not in CI):

| State | typ, one firing | typ, after a firing | fast_hot, one firing | fast_hot, after a firing |
| --- | --- | --- | --- | --- |
| code 16 | -0.525 mV | -0.497 mV | -0.866 mV | -0.822 mV |
| code 1008 | -0.558 mV | -0.479 mV | -0.627 mV | -0.622 mV |

A firing before the bisected one lifts the trip point by 0.005 to 0.08 mV, and at level 16 it
brings the bench above the -0.503 mV at which the converter kept bit 4. The rows stay unmet
either way, and the shift is small beside the comparator's noise of 0.14 mV rms, so whether a
bench in the converter's rhythm gives the model the transistors' codes at every corner is not
known yet.

## Where a whole-converter run spends its time

ngspice's own accounting of run 0 at typ (the deck of 276c7c8, one thread, 74 us, 34305 time
points and 114867 iterations) gave 1087 s of analysis: 879 s loading the matrix, that is
evaluating the devices, 114 s factoring it, 33 s solving and 25 s in truncation-error control.
The first 31 us alone gave 243 of 286 s to the load. The factor and solve, where the DAC's 1024
units and their 55 mOhm resistors add rows, take under 15%, which agrees with the count of time
points changing by 2% without those resistors (section "Whole-converter run time and
tolerance"). The load is set by the transistors: of about 760 in the run, the eleven bit
switches hold 550, trim_mux 134 and the comparator 49, beside 121 rppd resistors in the ladder;
every one is evaluated at every iteration, though most of them change state only at sampling or
once a conversion. Cutting that needs fewer time points (a looser chgtol, section "Shunts on
the DAC's inner nodes drained the top plate") or fewer devices in the run, neither of which was
taken without a run at every corner.
