refbuf loop gain in unity gain, whole dac on vdac, trim words 0 and 31
* direct newton does not converge on this netlist, so gmin stepping starts at once
.option noopiter

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* trim word
vtrim0 trx0 0 0
vtrim1 trx1 0 0
vtrim2 trx2 0 0
vtrim3 trx3 0 0
vtrim4 trx4 0 0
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
xdut vdd 0 ibias vtap inn out refbuf

* loop broken at the inn gate, which draws no current
vinject inn vdac dc 0 ac 1

* load current, for the load capacitance on vdac
vsense out vdac 0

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

* starting point for the operating point
.nodeset v(vdac)=0.8 v(vtap)=0.8 v(xdut.d1)=0.85 v(xdut.d2)=0.85 v(xdut.tail)=0.45 v(xdut.rg)=0.45 v(ibias)=0.3 v(vmid)=0.4

.control
set num_threads=1
save vdac inn i(vsense)

* rz_gm6 and its ratio to (CL + Cc)/Cc are printed for the word farther from that target,
* with CL the load on vdac measured from the current into it
let vhigh = @vdd[dc]
set high = "$&vhigh"
foreach word 0 31
  if $word = 31
    alter vtrim0 = $high
    alter vtrim1 = $high
    alter vtrim2 = $high
    alter vtrim3 = $high
    alter vtrim4 = $high
  end
  ac dec 20 10 100meg
  let hr = 1000*(@n.xdut.xm9.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vdss])
  let rz = @n.xdut.xm6.nsg13_lv_pmos[gm]/@n.xdut.xm8.nsg13_lv_pmos[gds]
  let vinp = @n.xdut.xm2.nsg13_lv_nmos[vgs] + @n.xdut.xm5.nsg13_lv_nmos[vds]
  let hr1 = 1000*(@n.xdut.xm1.nsg13_lv_nmos[vds] - @n.xdut.xm1.nsg13_lv_nmos[vdss])
  let hr2 = 1000*(@n.xdut.xm2.nsg13_lv_nmos[vds] - @n.xdut.xm2.nsg13_lv_nmos[vdss])
  let hr5 = 1000*(@n.xdut.xm5.nsg13_lv_nmos[vds] - @n.xdut.xm5.nsg13_lv_nmos[vdss])
  let supply = 1e6*abs(@n.xdut.xm3.nsg13_lv_pmos[ids] + @n.xdut.xm4.nsg13_lv_pmos[ids] + @n.xdut.xm6.nsg13_lv_pmos[ids])
  set hr$word = "$&hr"
  set rz$word = "$&rz"
  let load = imag(i(vsense)/v(vdac))/(2*pi*real(frequency))
  meas ac cl find load at=10k
  let cc = @c.xdut.xcc1.c1[capacitance] + @c.xdut.xcc2.c1[capacitance] + @c.xdut.xcc3.c1[capacitance] + @c.xdut.xcc4.c1[capacitance]
  let ratio = rz/(1 + cl/cc)
  set ratio$word = "$&ratio"
  set cl$word = "$&cl"
  set cc$word = "$&cc"
  let cl_pf = 1e12*cl
  let cc_pf = 1e12*cc
  let loop = v(vdac)/v(inn)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  wrdata loop_gain_word$word mag ph
  meas ac ugf when mag=0
  meas ac ph_ugf find ph when mag=0
  meas ac ph_dc find ph at=10
  meas ac gain_dc find mag at=10
  let pm = ph_ugf - ph_dc + 180
  set pm$word = "$&pm"
  echo word $word vtap $&vinp supply_ua $&supply headroom1 $&hr1 headroom2 $&hr2 headroom5 $&hr5 headroom9 $&hr rz_gm6 $&rz load_pf $&cl_pf cc_pf $&cc_pf ugf_hz $&ugf gain_db $&gain_dc pm $&pm
end

* vectors do not outlive their plot, so the worst case is taken from variables
let pm_worst = $pm0
if $pm31 < $pm0
  let pm_worst = $pm31
end
let hr_worst = $hr0
if $hr31 < $hr0
  let hr_worst = $hr31
end
let rz_gm6 = $rz0
let rz_gm6_ratio = $ratio0
let ctarget = 1 + $cl0/$cc0
if abs(ln($ratio31)) > abs(ln($ratio0))
  let rz_gm6 = $rz31
  let rz_gm6_ratio = $ratio31
  let ctarget = 1 + $cl31/$cc31
end
let load_pf = 1e12*$cl0
echo phase_margin_deg = $&pm_worst
echo replica_headroom_mv = $&hr_worst
echo rz_gm6 = $&rz_gm6
echo rz_gm6_target = $&ctarget
echo rz_gm6_ratio = $&rz_gm6_ratio
echo load_pf = $&load_pf
.endc
.end
