# Model sweeps

These runs use the real-number model with its parameters from block runs made by the same
command at the same corner or mismatch sample: the reference buffer as its extracted core and
the other blocks as schematics. They are made by `make model-sweeps` (`tclsh tools/model_sweeps.tcl signoff/sweeps/model_sweeps.toml doc/model_sweeps.md`),
outside CI.

## Static linearity

A ramp in steps of 1/8 LSB from 20 LSB below zero to 20 LSB above full scale, with the model's
random sources off, at typ. Each mismatch sample takes the dac weights, ladder taps, buffer
offset and comparator offset of its seed. Transitions are found by counting codes, and DNL and INL are
end-point fitted. The worst value keeps its sign. The ramp's step of 1/8 LSB is the resolution of
each transition, so DNL reads in steps of 0.125 LSB.

| Seed | DNL worst (LSB) | INL worst (LSB) | Missing codes |
| --- | --- | --- | --- |
| none | -0.125 | 0.104 | 0 |
| 1 | -0.126 | 0.208 | 0 |
| 2 | -0.250 | 0.224 | 0 |
| 3 | -0.125 | -0.125 | 0 |
| 4 | 0.249 | -0.234 | 0 |
| 5 | -0.127 | -0.174 | 0 |
| 6 | -0.125 | 0.186 | 0 |
| 7 | 0.126 | -0.124 | 0 |
| 8 | 0.126 | 0.179 | 0 |
| 9 | 0.127 | -0.159 | 0 |
| 10 | 0.250 | 0.202 | 0 |

## SNDR over input frequency

A -0.5 dBFS sine, coherent in 4096 samples at 50 kS/s, with every noise source of the model, seed 1,
judged by the project's IEEE 1241 four-parameter fit.

| Corner | 159 Hz (dB) | 1233 Hz (dB) | 4895 Hz (dB) | 12219 Hz (dB) | 24451 Hz (dB) |
| --- | --- | --- | --- | --- | --- |
| typ | 59.66 | 59.70 | 59.86 | 59.70 | 59.60 |
| slow_cold | 60.38 | 60.43 | 60.48 | 60.32 | 60.20 |
| fast_hot | 58.87 | 59.00 | 58.99 | 59.00 | 58.81 |

## Tracking network against the model at slow_cold

The input network (1 kOhm source, the eleven bit switches, the dac and the sample switch, with the
ladder's vmid) tracks a -0.5 dBFS 4.9 kHz sine on transistors at slow_cold, with trk falling at the
model's own sampling instants. The weighted bottom-plate voltage 1.5 ns ahead of each instant, just
before trk starts to fall, is set against the
model's sample, whose tracking delay comes from the tracking bench's small-signal run.

| Sample | Network (V) | Model (V) | Difference (LSB) |
| --- | --- | --- | --- |
| 0 | 0.559215 | 0.559272 | -0.073 |
| 1 | 0.727656 | 0.727672 | -0.021 |
| 2 | 0.775917 | 0.775924 | -0.009 |
| 3 | 0.686367 | 0.686367 | -0.000 |
| 4 | 0.491839 | 0.491831 | 0.010 |
| 5 | 0.263625 | 0.263613 | 0.016 |
| 6 | 0.085417 | 0.085409 | 0.011 |
| 7 | 0.022534 | 0.022534 | 0.000 |
| 8 | 0.098028 | 0.098038 | -0.013 |
| 9 | 0.284223 | 0.284240 | -0.022 |
| 10 | 0.512835 | 0.512860 | -0.032 |
| 11 | 0.700116 | 0.700134 | -0.022 |
| 12 | 0.777357 | 0.777366 | -0.012 |
| 13 | 0.716256 | 0.716256 | -0.000 |
| 14 | 0.539253 | 0.539226 | 0.035 |
| 15 | 0.311132 | 0.311119 | 0.017 |

Mean difference -0.007 LSB, worst 0.073 LSB. Against the undelayed sine the worst is 0.210 LSB.

No run failed.
