.subckt refbuf vdd vss ibias inp inn out

* bias
XMB ibias ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* bias diode, 0.5 uA, long so that the sinks at higher vds stay within 50% of their ratio

* input stage
XM1 d1 inn tail vss sg13_lv_nmos w=6u l=8u ng=4 ad=1.74p as=1.74p pd=14.32u ps=14.32u
* input pair, 48 um2 each for an offset near 0.6 mV sigma and for 1/f noise, narrow so vgs lifts
* the tail and d1 keeps 100 mV at slow_cold
* drawn as four 1.5 um units of each side in a common-centroid column, abba abba, with a dummy at each end
XM2 d2 inp tail vss sg13_lv_nmos w=6u l=8u ng=4 ad=1.74p as=1.74p pd=14.32u ps=14.32u
XM3 d1 d1 vdd vdd sg13_lv_pmos w=48u l=2u ng=10 ad=10.56p as=10.56p pd=62u ps=62u
* mirror, wide for a low vsg at slow_cold, long for 1/f noise, 96 um2 because its offset reaches vdac
* with 1.8 times its size (more gm than the pair in weak inversion)
XM4 d2 d1 vdd vdd sg13_lv_pmos w=48u l=2u ng=10 ad=10.56p as=10.56p pd=62u ps=62u
XM5 tail ibias vss vss sg13_lv_nmos w=3.8u l=4u ng=1 ad=1.102p as=1.102p pd=8.18u ps=8.18u
* tail, about 2.3 uA at typ, for the thermal noise on vdac and a 0.6 MHz loop that settles the
* msb kick within 1.2 us at ff with wcs passives, where 1.8 uA left 0.46 mV

* second stage
XM6 out d2 vdd vdd sg13_lv_pmos w=53u l=0.5u ng=11 ad=10.79p as=10.79p pd=62.3u ps=62.3u
* 4 uA near the current density of M4, so d2 sits close to d1
* fingers of 4.8 um, because a single 53 um finger leaves the model's width range and its vth rises by 0.2 V
XM7 out ibias vss vss sg13_lv_nmos w=5u l=4u ng=1 ad=1.45p as=1.45p pd=10.58u ps=10.58u
* sink, 3.7 uA at typ from five times the bias diode, the higher vds adds the rest

* compensation
XCC1 d2 cz cap_cmim w=23u l=23u
* miller capacitor, 3.2 pF, unity-gain frequency about 0.5 MHz with gm1
* four units of 23 um, 46 um by 46 um in all, because the kit's magic generator draws at most 30 um a side
XCC2 d2 cz cap_cmim w=23u l=23u
XCC3 d2 cz cap_cmim w=23u l=23u
XCC4 d2 cz cap_cmim w=23u l=23u
XM8 cz rg out out sg13_lv_pmos w=17u l=1u ng=4 ad=3.868p as=3.868p pd=23.07u ps=23.07u
* nulling resistor in triode, r8 gm6 at 0.6 to 0.85 of (CL + Cc)/Cc = 6 with the dac and reservoir
* the zero sits a little above the output pole, because r8 at the full target delays the miller
* feedback by r8 cc (about 190 ns), and vdac then overshoots 40 mV after the msb kick
XM10 rg rg out out sg13_lv_pmos w=10u l=1u ng=2 ad=2.65p as=2.65p pd=16.06u ps=16.06u
* replica diode, wide so that its vsg leaves M9 240 mV at slow_cold
XM9 rg ibias vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
* replica sink, 0.5 uA from the bias of M7, so I10 follows I6
.ends refbuf
