adc_levels: whole converter on transistors, three frames from reset
* tools/adc_levels.tcl runs this deck four times in parallel with the levels of each run set
* by .param lines after it, and includes the models and cells ahead of it
.include spice/conifer_adc.spice
.include benches/sar_logic_cosim.spice
.model sar_logic_rtl d_cosim simulation="ivlng" sim_args=["build/logic/sar_logic.vvp"]

* supplies, the bias current is drawn from vdd so that it counts in supply power
vvdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10
ibias_source vdd ibias dc 0.5u

.include benches/adc_levels_controls.spice

* trim word 16
vtrim4 trim4_s 0 {vdd}
rtrim4 trim4_s trim4 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k

* input through 1 kOhm, one level a frame, each changed mid-conversion of the frame before
* frame k begins on the clock edge at 10 us + k*20 us and samples 3.33 us later
.param lsb={0.8/1024}
.param level0={16.5*lsb} level1={16.5*lsb} level2={1008.5*lsb}
vvin vin_s 0 pwl(0 {level0} 15u {level0} 15.01u {level1} 35u {level1} 35.01u {level2})
rvin vin_s vin 1k

xadc vdd 0 vref ibias vin clk rst_n start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done conifer_adc

* receiving logic of the microcontroller, estimate
ccode9 code9 0 5f
ccode8 code8 0 5f
ccode7 code7 0 5f
ccode6 code6 0 5f
ccode5 code5 0 5f
ccode4 code4 0 5f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cdone done 0 5f

* a shunt on every node gives the floating top plate and hold node a dc path; it must stay
* near 1e15 ohm, because the top plate carries one for each dac unit's inner node, and at 1e12
* those 1025 shunts drew 0.35 nA off it, about 0.1 mV a bit trial
* reltol 1e-5 reads the same codes and top less hold within 0.05 mV, but its operating point
* fails at fast_hot (design notes)
.option method=gear reltol=1e-4 rshunt=1e15

.control
set num_threads=1
save v(vin) v(xadc.trk) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) i(vvdd) i(vvref) v(xadc.top) v(xadc.hold) v(xadc.vdac) v(xadc.cmp) v(xadc.rdy)
* the transient starts here and the deck has no analysis line, so batch mode runs it once
tran 100n 74u

* power over the first whole frame, which begins on the clock edge at 10 us
meas tran ivdd_avg avg i(vvdd) from=10u to=30u
meas tran ivref_avg avg i(vvref) from=10u to=30u

* every time point, so that the top plate's excursions and the comparator's edges are kept
set wr_singlescale
set wr_vecnames
wrdata adc_levels.txt v(vin) v(xadc.trk) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xadc.top) v(xadc.hold) v(xadc.vdac) v(xadc.cmp) v(xadc.rdy)
rusage all
.endc
.end
