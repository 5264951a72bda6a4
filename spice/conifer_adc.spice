* conifer-adc top level, included by the benches, with build/logic/sar_logic.spice
.subckt conifer_adc vdd vss vref ibias vin clk rst_n start trim4 trim3 trim2 trim1 trim0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* reference path
xladder vref vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid ladder
xmux vdd vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ trim0 trim1 trim2 trim3 trim4 vtap trim_mux
xbuffer vdd vss ibias vtap vdac vdac refbuf

* capacitor array and its switches, widths scale with the plate
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbit9 vdd vss vin vdac b9 trk d9 bit_switch units=512
xbit8 vdd vss vin vdac b8 trk d8 bit_switch units=256
xbit7 vdd vss vin vdac b7 trk d7 bit_switch units=128
xbit6 vdd vss vin vdac b6 trk d6 bit_switch units=64
xbit5 vdd vss vin vdac b5 trk d5 bit_switch units=32
xbit4 vdd vss vin vdac b4 trk d4 bit_switch units=16
xbit3 vdd vss vin vdac b3 trk d3 bit_switch units=8
xbit2 vdd vss vin vdac b2 trk d2 bit_switch units=4
xbit1 vdd vss vin vdac b1 trk d1 bit_switch units=2
xbit0 vdd vss vin vdac b0 trk d0 bit_switch units=1
* the dummy unit samples vin and then always goes to vss
xbitd vdd vss vin vdac bd trk vss bit_switch units=1

* sampling and decision
xsample vdd vss smp vmid top hold sample_switch
xcompare vdd vss hold top cmp_clk cmp rdy comparator
xlogic vdd vss clk rst_n start cmp rdy trk smp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic

* routing estimates, about 0.1 fF/um
cw_vin vin vss 25f
cw_vdac vdac vss 25f
cw_vmid vmid vss 15f
cw_vtap vtap vss 10f
cw_hold hold vss 15f
cw_trk trk vss 25f
cw_smp smp vss 10f
cw_clk cmp_clk vss 10f
cw_cmp cmp vss 10f
cw_rdy rdy vss 10f
cw_d9 d9 vss 12f
cw_d8 d8 vss 12f
cw_d7 d7 vss 12f
cw_d6 d6 vss 12f
cw_d5 d5 vss 12f
cw_d4 d4 vss 12f
cw_d3 d3 vss 12f
cw_d2 d2 vss 12f
cw_d1 d1 vss 12f
cw_d0 d0 vss 12f

* reservoir on vdac, 9.8 pF, holds the msb plate near vdac while the other plates fall at sampling
xreservoir vdac vss cap_cmim w=81u l=81u
.ends conifer_adc
