Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each finding below
carries its failing case, its severity, the fix taken into the design and the test or run
that covers it. The second table holds the cases of a later review of the plan, each of
which was checked against the design as built.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The next trial bit rose on the edge that fired the comparator. At slow_cold with
       vin = 0.456 V (code 583) bit 8 lifts the top plate by 0.2 V while the MSB is still
       being decided, and the code reads 511 or less.
     - blocks the dc_levels rows
     - The DAC holds still from the firing edge until rdy. Registers clocked by rdy set the
       decided bit and raise the next trial bit together.
     - Icarus test of sar_logic (no d line moves between cmp_clk and rdy); logic_bench
       checks the same around the model with a comparator that takes 100 ns, row logic_bench;
       adc_levels at every corner with a level at code 583.
     - yes
   * - R2
     - vmid was a tap of the trim string, so the tracking charge moved every trim tap
       (errors to -3 LSB at code 866 after a 142-code step).
     - blocks dc_levels_typical
     - vmid has its own rppd string and decoupling.
     - adc_levels visits the levels alternately low and high; refbuf_step runs after a
       full-scale input step in the frame before and prints vtap and vdac.
     - yes
   * - R3
     - A 1 pF hold capacitor against a 6.9 pF top plate turned kickback and switch charge
       into 2 to 10 LSB of offset.
     - blocks dc_levels_typical and dc_levels_corners
     - The hold capacitance equals the top plate's total within 10%, with a matched switch
       opened by the same edge.
     - comparator_noise prints offset_mv with the real DAC and hold capacitor at vmid 0.3,
       0.4 and 0.5 V at every corner; adc_levels reads code 16 first.
     - yes
   * - R4
     - After reset or idle the first frame never tracked and done carried a stale code.
     - wrong first code
     - The converter tracks while idle and after reset, and a frame after idle starts
       tracking at its first edge.
     - logic_bench around the model checks the first code after reset released mid-frame,
       after start toggled mid-frame and after idle, row logic_bench; the Icarus test of
       sar_logic does the same on the RTL alone; adc_levels prints first_frame_error_lsb.
     - yes
   * - R5
     - The settling bench covered only the MSB transition, while clearing the MSB and
       raising bit 8 below 0.4 V draws 1.6 pC.
     - margin
     - refbuf is sized for 1.6 pC.
     - refbuf_step prints error_worst_mv for that transition at vin = 0.2 V, every corner.
     - yes
   * - R6
     - A replica of two PMOS diodes over an NMOS sink needs about 1.45 V at slow_cold, so
       the nulling resistor opens.
     - blocks buffer_phase_margin and buffer_settling
     - One PMOS diode from vdac, sunk by a current scaled from the second stage, sets the
       gate of M8. M8 and M10 share a well tied to vdac.
     - refbuf_loop at every corner at trim words 0 and 31, printing rz_gm6 and
       replica_headroom_mv.
     - yes
   * - R7
     - Planted faults on the dc_levels or trim rows would rerun 45 CPU-minutes each.
     - CI budget
     - Faults aim at short benches.
     - One timed signoff run with every fault, the CI run on 8 cores, whose time the README
       gives. The faults are M8's gate on d2 (caught by nulling_tracking on refbuf_loop), M8
       and M10 in the vdd well (caught by LVS in the analog configuration), bit-switch vin
       gates at the kit's minimum width (caught by sndr_worst_corner on model_sine) and SAR
       registers clocked by cmp_clk (caught by logic_bench), and a dac generator whose unit
       loop starts at 1 (caught by sndr_worst_corner on model_sine).
     - yes
   * - R8
     - A 40 kOhm input gate gives a level-dependent input delay of about 0.2 us at
       slow_cold, about 3 LSB at 4.9 kHz, which a model without the input network misses.
     - model passes while the circuit fails
     - The signal-dependent part of the input time constant stays under 10 ns at
       slow_cold, and the model takes the delay from a block run.
     - tracking prints delay_spread_ns at every corner, and the model takes its delay at
       nine input levels from the same deck at the same corner. make model-sweeps runs the
       transistor input network on a 4.9 kHz sine at slow_cold at the model's own sampling
       instants and compares its samples with the model's (doc/model_sweeps.md).
     - yes

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 22 8

   * - #
     - Failing case
     - Fix
     - Test or run
     - Exists
   * - C1
     - Swapping two trim lines (or wiring one tap to two words) leaves words 0, 15, 16,
       17 and 31 alone, so no bench at those words sees a full scale that jumps three
       steps or leaves a 2.6 LSB gap.
     - A DC bench of ladder, trim_mux and refbuf over all 32 words.
     - trim_steps prints the smallest and largest vdac step, held to a row of the
       project's own configuration at every corner.
     - yes
   * - C2
     - The model's only random noise is the comparator's, so reference noise on vdac can
       take the SNDR below 56 dB while the model passes.
     - The model must add the reference noise from .noise, scaled by the code, and the
       kT/C noise of the DAC and hold capacitor.
     - The model draws a seeded gaussian on vdac at each firing, sized from the same
       .noise run of ladder, trim_mux and refbuf at the corner, which enters in proportion to
       the raised plates, and kT/C of the top plate and the hold capacitor at each sample;
       model_sine prints the SNDR with them at every corner, and tests/test_model.tcl checks
       the scale of both.
     - yes
   * - C3
     - Full-scale error was measured from 0.8 V - 1.5 LSB, half an LSB from the ideal last
       transition of this DAC, whose dummy unit is never raised.
     - The ideal last transition is 0.8 V - 1 LSB (1023 LSB), as the conversion error
       already implies.
     - The trim procedure and the trim bench take 1023 LSB as the ideal last transition,
       and the known-answer tests of the procedure place their transitions against it.
     - yes

