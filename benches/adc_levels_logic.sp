adc_levels_logic: the kit-cell logic alone, driven as in one whole-converter run
* tools/adc_levels.tcl adds the sources of cmp and rdy, each a pwl copy of the edges that the
* comparator gave in the first whole-converter run, and includes the models and cells ahead of it
.include build/logic/sar_logic.spice

vvdd vdd 0 {vdd}

.include benches/adc_levels_controls.spice

rcmp cmp_s cmp 100
rrdy rdy_s rdy 100

xlogic vdd 0 clk rst_n start cmp rdy trk smp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic

* next stages, estimated input and wire capacitance
cl_cmp cmp 0 10f
cl_rdy rdy 0 10f
cl_trk trk 0 60f
cl_smp smp 0 20f
cl_d9 d9 0 12f
cl_d8 d8 0 12f
cl_d7 d7 0 12f
cl_d6 d6 0 12f
cl_d5 d5 0 12f
cl_d4 d4 0 12f
cl_d3 d3 0 12f
cl_d2 d2 0 12f
cl_d1 d1 0 12f
cl_d0 d0 0 12f
cl_cmp_clk cmp_clk 0 30f
cl_code9 code9 0 5f
cl_code8 code8 0 5f
cl_code7 code7 0 5f
cl_code6 code6 0 5f
cl_code5 code5 0 5f
cl_code4 code4 0 5f
cl_code3 code3 0 5f
cl_code2 code2 0 5f
cl_code1 code1 0 5f
cl_code0 code0 0 5f
cl_done done 0 5f

.option method=gear klu reltol=1e-4 vntol=5e-5 abstol=1e-11 rshunt=1e11

.csparam supply={vdd}

.control
set num_threads=1
save i(vvdd) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 10n 32.5u 0 100n

* power over the frame, as in the whole-converter run
meas tran ilogic_avg avg i(vvdd) from=10u to=30u

* the word and done one edge after the frame's last firing, which adc_levels checks against the
* code of the whole-converter run
let half = supply/2
meas tran done_end find v(done) at=32.4u
meas tran code9_end find v(code9) at=32.4u
meas tran code8_end find v(code8) at=32.4u
meas tran code7_end find v(code7) at=32.4u
meas tran code6_end find v(code6) at=32.4u
meas tran code5_end find v(code5) at=32.4u
meas tran code4_end find v(code4) at=32.4u
meas tran code3_end find v(code3) at=32.4u
meas tran code2_end find v(code2) at=32.4u
meas tran code1_end find v(code1) at=32.4u
meas tran code0_end find v(code0) at=32.4u
let logic_code = 512*(code9_end gt half) + 256*(code8_end gt half) + 128*(code7_end gt half) + 64*(code6_end gt half) + 32*(code5_end gt half) + 16*(code4_end gt half) + 8*(code3_end gt half) + 4*(code2_end gt half) + 2*(code1_end gt half) + (code0_end gt half)
let logic_done = done_end gt half
echo logic_code = $&logic_code
echo logic_done = $&logic_done
rusage all
.endc
.end
