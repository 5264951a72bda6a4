top plate range from sampling to the last decision, near full scale and near zero
.option method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* frame timing, 600 kHz clock, d moves on rdy
.param tc={1/600k} rdy=0.1u edge=2n

* case: input, trim4 (word 16 or 0) and the code that the input converts to
.param vinput=0.7902 t4=1
.param c9=1 c8=1 c7=1 c6=1 c5=1 c4=1 c3=0 c2=0 c1=1 c0=1

* trim word
vtrim0 trx0 0 0
vtrim1 trx1 0 0
vtrim2 trx2 0 0
vtrim3 trx3 0 0
vtrim4 trx4 0 {t4*vdd}
rtrim0 trx0 trim0 1k
rtrim1 trx1 trim1 1k
rtrim2 trx2 trim2 1k
rtrim3 trx3 trim3 1k
rtrim4 trx4 trim4 1k

* reference path
xladder vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid ladder
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 vtap trim_mux
xbuffer vdd 0 ibias vtap vdac vdac refbuf

* input
vinput vinx 0 {vinput}
rinput vinx vin 1k

* track in cycles 0 and 1, sample at the edge of cycle 2
vtrack trkx 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc + edge} 0)
vsample smpx 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc + edge} 0)
rtrack trkx trk 1k
rsample smpx smp 1k

* comparator clock, fires on the edges of cycles 3 to 12
vclock clkx 0 pulse(0 {vdd} {3*tc} {edge} {edge} {tc/2 - edge} {tc})
rclock clkx cmp_clk 1k

* sar decisions: the msb trial is held from tracking, each later trial rises as the bit before is decided
vd9 dx9 0 pwl(0 {vdd} {3*tc + rdy} {vdd} {3*tc + rdy + edge} {c9*vdd})
vd8 dx8 0 pwl(0 0 {3*tc + rdy} 0 {3*tc + rdy + edge} {vdd} {4*tc + rdy} {vdd} {4*tc + rdy + edge} {c8*vdd})
vd7 dx7 0 pwl(0 0 {4*tc + rdy} 0 {4*tc + rdy + edge} {vdd} {5*tc + rdy} {vdd} {5*tc + rdy + edge} {c7*vdd})
vd6 dx6 0 pwl(0 0 {5*tc + rdy} 0 {5*tc + rdy + edge} {vdd} {6*tc + rdy} {vdd} {6*tc + rdy + edge} {c6*vdd})
vd5 dx5 0 pwl(0 0 {6*tc + rdy} 0 {6*tc + rdy + edge} {vdd} {7*tc + rdy} {vdd} {7*tc + rdy + edge} {c5*vdd})
vd4 dx4 0 pwl(0 0 {7*tc + rdy} 0 {7*tc + rdy + edge} {vdd} {8*tc + rdy} {vdd} {8*tc + rdy + edge} {c4*vdd})
vd3 dx3 0 pwl(0 0 {8*tc + rdy} 0 {8*tc + rdy + edge} {vdd} {9*tc + rdy} {vdd} {9*tc + rdy + edge} {c3*vdd})
vd2 dx2 0 pwl(0 0 {9*tc + rdy} 0 {9*tc + rdy + edge} {vdd} {10*tc + rdy} {vdd} {10*tc + rdy + edge} {c2*vdd})
vd1 dx1 0 pwl(0 0 {10*tc + rdy} 0 {10*tc + rdy + edge} {vdd} {11*tc + rdy} {vdd} {11*tc + rdy + edge} {c1*vdd})
vd0 dx0 0 pwl(0 0 {11*tc + rdy} 0 {11*tc + rdy + edge} {vdd} {12*tc + rdy} {vdd} {12*tc + rdy + edge} {c0*vdd})
rd9 dx9 d9 1k
rd8 dx8 d8 1k
rd7 dx7 d7 1k
rd6 dx6 d6 1k
rd5 dx5 d5 1k
rd4 dx4 d4 1k
rd3 dx3 d3 1k
rd2 dx2 d2 1k
rd1 dx1 d1 1k
rd0 dx0 d0 1k

