ladder tap t16 against its nominal ratio, dc, one sample a run
.option reltol=1e-6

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

* ladder loaded by the mux, the mux by the buffer's input
xladder vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid ladder
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 vtap trim_mux
xbuffer vdd 0 ibias vtap vdac vdac refbuf

* wire estimates, as at the top level
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f

.nodeset v(vdac)=0.8 v(vtap)=0.8 v(xbuffer.d1)=0.85 v(xbuffer.d2)=0.85 v(xbuffer.tail)=0.45 v(xbuffer.rg)=0.45 v(ibias)=0.3 v(vmid)=0.4

.control
set num_threads=1
save t16 vref vtap
op
* t16 sits 776 tap units above vss in a string of 1067
let ladder_tap_mv = 1000*(v(t16) - v(vref)*776/1067)
let ladder_tap_lsb = ladder_tap_mv/0.78125
echo ladder_tap_mv = $&ladder_tap_mv
echo ladder_tap_lsb = $&ladder_tap_lsb
.endc
.end
