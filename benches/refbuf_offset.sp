refbuf offset at trim word 16, dc, one sample a run
* direct newton does not converge on this netlist, so gmin stepping starts at once
.option noopiter reltol=1e-6

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trim word 16
vtrim0 trx0 0 0
vtrim1 trx1 0 0
vtrim2 trx2 0 0
vtrim3 trx3 0 0
vtrim4 trx4 0 {vdd}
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

* every bottom plate on vdac, as trim_steps holds them
* the dac array and the reservoir are open at dc and left out, the switches' leakage is the load
vtrack trkx 0 0
rtrack trkx trk 1k
vdecide dx 0 {vdd}
rdecide dx dhi 1k
vinput vinx 0 0.4
rinput vinx vin 1k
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

.nodeset v(vdac)=0.8 v(vtap)=0.8 v(xbuffer.d1)=0.85 v(xbuffer.d2)=0.85 v(xbuffer.tail)=0.45 v(xbuffer.rg)=0.45 v(ibias)=0.3 v(vmid)=0.4

.control
set num_threads=1
save vdac vtap
op
let buffer_offset_mv = 1000*(v(vdac) - v(vtap))
echo buffer_offset_mv = $&buffer_offset_mv
.endc
.end
