supply ripple from vdd to vdac and to top less hold, every block on the one rippled supply
* direct newton does not converge on this netlist, so gmin stepping starts at once
.option noopiter method=gear reltol=1e-4

* supply through its source impedance, 5 mV of 600 kHz ripple in the transient
* 100 pF stands for the supply net's own capacitance, its pole with the 2 ohm far above the ripple
.param ripple=0 tc={1/600k} edge=2n
vsupply vsx 0 dc {vdd} ac 1 sin({vdd} {ripple} 600k 0 0 0)
rsupply vsx vdd 2
csupply vdd 0 100p
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trim word 16, the high level taken from the rippled supply as the logic would give it
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

* reference path
xladder vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid ladder
xmux vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 vtap trim_mux
xbuffer vdd 0 ibias vtap vdac vdac refbuf

* conversion state of code 1008, bits 9 to 4 on vdac and the rest on vss, after tracking
* 0.783 V from 0.1 us to tc in the transient, so that the top plate ends about 4 mV above hold
vinput vinx 0 0.783
rinput vinx vin 1k
vtrack trkx 0 pwl(0 0 0.1u 0 {0.1u + edge} {vdd} {tc} {vdd} {tc + edge} 0)
rtrack trkx trk 1k
rsample trkx smp 1k
rd9 vdd d9 1k
rd8 vdd d8 1k
rd7 vdd d7 1k
rd6 vdd d6 1k
rd5 vdd d5 1k
rd4 vdd d4 1k
rd3 0 d3 1k
rd2 0 d2 1k
rd1 0 d1 1k
rd0 0 d0 1k

* comparator held in reset, because its firing stopped the transient on the time step at
* slow_cold; the error is read at the instants where it would fire
vclock clkx 0 0
rclock clkx cmp_clk 1k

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

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f
cwhold hold 0 15f
cwtrk trk 0 25f
cwsmp smp 0 10f
cwclk cmp_clk 0 10f
cwcmp cmp 0 10f
cwrdy rdy 0 10f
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

.nodeset v(vdac)=0.8 v(vtap)=0.8 v(xbuffer.d1)=0.85 v(xbuffer.d2)=0.85 v(xbuffer.tail)=0.45 v(xbuffer.rg)=0.45 v(ibias)=0.3 v(vmid)=0.4 v(top)=0.4 v(hold)=0.4
.nodeset v(xcompare.q_int)=0 v(xcompare.qb_int)={vdd}

.control
set num_threads=1
save vdd vdac top hold
let tc = 1/600k
let tsettled = 4*tc

* rejection, positive for attenuation, referred to the vdd pin past the source impedance
ac dec 40 10k 10meg
let psrr_vdac = db(v(vdd)/v(vdac))
let psrr_top = db(v(vdd)/(v(top) - v(hold)))
meas ac psrr_vdac_600k_db find psrr_vdac at=600k
meas ac psrr_vdac_1200k_db find psrr_vdac at=1.2meg
meas ac psrr_top_600k_db find psrr_top at=600k
meas ac psrr_top_1200k_db find psrr_top at=1.2meg
meas ac psrr_vdac_dc_db find psrr_vdac at=10k
let psrr_vdac_min_db = min(psrr_vdac_600k_db, psrr_vdac_1200k_db)
echo psrr_vdac_min_db = $&psrr_vdac_min_db

* tracking, then the same conversion without and with 5 mV of ripple; the peak over the settled
* part covers every phase of the ripple against the firing instants
tran 10n 13.34u 0 20n
linearize v(top) v(hold)
set quiet = $curplot
alterparam ripple = 5m
reset
tran 10n 13.34u 0 20n
linearize v(top) v(hold)
let error_trace = (v(top) - v(hold)) - ({$quiet}.v(top) - {$quiet}.v(hold))
let window = time ge tsettled
let ripple_error_mv = 1000*vecmax(abs(error_trace)*window)
let ripple_error_lsb = ripple_error_mv/0.78125
echo ripple_error_mv = $&ripple_error_mv
echo ripple_error_lsb = $&ripple_error_lsb

* ripple at 600 kHz that keeps the error under a quarter lsb, scaled linearly from the 5 mV run
let ripple_limit_mv = 5*0.25/ripple_error_lsb
echo ripple_limit_mv = $&ripple_limit_mv

* at the firing instants alone, where ripple at the clock frequency gives one phase
let k = 4
let fire_mv = 0
while k <= 7
  let t_fire = k*tc - 5n
  meas tran error_at find error_trace at=$&t_fire
  if abs(1000*error_at) > fire_mv
    let fire_mv = abs(1000*error_at)
  end
  let k = k + 1
end
let ripple_fire_mv = fire_mv
echo ripple_fire_mv = $&ripple_fire_mv
.endc
.end
