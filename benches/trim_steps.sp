refbuf output over the 32 trim words, dc
* direct newton does not converge on this netlist, so gmin stepping starts at once
.option noopiter reltol=1e-5

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trim word, bit k of the swept word on trimk
vword word 0 0
btrim0 trx0 0 v={vdd}*(floor((v(word) + 0.5)/1) - 2*floor((v(word) + 0.5)/2))
btrim1 trx1 0 v={vdd}*(floor((v(word) + 0.5)/2) - 2*floor((v(word) + 0.5)/4))
btrim2 trx2 0 v={vdd}*(floor((v(word) + 0.5)/4) - 2*floor((v(word) + 0.5)/8))
btrim3 trx3 0 v={vdd}*(floor((v(word) + 0.5)/8) - 2*floor((v(word) + 0.5)/16))
btrim4 trx4 0 v={vdd}*(floor((v(word) + 0.5)/16) - 2*floor((v(word) + 0.5)/32))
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
xdut vdd 0 ibias vtap vdac vdac refbuf

* every bottom plate on vdac, top plate on vmid
vtrack trkx 0 0
rtrack trkx trk 1k
vdecide dx 0 {vdd}
rdecide dx dhi 1k
vinput vinx 0 0.4
rinput vinx vin 1k
xdac vmid b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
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
cwtrk trk 0 25f
cwd dhi 0 120f

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

.control
set num_threads=1
save vdac vtap t16 vref vdd#branch vref#branch
dc vword 0 31 1
let step = 1000*(vdac[1,31] - vdac[0,30])
let min_step_mv = vecmin(step)
let max_step_mv = vecmax(step)
let span_mv = 1000*(vdac[31] - vdac[0])
let offset_mv = 1000*(vdac[16] - vtap[16])
let vdac16 = vdac[16]
let tap16_error_lsb = (t16[16] - vref[16]*776/1067)/0.78125e-3
let supply_ua = -vdd#branch[16]*1e6
let reference_ua = -vref#branch[16]*1e6
echo min_step_mv = $&min_step_mv
echo max_step_mv = $&max_step_mv
echo span_mv = $&span_mv
echo vdac16 = $&vdac16
echo tap16_error_lsb = $&tap16_error_lsb
echo offset_mv = $&offset_mv
echo supply_ua = $&supply_ua
echo reference_ua = $&reference_ua
.endc
.end