Findings on the first landing
-----------------------------

The first cut was read as netlists and benches, and the first run of adc_levels was simulated.
The changed plan that followed was read once more by arithmetic, with a small linear RC model of
the plates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R9
     - With the logic as kit-cell transistors, no whole-converter transient got past the third
       comparator firing ('timestep too small' at 18.33 us at typ, with every node quiet).
     - blocks every dc_levels row and power
     - adc_levels co-simulates the logic's rtl in Icarus through d_cosim, with kit cells at the
       boundary and every adc_bridge at one threshold. The kit-cell netlist is verified alone
       by logic_spice, and runs alone on each run's comparator edges for its supply power.
     - adc_levels and logic_spice at every corner. logic_spice stops on the time step at
       slow_cold and fast_hot, and is open.
     - yes
   * - R10
     - The ladder's 1111 rppd units doubled the run time of every deck that carried them.
     - CI budget
     - The string outside the 31 tap units is drawn in 46 long units, with the end
       resistances below and above t16 in the ratio of the resistance, so that t16 does not
       move between the res corners. The ladder has 121 instances.
     - the timed CI run; trim_steps prints tap16_error_lsb at every corner (own row
       tap16_ratio)
     - yes
   * - R11
     - Near full scale the top plate went 0.24 V below vss for about 30 ns after sampling, and
       code 1008 read 1005 at typ.
     - blocks dc_levels_typical and dc_levels_corners
     - A 9.8 pF reservoir on vdac, an MSB vdac switch four times wider, and vss switches that
       close two stages after the vdac switches and let the plates fall over about 10 ns, so
       that the MSB trial's charge no longer pulls vdac and the top plate down.
     - top_plate at every corner; adc_levels prints the top plate's lowest and highest
       voltage over its conversions.
     - yes
   * - R12
     - No bench shows that refbuf comes up from a dead supply.
     - start-up not shown
     - refbuf_startup, a transient from 0 V with vdd, vref and ibias ramped over 10 us, every
       node starting at 0 V, with the DAC and reservoir on vdac.
     - refbuf_startup at trim words 0 and 31, own row refbuf_startup (20 us) at every corner
     - yes
   * - R13
     - rdy followed q by about 0.27 ns while cmp needs about 0.35 ns through a mux2 and an or2
       to the rdy-clocked registers, so a changed decision could be missed.
     - wrong codes while every row passes
     - rdy trails q by at least 1 ns at fast_hot inside the comparator.
     - comparator_noise prints the q-to-rdy delay of both polarities (own row q_rdy_delay);
       logic_spice moves cmp only that minimum ahead of rdy; logic_flow constrains cmp
       against rdy with the same 1 ns, rows logic_setup_slack and logic_hold_slack.
     - yes
   * - R14
     - Whatever the order of the plates, the MSB trial near full scale takes about 1.2 pC from
       vdac, so ordering alone leaves the top plate about 190 mV below vss.
     - R11's row cannot pass by ordering
     - The reservoir on vdac with a wider MSB vdac switch, the loop rerun for the new load.
     - top_plate at 0.79 V, at 0.8 V with trim word 0 and near 0 V, every corner, with vdac's
       minimum beside the top plate's.
     - yes
   * - R15
     - The run times of the plan sum to about 245 CPU-minutes with the unit ladder, over the
       30-minute aim on 8 cores.
     - CI budget
     - Benches kept to what their figures need; the ladder choice of R10.
     - the timed CI run, recorded in the README
     - yes
   * - R16
     - comparator_noise prints the absolute value of the worst offset within a bracket of
       +-4.2 mV, so a mismatch row on it could not fail.
     - mismatch row cannot fail
     - A short deck at vmid 0.4 V printing the signed offset, bracketing +-10 mV and failing
       on the bracket's edge.
     - comparator_offset prints the signed offset and no figure when the trip point lies on or
       beyond the bracket; own row comparator_offset_sigma over fixed-seed samples. make test
       runs known-answer copies with +6 mV, -3 mV, +12 mV and -12 mV in series with the hold
       input.
     - yes

