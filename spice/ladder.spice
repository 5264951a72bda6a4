.subckt ladder vref vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vmid

* trim string, 1067 tap units, 1.03 mV a unit at 1.1 V, t16 at 776/1067 of vref
* the outer parts are drawn in long units. their end resistance tracks neither the
* sheet nor its temperature, so the ends below and above t16 (40 + 16 and 15 + 6)
* are kept in the 776:291 ratio of the resistance, and t16 holds at every res corner

* 760 units below t0
* 19 tap units each at typ, tap width so that field and current density match
xlow0 vss s1 vss rppd w=1u l=75.21u b=0
xlow1 s1 s2 vss rppd w=1u l=75.21u b=0
xlow2 s2 s3 vss rppd w=1u l=75.21u b=0
xlow3 s3 s4 vss rppd w=1u l=75.21u b=0
xlow4 s4 s5 vss rppd w=1u l=75.21u b=0
xlow5 s5 s6 vss rppd w=1u l=75.21u b=0
xlow6 s6 s7 vss rppd w=1u l=75.21u b=0
xlow7 s7 s8 vss rppd w=1u l=75.21u b=0
xlow8 s8 s9 vss rppd w=1u l=75.21u b=0
xlow9 s9 s10 vss rppd w=1u l=75.21u b=0
xlow10 s10 s11 vss rppd w=1u l=75.21u b=0
xlow11 s11 s12 vss rppd w=1u l=75.21u b=0
xlow12 s12 s13 vss rppd w=1u l=75.21u b=0
xlow13 s13 s14 vss rppd w=1u l=75.21u b=0
xlow14 s14 s15 vss rppd w=1u l=75.21u b=0
xlow15 s15 s16 vss rppd w=1u l=75.21u b=0
xlow16 s16 s17 vss rppd w=1u l=75.21u b=0
xlow17 s17 s18 vss rppd w=1u l=75.21u b=0
xlow18 s18 s19 vss rppd w=1u l=75.21u b=0
xlow19 s19 s20 vss rppd w=1u l=75.21u b=0
xlow20 s20 s21 vss rppd w=1u l=75.21u b=0
xlow21 s21 s22 vss rppd w=1u l=75.21u b=0
xlow22 s22 s23 vss rppd w=1u l=75.21u b=0
xlow23 s23 s24 vss rppd w=1u l=75.21u b=0
xlow24 s24 s25 vss rppd w=1u l=75.21u b=0
xlow25 s25 s26 vss rppd w=1u l=75.21u b=0
xlow26 s26 s27 vss rppd w=1u l=75.21u b=0
xlow27 s27 s28 vss rppd w=1u l=75.21u b=0
xlow28 s28 s29 vss rppd w=1u l=75.21u b=0
xlow29 s29 s30 vss rppd w=1u l=75.21u b=0
xlow30 s30 s31 vss rppd w=1u l=75.21u b=0
xlow31 s31 s32 vss rppd w=1u l=75.21u b=0
xlow32 s32 s33 vss rppd w=1u l=75.21u b=0
xlow33 s33 s34 vss rppd w=1u l=75.21u b=0
xlow34 s34 s35 vss rppd w=1u l=75.21u b=0
xlow35 s35 s36 vss rppd w=1u l=75.21u b=0
xlow36 s36 s37 vss rppd w=1u l=75.21u b=0
xlow37 s37 s38 vss rppd w=1u l=75.21u b=0
xlow38 s38 s39 vss rppd w=1u l=75.21u b=0
xlow39 s39 t0 vss rppd w=1u l=75.21u b=0

* tap units, about 1 kOhm each, so the string draws about 1 uA
xtap0 t0 t1 vss rppd w=1u l=3.7u b=0
xtap1 t1 t2 vss rppd w=1u l=3.7u b=0
xtap2 t2 t3 vss rppd w=1u l=3.7u b=0
xtap3 t3 t4 vss rppd w=1u l=3.7u b=0
xtap4 t4 t5 vss rppd w=1u l=3.7u b=0
xtap5 t5 t6 vss rppd w=1u l=3.7u b=0
xtap6 t6 t7 vss rppd w=1u l=3.7u b=0
xtap7 t7 t8 vss rppd w=1u l=3.7u b=0
xtap8 t8 t9 vss rppd w=1u l=3.7u b=0
xtap9 t9 t10 vss rppd w=1u l=3.7u b=0
xtap10 t10 t11 vss rppd w=1u l=3.7u b=0
xtap11 t11 t12 vss rppd w=1u l=3.7u b=0
xtap12 t12 t13 vss rppd w=1u l=3.7u b=0
xtap13 t13 t14 vss rppd w=1u l=3.7u b=0
xtap14 t14 t15 vss rppd w=1u l=3.7u b=0
xtap15 t15 t16 vss rppd w=1u l=3.7u b=0
xtap16 t16 t17 vss rppd w=1u l=3.7u b=0
xtap17 t17 t18 vss rppd w=1u l=3.7u b=0
xtap18 t18 t19 vss rppd w=1u l=3.7u b=0
xtap19 t19 t20 vss rppd w=1u l=3.7u b=0
xtap20 t20 t21 vss rppd w=1u l=3.7u b=0
xtap21 t21 t22 vss rppd w=1u l=3.7u b=0
xtap22 t22 t23 vss rppd w=1u l=3.7u b=0
xtap23 t23 t24 vss rppd w=1u l=3.7u b=0
xtap24 t24 t25 vss rppd w=1u l=3.7u b=0
xtap25 t25 t26 vss rppd w=1u l=3.7u b=0
xtap26 t26 t27 vss rppd w=1u l=3.7u b=0
xtap27 t27 t28 vss rppd w=1u l=3.7u b=0
xtap28 t28 t29 vss rppd w=1u l=3.7u b=0
xtap29 t29 t30 vss rppd w=1u l=3.7u b=0
xtap30 t30 t31 vss rppd w=1u l=3.7u b=0

