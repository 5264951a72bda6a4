refbuf start-up from a dead supply, trim words 0 and 31
.option method=gear reltol=1e-4

* supplies, reference and bias come up together over 10 us from 0 V
.param ramp=10u
* high selects trim word 31, else word 0
.param high=0
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vref vref 0 pwl(0 0 {ramp} {vref})
ibias vdd ibx pwl(0 0 {ramp} 0.5u)
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trim word, its levels ride on the supply ramp
vtrim0 trx0 0 pwl(0 0 {ramp} {high*vdd})
vtrim1 trx1 0 pwl(0 0 {ramp} {high*vdd})
vtrim2 trx2 0 pwl(0 0 {ramp} {high*vdd})
vtrim3 trx3 0 pwl(0 0 {ramp} {high*vdd})
vtrim4 trx4 0 pwl(0 0 {ramp} {high*vdd})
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

* every bottom plate on vdac, top plate on vmid through the sample switch
vtrack trkx 0 0
rtrack trkx trk 1k
vdecide dx 0 pwl(0 0 {ramp} {vdd})
rdecide dx dhi 1k
vsample smpx 0 pwl(0 0 {ramp} {vdd})
rsample smpx smp 1k
vinput vinx 0 0
rinput vinx vin 1k
xsample vdd 0 smp vmid top hold sample_switch
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbit9 vdd 0 vin vdac b9 trk dhi bit_switch units=512
xbit8 vdd 0 vin vdac b8 trk dhi bit_switch units=256
xbit7 vdd 0 vin vdac b7 trk dhi bit_switch units=128
xbit6 vdd 0 vin vdac b6 trk dhi bit_switch units=64
xbit5 vdd 0 vin vdac b5 trk dhi bit_switch units=32
xbit4 vdd 0 vin vdac b4 trk dhi bit_switch units=16
xbit3 vdd 0 vin vdac b3 trk dhi bit_switch units=8
xbit2 vdd 0 vin vdac b2 trk dhi bit_switch units=4
xbit1 vdd 0 vin vdac b1 trk dhi bit_switch units=2
xbit0 vdd 0 vin vdac b0 trk dhi bit_switch units=1
xbitd vdd 0 vin vdac bd trk 0 bit_switch units=1

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f
cwhold hold 0 15f
cwtrk trk 0 25f
cwsmp smp 0 10f
cwd dhi 0 120f

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

.control
set num_threads=1
save vdac vtap vref

* uic starts every node at 0 V with no operating point
foreach word 0 31
  if $word = 31
    alterparam high = 1
    reset
  end
  tran 5n 25u 0 50n uic
  let error = abs(v(vdac) - v(vtap))
  let last = length(error) - 1
  let error_end = error[last]
  let vtap_end = v(vtap)[last]
  let vref_end = v(vref)[last]
  let vtap_nominal = (760 + $word)/1067*vref_end
  * vdac and vtap both still near 0 V would also read within 1 mV
  if error_end < 1m and abs(vtap_end - vtap_nominal) < 10m
    meas tran settled when error=1m cross=last
    let settled_us = 1e6*settled
    set settled$word = "$&settled_us"
    echo startup_word{$word}_us = $&settled_us
  else
    set settled$word = -1
    let error_end_mv = 1000*error_end
    echo word $word has not started with vdac less vtap $&error_end_mv mV and vtap $&vtap_end V at the end
  end
end

* a word that did not start leaves startup_us unprinted, so the row fails
if $settled0 < 0 or $settled31 < 0
  echo startup_us not found
else
  let startup_us = $settled0
  if $settled31 > $settled0
    let startup_us = $settled31
  end
  echo startup_us = $&startup_us
end
.endc
.end
