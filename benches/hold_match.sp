hold_match: small-signal capacitance of the top plate and of the hold node, real bit switches in a code's state
.include spice/dac.spice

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

* converting: input held, switches open, comparator in reset
vinput vinx 0 0.2
rinput vinx vin 1k
vtrack trkx 0 0
rtrack trkx trk 1k
vsample smpx 0 0
rsample smpx smp 1k
vclock clkx 0 0
rclock clkx cmp_clk 1k

* d lines, set to the state of a code below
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

* comparator outputs and wire estimates, as at the top level
cq q 0 20f
crdy rdy 0 20f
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

* dc paths for the open sample switches, far above the impedance at 1 MHz
rbleed_top top vmid 10g
rbleed_hold hold vmid 10g

itop 0 top dc 0 ac 1
ihold 0 hold dc 0 ac 0

.csparam supply={vdd}

* A state is the code with bit 0 raised, as the converter holds it for its last decision. The
* capacitance at each frequency is 1/(2 pi f |Z|). hold_ratio is hold over top at 1 MHz in the
* state of code 16.
.control
set num_threads=1
foreach code 16 1008
  let state = 2*floor($code/2) + 1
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

  * 1 to 100 MHz in 1 MHz steps, so that 1, 30 and 100 MHz are points 0, 29 and 99
  alter itop ac=1
  alter ihold ac=0
  ac lin 100 1meg 100meg
  let top_pf = 1e12/(2*pi*frequency*mag(v(top)))
  let top1 = top_pf[0]
  let top30 = top_pf[29]
  let top100 = top_pf[99]
  set top1 = "$&top1"
  set top30 = "$&top30"
  set top100 = "$&top100"
  destroy all
  alter itop ac=0
  alter ihold ac=1
  ac lin 100 1meg 100meg
  let hold_pf = 1e12/(2*pi*frequency*mag(v(hold)))
  echo top_pf_code{$code}_1meg = $top1
  echo top_pf_code{$code}_30meg = $top30
  echo top_pf_code{$code}_100meg = $top100
  let hold1 = hold_pf[0]
  let hold30 = hold_pf[29]
  let hold100 = hold_pf[99]
  echo hold_pf_code{$code}_1meg = $&hold1
  echo hold_pf_code{$code}_30meg = $&hold30
  echo hold_pf_code{$code}_100meg = $&hold100
  let ratio = hold1/$top1
  let ratio30 = hold30/$top30
  echo hold_ratio_code{$code}_1meg = $&ratio
  echo hold_ratio_code{$code}_30meg = $&ratio30
  if $code = 16
    echo hold_ratio = $&ratio
  end
  destroy all
end
.endc
.end
