refbuf core loop gain in unity gain, the dac and reservoir drawn from kit devices, taps of trim words 0 and 31
* direct newton does not converge on this netlist, so gmin stepping starts at once
.option noopiter

* supplies and bias
vdd vdd 0 {vdd}
vref vref 0 {vref}
ibias vdd ibx dc 0.5u
rshunt vdd ibx 200meg
rbias ibx ibias 1k

* taps t0 and t31 of the trim string, through the string's resistance at t16 and five pass gates
.param tap0={vref*760/1067} tap31={vref*791/1067}
vtapx tapx 0 {tap0}
rtap tapx vtap 75k
xdut vdd 0 ibias vtap inn out refbuf

* loop broken at the inn gate, which draws no current
vinject inn vdac dc 0 ac 1

* load current, for the load capacitance on vdac
vsense out vdac 0

* top plate on vmid, with the source resistance of the vmid string and its decoupling
vmidx midx 0 0.4
rmid midx vmid 850k
xdecap vmid 0 cap_cmim w=182u l=182u

* input held off the plates by the open vin gates
vinput vinx 0 0.4
rinput vinx vin 1k

* every bottom plate on vdac through its switch, as the dac and its bit switches with d high
* m copies the dac's 2 um units, which share one mismatch draw here; this deck runs no mismatch
* b9, 512 units
xc9 vmid b9 cap_cmim w=2u l=2u m=512
xref9 b9 0 vdac vdd sg13_lv_pmos w=16.38u l=0.13u ng=4 ad=3.727p as=3.727p pd=22.3u ps=22.3u
xgnd9 b9 0 0 0 sg13_lv_nmos w=0.512u l=0.13u ng=1 ad=0.1485p as=0.1485p pd=1.604u ps=1.604u
xinn9 b9 0 vin 0 sg13_lv_nmos w=59.9u l=0.13u ng=12 ad=12.13p as=12.13p pd=69.76u ps=69.76u
xinp9 b9 vdd vin vdd sg13_lv_pmos w=59.9u l=0.13u ng=12 ad=12.13p as=12.13p pd=69.76u ps=69.76u
* b8, 256 units
xc8 vmid b8 cap_cmim w=2u l=2u m=256
xref8 b8 0 vdac vdd sg13_lv_pmos w=8.192u l=0.13u ng=2 ad=2.171p as=2.171p pd=13.35u ps=13.35u
xgnd8 b8 0 0 0 sg13_lv_nmos w=0.256u l=0.13u ng=1 ad=0.07424p as=0.07424p pd=1.092u ps=1.092u
xinn8 b8 0 vin 0 sg13_lv_nmos w=29.95u l=0.13u ng=6 ad=6.44p as=6.44p pd=37.52u ps=37.52u
xinp8 b8 vdd vin vdd sg13_lv_pmos w=29.95u l=0.13u ng=6 ad=6.44p as=6.44p pd=37.52u ps=37.52u
* b7, 128 units
xc7 vmid b7 cap_cmim w=2u l=2u m=128
xref7 b7 0 vdac vdd sg13_lv_pmos w=4.096u l=0.13u ng=1 ad=1.393p as=1.393p pd=8.872u ps=8.872u
xgnd7 b7 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn7 b7 0 vin 0 sg13_lv_nmos w=14.98u l=0.13u ng=3 ad=3.594p as=3.594p pd=21.41u ps=21.41u
xinp7 b7 vdd vin vdd sg13_lv_pmos w=14.98u l=0.13u ng=3 ad=3.594p as=3.594p pd=21.41u ps=21.41u
* b6, 64 units
xc6 vmid b6 cap_cmim w=2u l=2u m=64
xref6 b6 0 vdac vdd sg13_lv_pmos w=2.048u l=0.13u ng=1 ad=0.6963p as=0.6963p pd=4.776u ps=4.776u
xgnd6 b6 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn6 b6 0 vin 0 sg13_lv_nmos w=7.488u l=0.13u ng=2 ad=1.984p as=1.984p pd=12.29u ps=12.29u
xinp6 b6 vdd vin vdd sg13_lv_pmos w=7.488u l=0.13u ng=2 ad=1.984p as=1.984p pd=12.29u ps=12.29u
* b5, 32 units
xc5 vmid b5 cap_cmim w=2u l=2u m=32
xref5 b5 0 vdac vdd sg13_lv_pmos w=1.024u l=0.13u ng=1 ad=0.3482p as=0.3482p pd=2.728u ps=2.728u
xgnd5 b5 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn5 b5 0 vin 0 sg13_lv_nmos w=3.744u l=0.13u ng=1 ad=1.273p as=1.273p pd=8.168u ps=8.168u
xinp5 b5 vdd vin vdd sg13_lv_pmos w=3.744u l=0.13u ng=1 ad=1.273p as=1.273p pd=8.168u ps=8.168u
* b4, 16 units
xc4 vmid b4 cap_cmim w=2u l=2u m=16
xref4 b4 0 vdac vdd sg13_lv_pmos w=0.512u l=0.13u ng=1 ad=0.1741p as=0.1741p pd=1.704u ps=1.704u
xgnd4 b4 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn4 b4 0 vin 0 sg13_lv_nmos w=1.872u l=0.13u ng=1 ad=0.6365p as=0.6365p pd=4.424u ps=4.424u
xinp4 b4 vdd vin vdd sg13_lv_pmos w=1.872u l=0.13u ng=1 ad=0.6365p as=0.6365p pd=4.424u ps=4.424u
* b3, 8 units
xc3 vmid b3 cap_cmim w=2u l=2u m=8
xref3 b3 0 vdac vdd sg13_lv_pmos w=0.256u l=0.13u ng=1 ad=0.08704p as=0.08704p pd=1.192u ps=1.192u
xgnd3 b3 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn3 b3 0 vin 0 sg13_lv_nmos w=0.936u l=0.13u ng=1 ad=0.3182p as=0.3182p pd=2.552u ps=2.552u
xinp3 b3 vdd vin vdd sg13_lv_pmos w=0.936u l=0.13u ng=1 ad=0.3182p as=0.3182p pd=2.552u ps=2.552u
* b2, 4 units
xc2 vmid b2 cap_cmim w=2u l=2u m=4
xref2 b2 0 vdac vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgnd2 b2 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn2 b2 0 vin 0 sg13_lv_nmos w=0.468u l=0.13u ng=1 ad=0.1591p as=0.1591p pd=1.616u ps=1.616u
xinp2 b2 vdd vin vdd sg13_lv_pmos w=0.468u l=0.13u ng=1 ad=0.1591p as=0.1591p pd=1.616u ps=1.616u
* b1, 2 units
xc1 vmid b1 cap_cmim w=2u l=2u m=2
xref1 b1 0 vdac vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgnd1 b1 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn1 b1 0 vin 0 sg13_lv_nmos w=0.234u l=0.13u ng=1 ad=0.07956p as=0.07956p pd=1.148u ps=1.148u
xinp1 b1 vdd vin vdd sg13_lv_pmos w=0.234u l=0.13u ng=1 ad=0.07956p as=0.07956p pd=1.148u ps=1.148u
* b0, 1 unit
xc0 vmid b0 cap_cmim w=2u l=2u m=1
xref0 b0 0 vdac vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgnd0 b0 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinn0 b0 0 vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinp0 b0 vdd vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
* bd, 1 unit
xcd vmid bd cap_cmim w=2u l=2u m=1
xrefd bd 0 vdac vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgndd bd 0 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.0435p as=0.0435p pd=0.88u ps=0.88u
xinnd bd 0 vin 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xinpd bd vdd vin vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* wire estimates, as at the top level
cwvin vin 0 25f
cwvdac vdac 0 25f
cwvmid vmid 0 15f
cwvtap vtap 0 10f

* reservoir on vdac, as at the top level
xreservoir vdac 0 cap_cmim w=81u l=81u

* starting point for the operating point
.nodeset v(vdac)=0.8 v(vtap)=0.8 v(xdut.d1)=0.85 v(xdut.d2)=0.85 v(xdut.tail)=0.45 v(xdut.rg)=0.45 v(ibias)=0.3 v(vmid)=0.4

.control
set num_threads=1
save vdac inn i(vsense)

* rz_gm6 and its ratio to (CL + Cc)/Cc are printed for the word farther from that target,
* with CL the load on vdac measured from the current into it
let vtap31 = @vref[dc]*791/1067
set tap31 = "$&vtap31"
foreach word 0 31
  if $word = 31
    alter vtapx = $tap31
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
