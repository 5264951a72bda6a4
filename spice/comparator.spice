* pmos-input strongarm latch and sr latch, q high when inp is above inn
.subckt comparator vdd vss inp inn clk q rdy

* clock inverter
xclkn clk_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xclkp clk_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* tail, long to hold the pair near weak inversion, still deciding in 35 ns at slow_cold
xtail common clk_n vdd vdd sg13_lv_pmos w=1u l=0.8u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* input pair, 4.8 um2 each for about 1.4 mV sigma offset, wide for gm/id, in four fingers
* the inp device feeds the outn side, because the gate held lower draws more current and wins
xinp integ_n inp common vdd sg13_lv_pmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xinn integ_p inn common vdd sg13_lv_pmos w=16u l=0.3u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* integration capacitors, about 120 fF a side for 0.23 LSB of noise at fast_hot
xcip integ_p vss cap_cmim w=9u l=9u
xcin integ_n vss cap_cmim w=9u l=9u

* cross-coupled pmos
xcrossp outp outn integ_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xcrossn outn outp integ_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u

* cross-coupled nmos
xlatchp outp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xlatchn outn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u

* reset to vss while clk is low
xrip integ_p clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xrin integ_n clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xrop outp clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xron outn clk_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output inverters, threshold skewed high so that the common-mode rise of outp and outn before they split never sets both
xsetn set_n outp vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xsetp set_n outp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xclrn reset_n outn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xclrp reset_n outn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* nand sr latch
xqa1n q_int set_n qstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqa2n qstack qb_int vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqa1p q_int set_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqa2p q_int qb_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqb1n qb_int reset_n qbstack vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqb2n qbstack q_int vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqb1p qb_int reset_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xqb2p qb_int q_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* q driver, a few standard-cell inputs
xq1n q_mid q_int vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xq1p q_mid q_int vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xq2n q q_mid vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xq2p q q_mid vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xq3n q_n q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xq3p q_n q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u

* rdy rises only once the q pin agrees with the decision, so q is valid before rdy clocks the registers
xh1n hit_one set_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xh2n hit_one q_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xh1p hit_one_mid set_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xh2p hit_one q_n hit_one_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xz1n hit_zero reset_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xz2n hit_zero q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xz1p hit_zero_mid reset_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xz2p hit_zero q hit_zero_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* rdy driver
xr1n rdy_n hit_one vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr2n rdy_n hit_zero vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr1p rdy_mid hit_one vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
xr2p rdy_n hit_zero rdy_mid vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u
* rdy delay, 1.5 um long inverters for about 1.9 ns behind q at fast_hot, so that cmp has passed
* the logic's mux2 and or2 and met setup before rdy clocks the registers
xd1n rdy_late1 rdy_n vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xd1p rdy_late1 rdy_n vdd vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xd2n rdy_late2 rdy_late1 vss vss sg13_lv_nmos w=0.3u l=1.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xd2p rdy_late2 rdy_late1 vdd vdd sg13_lv_pmos w=0.3u l=1.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xr3n rdy rdy_late2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.174p as=0.174p pd=1.78u ps=1.78u
xr3p rdy rdy_late2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.348p as=0.348p pd=2.98u ps=2.98u

* wire estimates
cw_clk_n clk_n vss 3f
cw_common common vss 2f
cw_integ_p integ_p vss 1f
cw_integ_n integ_n vss 1f
cw_outp outp vss 1f
cw_outn outn vss 1f
cw_set_n set_n vss 1f
cw_reset_n reset_n vss 1f
cw_q_int q_int vss 1f
cw_qb_int qb_int vss 1f
cw_q_n q_n vss 1f
cw_hit_one hit_one vss 1f
cw_hit_zero hit_zero vss 1f
cw_rdy_n rdy_n vss 1f
cw_rdy_late1 rdy_late1 vss 1f
cw_rdy_late2 rdy_late2 vss 1f
.ends comparator