Findings on the built converter
-------------------------------

The converter as built was read as netlists, benches, model and notes, with a few short block
runs (the top plate's and hold node's impedance with the bit switches in a code state, the
sample switch's leakage, the comparator pair's gate currents). A later reading of the plan for
the power-down mode and the bootstrapped input switch added R19, R22 and R24 to R26, checked by
single-device runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R17
     - The hold capacitor matched the top plate at DC only. With the plates on the slow vss
       switches of R14 and on the reservoir, the top plate fell to 5.27 pF at 30 MHz in the
       state of code 16 while the hold stayed at 6.79 pF, so the pair's channel charge at
       firing lifted the top plate more than the hold, by an amount that moved with the code.
     - +0.4 LSB offset, model_agreement at its limit
     - A second vss switch per bit, as wide as the vdac switch and closing about 33 ns after
       the slow one, held the top plate at 6.79 pF to 30 MHz and brought codes 16, 511 and 512
       within 0.17 mV, but the whole converter then failed to run through at fast_hot, so it
       was taken back out. The plates on vdac float on the reservoir at the comparator's speed,
       which leaves the state of code 1008 open either way.
     - trip_point bisects the input in the states of codes 16, 511, 512 and 1008 at reltol
       1e-5 at every corner beside adc_levels' whole-converter runs, own rows trip_point_worst and
       trip_point_spread; hold_match prints the top plate and hold at 1, 30 and 100 MHz with
       the real switches in a code state. The model keeps the comparator's offset with its
       inputs held still: given the trip points, which come from one firing out of rest, it
       read seven of eight levels one code below the transistors at typ.
     - partly
   * - R18
     - At fast_hot near full scale the top-plate switch's NMOS leaks from vmid into a top plate
       near vss while the hold switch has no voltage across it.
     - gain error that grows with temperature
     - Narrower and stacked switches were tried; each cut the leakage but left the top plate
       unsettled after tracking at slow_cold. Not mended.
     - top_plate prints the drift of top less hold from leakage over the conversion, own row
       top_plate_drift at every corner.
     - partly
   * - R19
     - vmid's string and decoupling settle with a time constant near 42 us, so after power-up
       the top plate goes below vss in the MSB trial for about 76 us.
     - wrong codes after power-up or wake-up
     - A pre-charge of vmid with the power-down mode.
     - wake_up_us, with the power-down mode
     - no
   * - R20
     - Above the buffer's loop crossover d2 follows vdac through Cc and R8, so vdac follows
       vdd.
     - accuracy with a real supply
     - Cascode (indirect) compensation was tried in five forms on the schematic; those that
       reached 20 dB missed buffer_settling. The datasheet states a ripple limit.
     - supply_ripple: AC from vdd to vdac and to top less hold at 600 kHz and 1.2 MHz, and a
       transient with 5 mV of 600 kHz ripple, at every corner, own row supply_rejection.
     - partly
   * - R21
     - adc_levels ran at reltol 1e-4, where the comparator benches decide wrongly within 0.2
       to 0.3 mV, and its offset term had no source large enough.
     - offset and model agreement unresolved
     - Run 0 was rerun at reltol 1e-5 with chgtol 1e-13 and 1e-16: no code moved, and top
       less hold before every firing stayed within 0.05 mV, so adc_levels stays at reltol 1e-4,
       whose operating point converges at fast_hot where reltol 1e-5 fails. The offset's
       source was the bench's own: its 1e12 Ohm shunts, one on each of the DAC's 1025 inner
       nodes, drew about 0.35 nA off the top plate. adc_levels now runs at rshunt 1e15, and
       every level at typ reads the code of its centre.
     - the reruns, and run 0 with probes on the top plate's connections, recorded in the
       design notes
     - yes
   * - R22
     - The bootstrap capacitor of the planned input switch would be charged only while the
       converter decides, so the first frame after idle, reset or power-down converts with a
       drained gate bus.
     - wrong first code after idle
     - Cb held on vdd with boot low at every time but tracking.
     - boot_vgs_ratio and first_frame_error_lsb, with the bootstrapped switch
     - no
   * - R23
     - Inputs a quarter LSB either side of a transition differ by 0.18 mV at the top plate,
       inside the band in which the comparator benches decide wrongly at reltol 1e-4, so a
       whole-converter offset figure measures the tolerance.
     - offset unresolved
     - The in-situ trip point comes from a short deck at reltol 1e-5.
     - trip_point (R17); make test runs a known-answer copy with a shift of about 0.3 mV in
       series with the hold input, read back with its size and sign.
     - yes
   * - R24
     - A pre-charge band of 0.35 to 0.45 V is wider than the top plate's margin after
       wake-up.
     - wrong codes near full scale after wake-up
     - The pre-charge lands within 10 mV of the settled vmid.
     - wake_up_us and a top_plate case at vmid 10 mV low, with the power-down mode
     - no
   * - R25
     - CI took 42 min 27 s on 8 cores, adc_levels alone about 375 CPU-minutes, and the plan's
       table still said 9.5 minutes a whole-converter run.
     - CI budget
     - The time step of a whole-converter run is set by chgtol, not trtol; chgtol 1e-12 halves
       its time points but failed at fast_hot, so it is not taken. The kit-cell logic runs
       once, on run 0's edges, beside the other runs. The trip-point deck runs among
       adc_levels' block runs, beside the whole-converter runs, in place of its own bench,
       which had started late in the run and set its end. Device evaluation takes 80 to 85% of a
       whole-converter run's analysis time, and the eleven bit switches hold 550 of its
       transistors.
     - the timed CI run, its figures in the README
     - yes
   * - R26
     - A capacitor from d2 to vdd adds a pole inside the loop's crossover.
     - phase margin
     - Dropped; indirect compensation was tried instead (R20).
     - refbuf_loop and supply_ripple
     - yes
   * - R27
     - refbuf_step let ngspice take 100 ns steps, which damped vdac's ringing after the heavy
       transitions.
     - settling figures too low
     - Largest step 20 ns in refbuf_step and model_refbuf_step. buffer_settling_worst is unmet
       at slow_cold.
     - refbuf_step at every corner
     - yes
