# DAC weight mismatch

Each bit's capacitance to the top plate is measured by the dac_weights bench at typ on the
schematic, small-signal, with every bottom plate held at ac ground by its own current probe. It
is run once without mismatch and once for each of 10 fixed seeds. The weight error of a
sample is its capacitance over the nominal one, less 1. The unit is a cap_cmim of 2 um by 2 um,
whose mismatch of 1% over the square root of the area gives 0.5% a unit, so a bit of
n independent units is expected at 0.5%/sqrt(n).

Made by `tclsh tools/dac_mismatch.tcl signoff/sweeps/dac_mismatch.toml doc/dac_mismatch.md` with the seeds 1, 2, 3, 4, 5, 6, 7, 8, 9, 10.

| Bit | Units | Nominal (fF) | Sigma (%) | Expected (%) | Ratio | Within the 95% range |
| --- | --- | --- | --- | --- | --- | --- |
| b9 | 512 | 3235.840 | 0.0235 | 0.0221 | 1.06 | yes |
| b8 | 256 | 1617.920 | 0.0226 | 0.0312 | 0.72 | yes |
| b7 | 128 | 808.960 | 0.0272 | 0.0442 | 0.62 | yes |
| b6 | 64 | 404.480 | 0.0641 | 0.0625 | 1.02 | yes |
| b5 | 32 | 202.240 | 0.0915 | 0.0884 | 1.03 | yes |
| b4 | 16 | 101.120 | 0.1325 | 0.1250 | 1.06 | yes |
| b3 | 8 | 50.560 | 0.1773 | 0.1768 | 1.00 | yes |
| b2 | 4 | 25.280 | 0.2073 | 0.2500 | 0.83 | yes |
| b1 | 2 | 12.640 | 0.3936 | 0.3536 | 1.11 | yes |
| b0 | 1 | 6.320 | 0.5955 | 0.5000 | 1.19 | yes |
| bd | 1 | 6.320 | 0.4725 | 0.5000 | 0.95 | yes |

The 95% range of the ratio for 10 samples is 0.548 to 1.454. Every unit of the
netlist is its own instance with no m, which the script checks before it runs. Copies made with
m would share one draw, and every bit would then read the unit's 0.5%.
Every bit lies within the range, as units with independent draws should.
No run failed.
