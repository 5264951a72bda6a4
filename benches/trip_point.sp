trip_point: in-situ comparator trip point in the conversion states of codes 16, 511, 512 and 1008
.option method=gear reltol=1e-5 noinit rshunt=1e15

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trial timing: sample at ts, fire at tfire
.param ts=20n edge=2n tfire=1.62u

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

* dc input, moved by the search
vinput vinx 0 0.4
rinput vinx vin 1k

* track from the operating point, sample at ts
vtrack trkx 0 pwl(0 {vdd} {ts} {vdd} {ts + edge} 0)
vsample smpx 0 pwl(0 {vdd} {ts} {vdd} {ts + edge} 0)
rtrack trkx trk 1k
rsample smpx smp 1k

* d lines, held in the state from tracking as the msb trial is in the converter
vd9 dx9 0 0
vd8 dx8 0 0
vd7 dx7 0 0
vd6 dx6 0 0
vd5 dx5 0 0
vd4 dx4 0 0
vd3 dx3 0 0
vd2 dx2 0 0
vd1 dx1 0 0
vd0 dx0 0 0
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

* one firing
vclock clkx 0 pwl(0 0 {tfire} 0 {tfire + edge} {vdd})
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
xcompare vdd 0 hold top cmp_clk q rdy comparator

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

* the logic's inputs on cmp and rdy, as the synthesised netlist connects them
xload_o21ai load_o21ai q vdd vdd vdd 0 sg13g2_o21ai_1
xload_mux7 load_mux7 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux6 load_mux6 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux5 load_mux5 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux4 load_mux4 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux3 load_mux3 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux2 load_mux2 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux1 load_mux1 0 q vdd vdd 0 sg13g2_mux2_1
xload_mux0 load_mux0 0 q vdd vdd 0 sg13g2_mux2_1
xload_nor2b load_nor2b q 0 vdd 0 sg13g2_nor2b_1
xload_rdy load_rdy rdy vdd 0 sg13g2_buf_4

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f
cwhold hold 0 15f
cwtrk trk 0 25f
cwsmp smp 0 10f
cwclk cmp_clk 0 10f
cwq q 0 10f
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

.nodeset v(xcompare.q_int)={vdd} v(xcompare.qb_int)=0
.csparam supply={vdd}
.csparam fire={tfire}

* A state is the code with bit 0 raised, the last trial of a conversion that reads that code or
* the next. Each trial starts from the tracking operating point, samples, and fires once.
* Estimated parts: the wire loads, and the state itself, which every plate takes at sampling
* instead of one bit a clock. The top plate keeps its sampled charge either way, so the firing
* sees the converter's top plate less about 15 us of leakage.
* trip is the top plate above hold just before the firing at which q falls, the mean of the last
* trials either side, after the input is bisected within 1.2 mV of the state's ideal level down to
* 0.0375 mV (0.048 LSB). A search that never sees both decisions prints an error and no figure.
.control
set num_threads=1
let half = supply/2
let bracket = 1.2m
let before = fire - 5n
let after = fire + 0.1u

* vdac at tracking, for the ideal level of each state
op
let vdac_dc = v(vdac)
set vdac_value = "$&vdac_dc"
destroy all

set states = ( 16 511 512 1008 )
set trip_worst = 0
set trip_max = -1e3
set trip_min = 1e3
set found = 0
foreach code $states
  let state = 2*floor($code/2) + 1
  let ideal = $vdac_value*state/1024

  * d levels of the state, bit 9 first
  let rest = state
  let weight = 512
  let bit = 9
  while bit ge 0
    let level = 0
    if rest ge weight
      let level = supply
      let rest = rest - weight
    end
    set source = vd$&bit
    alter @$source[dc] = $&level
    let weight = weight/2
    let bit = bit - 1
  end

  * bisection, q high once the input is above the trip point; the search keeps its state in
  * variables, because vectors made while a tran plot is current go with it
  let low = ideal - bracket
  let high = ideal + bracket
  set low_value = "$&low"
  set high_value = "$&high"
  set seen_low = 0
  set seen_high = 0
  set difference_low = 0
  set difference_high = 0
  repeat 6
    let middle = ($low_value + $high_value)/2
    set middle_value = "$&middle"
    alter @vinput[dc] = $&middle
    save v(q) v(top) v(hold)
    tran 2n $&after 0 20n
    meas tran q_trial find v(q) at=$&after
    meas tran top_trial find v(top) at=$&before
    meas tran hold_trial find v(hold) at=$&before
    let difference = top_trial - hold_trial
    if q_trial > half
      set high_value = "$middle_value"
      set seen_high = 1
      set difference_high = "$&difference"
    else
      set low_value = "$middle_value"
      set seen_low = 1
      set difference_low = "$&difference"
    end
    destroy all
  end

  if $seen_low = 1 & $seen_high = 1
    let trip_mv = 1e3*($difference_low + $difference_high)/2
    let input_mv = 1e3*(($low_value + $high_value)/2 - ideal)
    echo state $code input above its ideal level $&input_mv mV
    echo trip{$code}_mv = $&trip_mv
    if abs(trip_mv) > abs($trip_worst)
      set trip_worst = "$&trip_mv"
    end
    if trip_mv > $trip_max
      set trip_max = "$&trip_mv"
    end
    if trip_mv < $trip_min
      set trip_min = "$&trip_mv"
    end
    let found = $found + 1
    set found = "$&found"
  else
    echo error: trip point of state $code outside the bracket of +-1.2 mV at the input
  end
end

if $found = 4
  let trip_spread = $trip_max - $trip_min
  echo trip_worst_mv = $trip_worst
  echo trip_spread_mv = $&trip_spread
end
.endc
.end