* sampling, dac, bit switches and comparator
xsample vdd 0 smp vmid top hold sample_switch
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbit9 vdd 0 vin vdac b9 trk d9 bit_switch units=512
xbit8 vdd 0 vin vdac b8 trk d8 bit_switch units=256
xbit7 vdd 0 vin vdac b7 trk d7 bit_switch units=128
xbit6 vdd 0 vin vdac b6 trk d6 bit_switch units=64
xbit5 vdd 0 vin vdac b5 trk d5 bit_switch units=32
xbit4 vdd 0 vin vdac b4 trk d4 bit_switch units=16
xbit3 vdd 0 vin vdac b3 trk d3 bit_switch units=8
xbit2 vdd 0 vin vdac b2 trk d2 bit_switch units=4
xbit1 vdd 0 vin vdac b1 trk d1 bit_switch units=2
xbit0 vdd 0 vin vdac b0 trk d0 bit_switch units=1
xbitd vdd 0 vin vdac bd trk 0 bit_switch units=1
xcompare vdd 0 hold top cmp_clk cmp rdy comparator

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

* ac probe for the top plate's capacitance, idle in the transients
itop 0 top dc 0 ac 0

* comparator outputs, wiring and the logic inputs
ccmp cmp 0 20f
crdy rdy 0 20f

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f
cwhold hold 0 15f
cwtrk trk 0 25f
cwsmp smp 0 10f
cwclk cmp_clk 0 10f
cwd9 d9 0 12f
cwd8 d8 0 12f
cwd7 d7 0 12f
cwd6 d6 0 12f
cwd5 d5 0 12f
cwd4 d4 0 12f
cwd3 d3 0 12f
cwd2 d2 0 12f
cwd1 d1 0 12f
cwd0 d0 0 12f

.control
set num_threads=1
save top vdac cmp b9 hold vmid
+ @n.xsample.xstopn.nsg13_lv_nmos[ide] @n.xsample.xstopn.nsg13_lv_nmos[ise]
+ @n.xsample.xstopp.nsg13_lv_pmos[ide] @n.xsample.xstopp.nsg13_lv_pmos[ise]
+ @n.xsample.xsholdn.nsg13_lv_nmos[ide] @n.xsample.xsholdn.nsg13_lv_nmos[ise]
+ @n.xsample.xsholdp.nsg13_lv_pmos[ide] @n.xsample.xsholdp.nsg13_lv_pmos[ise]
let tc = 1/600k
let t_sample = 2*tc
let t_open = t_sample + 50n
let t_last = 12*tc + 0.1u
let vhigh = @vdd[dc]

