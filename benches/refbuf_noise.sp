refbuf output noise at word 16 with the dac load, a .noise estimate
* the default sparse solver is kept, because klu breaks .noise
.option noopiter

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 dc {vref} ac 1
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
set sqrnoise

* integrated output noise on vdac, 1 Hz to 10 MHz
noise v(vdac) vref dec 20 1 10meg
setplot noise1
let density = 1e9*sqrt(onoise_spectrum)
let density_1hz_nv = density[0]
let density_100khz_nv = density[100]
echo density_1hz_nv = $&density_1hz_nv
echo density_100khz_nv = $&density_100khz_nv
setplot noise2
let noise_uv = 1e6*sqrt(onoise_total)
let noise_lsb = noise_uv/781.25
echo noise_uv = $&noise_uv
echo noise_lsb = $&noise_lsb

* check that rppd makes noise: tap 16 alone should show about sqrt(4kTR) of its thevenin resistance
noise v(t16) vref lin 2 1 1k
setplot noise3
let tap_nv = 1e9*sqrt(onoise_spectrum[1])
let tap_1hz_nv = 1e9*sqrt(onoise_spectrum[0])
echo tap16_noise_1hz_nv = $&tap_1hz_nv
let thevenin = (776/1067)*(291/1067)*1067*1008
let expected_nv = 1e9*sqrt(4*1.380649e-23*(273.15 + 27)*thevenin)
echo tap16_noise_nv = $&tap_nv
echo tap16_expected_nv_typ = $&expected_nv
.endc
.end