* 276 units above t31
* 46 tap units each at typ
xhigh0 t31 u1 vss rppd w=1u l=182.475u b=0
xhigh1 u1 u2 vss rppd w=1u l=182.475u b=0
xhigh2 u2 u3 vss rppd w=1u l=182.475u b=0
xhigh3 u3 u4 vss rppd w=1u l=182.475u b=0
xhigh4 u4 u5 vss rppd w=1u l=182.475u b=0
xhigh5 u5 vref vss rppd w=1u l=182.475u b=0

* vmid string, 44 units of about 83 kOhm, 16 below the tap
xmid0 vss m1 vss rppd w=0.5u l=160u b=0
xmid1 m1 m2 vss rppd w=0.5u l=160u b=0
xmid2 m2 m3 vss rppd w=0.5u l=160u b=0
xmid3 m3 m4 vss rppd w=0.5u l=160u b=0
xmid4 m4 m5 vss rppd w=0.5u l=160u b=0
xmid5 m5 m6 vss rppd w=0.5u l=160u b=0
xmid6 m6 m7 vss rppd w=0.5u l=160u b=0
xmid7 m7 m8 vss rppd w=0.5u l=160u b=0
xmid8 m8 m9 vss rppd w=0.5u l=160u b=0
xmid9 m9 m10 vss rppd w=0.5u l=160u b=0
xmid10 m10 m11 vss rppd w=0.5u l=160u b=0
xmid11 m11 m12 vss rppd w=0.5u l=160u b=0
xmid12 m12 m13 vss rppd w=0.5u l=160u b=0
xmid13 m13 m14 vss rppd w=0.5u l=160u b=0
xmid14 m14 m15 vss rppd w=0.5u l=160u b=0
xmid15 m15 vmid vss rppd w=0.5u l=160u b=0
xmid16 vmid m17 vss rppd w=0.5u l=160u b=0
xmid17 m17 m18 vss rppd w=0.5u l=160u b=0
xmid18 m18 m19 vss rppd w=0.5u l=160u b=0
xmid19 m19 m20 vss rppd w=0.5u l=160u b=0
xmid20 m20 m21 vss rppd w=0.5u l=160u b=0
xmid21 m21 m22 vss rppd w=0.5u l=160u b=0
xmid22 m22 m23 vss rppd w=0.5u l=160u b=0
xmid23 m23 m24 vss rppd w=0.5u l=160u b=0
xmid24 m24 m25 vss rppd w=0.5u l=160u b=0
xmid25 m25 m26 vss rppd w=0.5u l=160u b=0
xmid26 m26 m27 vss rppd w=0.5u l=160u b=0
xmid27 m27 m28 vss rppd w=0.5u l=160u b=0
xmid28 m28 m29 vss rppd w=0.5u l=160u b=0
xmid29 m29 m30 vss rppd w=0.5u l=160u b=0
xmid30 m30 m31 vss rppd w=0.5u l=160u b=0
xmid31 m31 m32 vss rppd w=0.5u l=160u b=0
xmid32 m32 m33 vss rppd w=0.5u l=160u b=0
xmid33 m33 m34 vss rppd w=0.5u l=160u b=0
xmid34 m34 m35 vss rppd w=0.5u l=160u b=0
xmid35 m35 m36 vss rppd w=0.5u l=160u b=0
xmid36 m36 m37 vss rppd w=0.5u l=160u b=0
xmid37 m37 m38 vss rppd w=0.5u l=160u b=0
xmid38 m38 m39 vss rppd w=0.5u l=160u b=0
xmid39 m39 m40 vss rppd w=0.5u l=160u b=0
xmid40 m40 m41 vss rppd w=0.5u l=160u b=0
xmid41 m41 m42 vss rppd w=0.5u l=160u b=0
xmid42 m42 m43 vss rppd w=0.5u l=160u b=0
xmid43 m43 vref vss rppd w=0.5u l=160u b=0
xdecap vmid vss cap_cmim w=182u l=182u
* vmid decoupling, 50 pF holds a full-scale tracking step under 0.1 V

* wire estimates
cwt0 t0 vss 3f
cwt1 t1 vss 3f
cwt2 t2 vss 3f
cwt3 t3 vss 3f
cwt4 t4 vss 3f
cwt5 t5 vss 3f
cwt6 t6 vss 3f
cwt7 t7 vss 3f
cwt8 t8 vss 3f
cwt9 t9 vss 3f
cwt10 t10 vss 3f
cwt11 t11 vss 3f
cwt12 t12 vss 3f
cwt13 t13 vss 3f
cwt14 t14 vss 3f
cwt15 t15 vss 3f
cwt16 t16 vss 3f
cwt17 t17 vss 3f
cwt18 t18 vss 3f
cwt19 t19 vss 3f
cwt20 t20 vss 3f
cwt21 t21 vss 3f
cwt22 t22 vss 3f
cwt23 t23 vss 3f
cwt24 t24 vss 3f
cwt25 t25 vss 3f
cwt26 t26 vss 3f
cwt27 t27 vss 3f
cwt28 t28 vss 3f
cwt29 t29 vss 3f
cwt30 t30 vss 3f
cwt31 t31 vss 3f
cwm vmid vss 10f
.ends ladder