* three cases, one frame each: 0.79 V at word 16 (code 1011), 0.8 V at word 0 (1023),
* 2.7 mV at word 16 (3)
foreach case 0 1 2
  set label = near_full
  if $case = 1
    set label = full_word0
    alterparam vinput = 0.8
    alterparam t4 = 0
    alterparam c3 = 1
    alterparam c2 = 1
    reset
  end
  if $case = 2
    set label = near_zero
    alterparam vinput = 2.7m
    alterparam t4 = 1
    alterparam c9 = 0
    alterparam c8 = 0
    alterparam c7 = 0
    alterparam c6 = 0
    alterparam c5 = 0
    alterparam c4 = 0
    alterparam c3 = 0
    alterparam c2 = 0
    reset
  end
  tran 20n $&t_last 0 100n
  meas tran low min v(top) from=$&t_sample to=$&t_last
  meas tran high max v(top) from=$&t_sample to=$&t_last
  meas tran vdac_low min v(vdac) from=$&t_sample to=$&t_last
  meas tran vdac_start find v(vdac) at=$&t_sample
  meas tran msb_low min v(b9) from=$&t_sample to=$&t_last

  * the comparator's own decisions, read before each rdy, as a check on the d lines
  * at reltol 1e-4 a decision within about 0.3 mV of the trip point can come out wrong
  let code = 0
  let k = 3
  while k <= 12
    let t = k*tc + 0.09u
    meas tran q_at find v(cmp) at=$&t
    let code = 2*code + (q_at gt vhigh/2)
    let k = k + 1
  end

  * leakage charge into top and hold through their switches while open, from the dc terminal
  * currents. psp gives ide and ise for the terminals that it takes as drain and source, which
  * trade places with the sign of vds, and a pmos current with the opposite sign
  let top_n = @n.xsample.xstopn.nsg13_lv_nmos[ide]*(v(top) ge v(vmid)) + @n.xsample.xstopn.nsg13_lv_nmos[ise]*(v(top) lt v(vmid))
  let top_p = @n.xsample.xstopp.nsg13_lv_pmos[ide]*(v(top) le v(vmid)) + @n.xsample.xstopp.nsg13_lv_pmos[ise]*(v(top) gt v(vmid))
  let hold_n = @n.xsample.xsholdn.nsg13_lv_nmos[ide]*(v(hold) ge v(vmid)) + @n.xsample.xsholdn.nsg13_lv_nmos[ise]*(v(hold) lt v(vmid))
  let hold_p = @n.xsample.xsholdp.nsg13_lv_pmos[ide]*(v(hold) le v(vmid)) + @n.xsample.xsholdp.nsg13_lv_pmos[ise]*(v(hold) gt v(vmid))
  let top_leak = top_p - top_n
  let hold_leak = hold_p - hold_n
  meas tran top_charge integ top_leak from=$&t_open to=$&t_last
  meas tran hold_charge integ hold_leak from=$&t_open to=$&t_last
  let leak_charge = top_charge - hold_charge
  set charge$case = "$&leak_charge"

  let low_mv = 1000*low
  let over_mv = 1000*(high - vhigh)
  set low$case = "$&low_mv"
  set over$case = "$&over_mv"
  set vdac$case = "$&vdac_low"
  echo top_min_mv_$label = $&low_mv
  echo top_over_vdd_mv_$label = $&over_mv
  echo vdac_min_v_$label = $&vdac_low
  echo case $label vdac_at_sampling $&vdac_start msb_plate_min $&msb_low comparator_code $&code
end

* worst of the cases, from variables because vectors do not outlive their plot
let top_min_mv = $low0
if $low1 < top_min_mv
  let top_min_mv = $low1
end
if $low2 < top_min_mv
  let top_min_mv = $low2
end
let top_over_vdd_mv = $over0
if $over1 > top_over_vdd_mv
  let top_over_vdd_mv = $over1
end
if $over2 > top_over_vdd_mv
  let top_over_vdd_mv = $over2
end
let vdac_min_v = $vdac0
if $vdac1 < vdac_min_v
  let vdac_min_v = $vdac1
end
if $vdac2 < vdac_min_v
  let vdac_min_v = $vdac2
end
echo top_min_mv = $&top_min_mv
echo top_over_vdd_mv = $&top_over_vdd_mv
echo vdac_min_v = $&vdac_min_v

* top plate's capacitance as hold_match takes it, switch open, trk low and the comparator in reset
alter vsample dc=0
alter vtrack dc=0
alter itop ac=1
ac lin 1 1meg 1meg
let top_pf = 1e12/(2*pi*1e6*mag(v(top)))

* leakage drift of top less hold from the switch opening to the last decision, signed per case,
* the largest magnitude as the figure
let drift0 = 1e3*$charge0/(top_pf*1e-12)
let drift1 = 1e3*$charge1/(top_pf*1e-12)
let drift2 = 1e3*$charge2/(top_pf*1e-12)
let top_drift_mv = abs(drift0)
if abs(drift1) > top_drift_mv
  let top_drift_mv = abs(drift1)
end
if abs(drift2) > top_drift_mv
  let top_drift_mv = abs(drift2)
end
echo top_pf = $&top_pf
echo top_drift_mv_near_full = $&drift0
echo top_drift_mv_full_word0 = $&drift1
echo top_drift_mv_near_zero = $&drift2
echo top_drift_mv = $&top_drift_mv
.endc
.end
