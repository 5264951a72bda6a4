# Crossings

Each block's shortest benches were run once at the crossings of the corners, outside CI, by
`make crossings` (tools/crossings.tcl, configuration signoff/sweeps/crossings.toml) on the
schematic of ff128c6-dirty, 2026-12-26, in 14 min with 6 runs
at a time. Every figure is from the schematic. The crossings are:

- ss_cold_bcs (ss, 1.08 V, -40 C, passives bcs)
- ff_hot_low (ff, 1.08 V, 85 C, passives bcs)
- ff_hot_wcs (ff, 1.32 V, 85 C, passives wcs)
- ss_hot_bcs (ss, 1.08 V, 85 C, passives bcs)

The rows are the specification's and the project's own, as CI judges them at its three corners.
Rows held to typical alone and the mismatch rows are left out.

| Row | Bench figure | Limit | ss_cold_bcs | ff_hot_low | ff_hot_wcs | ss_hot_bcs |
| --- | --- | --- | --- | --- | --- | --- |
| buffer_phase_margin | refbuf_loop.phase_margin_deg | >= 55 deg | 76.75 | 68.43 | 71.32 | 72.23 |
| buffer_settling | refbuf_step.error_mv | <= 0.4 mV | 0.0288 | 0.0629 | 0.2021 | 0.0051 |
| trim_steps | trim_steps.min_step_mv | >= 0.77 mV | 1.043 | 1.033 | 1.02 | 1.033 |
| trim_steps_largest | trim_steps.max_step_mv | <= 1.29 mV | 1.043 | 1.035 | 1.023 | 1.033 |
| tap16_ratio | trim_steps.tap16_error_lsb | -0.5 to 0.5 LSB | -0.00726 | -0.09511 | -0.05076 | 0.03158 |
| refbuf_startup | refbuf_startup.startup_us | <= 20 us | 15.83 | 13.66 | 15.28 | 14.99 |
| buffer_settling_worst | refbuf_step.error_worst_mv | <= 0.4 mV | 0.0308 | 0.0208 | 0.2193 | 0.0032 |
| nulling_tracking | refbuf_loop.rz_gm6_ratio | 0.5 to 2  | 0.8232 | 0.5716 | 0.5837 | 0.6604 |
| replica_headroom | refbuf_loop.replica_headroom_mv | >= 100 mV | 244.6 | 372.8 | 372.9 | 277.7 |
| comparator_offset | comparator_noise.offset_mv | <= 0.39 mV | 0.01666 | 0.01666 | 0.05045 | 0.01666 |
| comparator_decision | comparator_noise.decision_ns | <= 100 ns | 29.74 | 15.17 | 11.24 | 25.37 |
| hold_match | hold_match.hold_ratio | 0.9 to 1.1  | 0.9902 | 0.9902 | 1.008 | 0.9902 |
| tracking_delay_spread | tracking.delay_spread_ns | <= 10 ns | 3.164 | 0.2315 | 0.1621 | 0.864 |
| q_rdy_delay | comparator_noise.q_rdy_min_ns | >= 1 ns | 2.484 | 2.435 | 1.915 | 3.233 |
| logic_spice_failures | logic_spice.failures | <= 0 checks | stopped | 0 | stopped | stopped |
| top_plate_low | top_plate.top_min_mv | >= -50 mV | -12.08 | -22.39 | -29.24 | -18.59 |
| top_plate_high | top_plate.top_over_vdd_mv | <= 50 mV | -225 | -74.66 | -403.7 | -164.6 |

Runs that stopped:

- logic_spice at ss_cold_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.18657e-05
- logic_spice at ff_hot_wcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.85329e-05
- logic_spice at ss_hot_bcs: ngspice: doAnalyses: TRAN:  Timestep too small; time = 2.18657e-05

Missed at a crossing, each listed in signoff/pending under crossings:

- logic_spice_failures at ss_cold_bcs: logic_spice stopped
- logic_spice_failures at ff_hot_wcs: logic_spice stopped
- logic_spice_failures at ss_hot_bcs: logic_spice stopped
