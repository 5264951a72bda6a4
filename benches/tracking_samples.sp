tracking_samples: the input network tracking a 4.9 kHz sine, sampled at the model's instants
* trk comes from the command that runs this deck, falling at the model's sampling instants;
* the top plate is held at vmid, and the weighted bottom-plate voltage is what the plates hold

vvdd vdd 0 {vdd}
vvref vref_s 0 {vref}
rvref vref_s vref 10
vvin vin_s 0 sin(0.4 {amplitude} {frequency} 0 0 0)
rvin vin_s vin 1k
cw_vin vin 0 25f

rtrk trk_s trk 100
vsmp smp_s 0 {vdd}
rsmp smp_s smp 100

xladder vref 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid ladder
* the plates go to vss while trk is low, so vdac carries no current here
vdac vdac 0 0.8

xsample vdd 0 smp vmid top hold sample_switch
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbit9 vdd 0 vin vdac b9 trk 0 bit_switch units=512
xbit8 vdd 0 vin vdac b8 trk 0 bit_switch units=256
xbit7 vdd 0 vin vdac b7 trk 0 bit_switch units=128
xbit6 vdd 0 vin vdac b6 trk 0 bit_switch units=64
xbit5 vdd 0 vin vdac b5 trk 0 bit_switch units=32
xbit4 vdd 0 vin vdac b4 trk 0 bit_switch units=16
xbit3 vdd 0 vin vdac b3 trk 0 bit_switch units=8
xbit2 vdd 0 vin vdac b2 trk 0 bit_switch units=4
xbit1 vdd 0 vin vdac b1 trk 0 bit_switch units=2
xbit0 vdd 0 vin vdac b0 trk 0 bit_switch units=1
xbitd vdd 0 vin vdac bd trk 0 bit_switch units=1

* trapezoidal integration rang by a few mV on vin and the plates at the 50 ns steps
.option method=gear reltol=1e-4
.end
