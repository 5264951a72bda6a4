refbuf settling through the real switches, ladder and mux, after a full-scale input step
.option method=gear reltol=1e-4

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* frame timing, 600 kHz clock
.param tc={1/600k} rdy=0.1u edge=2n
* hold1 and hold2 freeze the switches after the msb and the heavy transition to find final values
.param hold1=0 hold2=0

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

* input, 0.79 V in the frame before and 0.2 V in the measured frame
vinput vinx 0 pwl(0 0.79 {12*tc + rdy} 0.79 {12*tc + rdy + edge} 0.2)
rinput vinx vin 1k

* track in cycles 0 and 1, sample at the edge of cycle 2
vtrack trkx 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc + edge} 0 {12*tc + rdy} 0 {12*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0)
vsample smpx 0 pwl(0 {vdd} {2*tc} {vdd} {2*tc + edge} 0 {12*tc + rdy} 0 {12*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0)
rtrack trkx trk 1k
rsample smpx smp 1k

* sar decisions, code 1011 in the frame before and 256 in the measured frame
vd9 dx9 0 pwl(0 0 {2*tc} 0 {2*tc + edge} {vdd} {15*tc + rdy + hold1} {vdd} {15*tc + rdy + hold1 + edge} 0)
vd8 dx8 0 pwl(0 0 {3*tc + rdy} 0 {3*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {15*tc + rdy + hold1} 0 {15*tc + rdy + hold1 + edge} {vdd})
vd7 dx7 0 pwl(0 0 {4*tc + rdy} 0 {4*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {16*tc + rdy + hold1 + hold2} 0 {16*tc + rdy + hold1 + hold2 + edge} {vdd} {17*tc + rdy + hold1 + hold2} {vdd} {17*tc + rdy + hold1 + hold2 + edge} 0)
vd6 dx6 0 pwl(0 0 {5*tc + rdy} 0 {5*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {17*tc + rdy + hold1 + hold2} 0 {17*tc + rdy + hold1 + hold2 + edge} {vdd} {18*tc + rdy + hold1 + hold2} {vdd} {18*tc + rdy + hold1 + hold2 + edge} 0)
vd5 dx5 0 pwl(0 0 {6*tc + rdy} 0 {6*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {18*tc + rdy + hold1 + hold2} 0 {18*tc + rdy + hold1 + hold2 + edge} {vdd} {19*tc + rdy + hold1 + hold2} {vdd} {19*tc + rdy + hold1 + hold2 + edge} 0)
vd4 dx4 0 pwl(0 0 {7*tc + rdy} 0 {7*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {19*tc + rdy + hold1 + hold2} 0 {19*tc + rdy + hold1 + hold2 + edge} {vdd} {20*tc + rdy + hold1 + hold2} {vdd} {20*tc + rdy + hold1 + hold2 + edge} 0)
vd3 dx3 0 pwl(0 0 {8*tc + rdy} 0 {8*tc + rdy + edge} {vdd} {9*tc + rdy} {vdd} {9*tc + rdy + edge} 0 {20*tc + rdy + hold1 + hold2} 0 {20*tc + rdy + hold1 + hold2 + edge} {vdd} {21*tc + rdy + hold1 + hold2} {vdd} {21*tc + rdy + hold1 + hold2 + edge} 0)
vd2 dx2 0 pwl(0 0 {9*tc + rdy} 0 {9*tc + rdy + edge} {vdd} {10*tc + rdy} {vdd} {10*tc + rdy + edge} 0 {21*tc + rdy + hold1 + hold2} 0 {21*tc + rdy + hold1 + hold2 + edge} {vdd} {22*tc + rdy + hold1 + hold2} {vdd} {22*tc + rdy + hold1 + hold2 + edge} 0)
vd1 dx1 0 pwl(0 0 {10*tc + rdy} 0 {10*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {22*tc + rdy + hold1 + hold2} 0 {22*tc + rdy + hold1 + hold2 + edge} {vdd} {23*tc + rdy + hold1 + hold2} {vdd} {23*tc + rdy + hold1 + hold2 + edge} 0)
vd0 dx0 0 pwl(0 0 {11*tc + rdy} 0 {11*tc + rdy + edge} {vdd} {14*tc} {vdd} {14*tc + edge} 0 {23*tc + rdy + hold1 + hold2} 0 {23*tc + rdy + hold1 + hold2 + edge} {vdd} {24*tc + rdy + hold1 + hold2} {vdd} {24*tc + rdy + hold1 + hold2 + edge} 0)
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

* breakpoints at the measurement times, so that meas reads simulated points and not interpolated ones
vmark mark 0 pwl(0 0 {14*tc + 1.2u} 1m {15*tc + hold1} 0 {15*tc + rdy + 1.2u + hold1} 1m {16*tc + hold1 + hold2} 0 {17*tc + hold1 + hold2} 1m {18*tc + hold1 + hold2} 0 {19*tc + hold1 + hold2} 1m {20*tc + hold1 + hold2} 0 {21*tc + hold1 + hold2} 1m {22*tc + hold1 + hold2} 0 {23*tc + hold1 + hold2} 1m {24*tc + hold1 + hold2} 0)
rmark mark 0 1meg

* sampling, dac and bit switches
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

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f
cwhold hold 0 15f
cwtrk trk 0 25f
cwsmp smp 0 10f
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

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

.control
set num_threads=1
save vdac vtap vmid top
let tc = 1/600k

* normal frames
* vdac rings for about 1 us after a heavy transition, and longer steps damp the ringing
tran 20n 40.2u 0 20n
let t_msb = 14*tc + 1.2u
let t_heavy = 15*tc + 0.1u + 1.2u
meas tran v_msb find v(vdac) at=$&t_msb
meas tran v_heavy find v(vdac) at=$&t_heavy
set v_msb = "$&v_msb"
set v_heavy = "$&v_heavy"
let k = 3
while k <= 12
  let t = (12 + k)*tc
  meas tran vtap_at find v(vtap) at=$&t
  meas tran vdac_at find v(vdac) at=$&t
  echo decision $&k vtap $&vtap_at vdac $&vdac_at
  let k = k + 1
end

* the same frames with the switches held after each transition
alterparam hold1 = 4u
alterparam hold2 = 4u
reset
tran 20n 34.72u 0 20n
let t_final_msb = 15*tc + 4u
let t_final_heavy = 16*tc + 8u
meas tran final_msb find v(vdac) at=$&t_final_msb
meas tran final_heavy find v(vdac) at=$&t_final_heavy
let error_mv = 1000*abs($v_msb - final_msb)
let error_worst_mv = 1000*abs($v_heavy - final_heavy)
echo error_mv = $&error_mv
echo error_worst_mv = $&error_worst_mv

* signed, vdac less its final value, for the model
let error_signed_mv = 1000*($v_msb - final_msb)
let error_worst_signed_mv = 1000*($v_heavy - final_heavy)
echo error_signed_mv = $&error_signed_mv
echo error_worst_signed_mv = $&error_worst_signed_mv
.endc
.end
