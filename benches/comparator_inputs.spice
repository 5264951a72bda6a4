* vmid from the string's thevenin equivalent and its decoupling
vvmid vmid_s 0 0.4
rvmid vmid_s vmid 850k
xdecouple vmid 0 cap_cmim w=182u l=182u

* one trial: sample until 0.1 us, move b9 at 0.15 us, fire at 0.3 us
vsmp smp_s 0 pwl(0 {vdd} 0.1u {vdd} 0.102u 0)
rsmp smp_s smp 100
vclk clk_s 0 pwl(0 0 0.3u 0 0.302u {vdd})
rclk clk_s clk 100

* b9 carries the trial step, the other plates stay at 0.4 V
vb9 b9_s 0 pulse(0.4 0.4 0.15u 10n 10n 1 2)
rb9 b9_s b9 100
vbot bot_s 0 0.4
rb8 bot_s b8 100
rb7 bot_s b7 100
rb6 bot_s b6 100
rb5 bot_s b5 100
rb4 bot_s b4 100
rb3 bot_s b3 100
rb2 bot_s b2 100
rb1 bot_s b1 100
rb0 bot_s b0 100
rbd bot_s bd 100

xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xsample vdd 0 smp vmid top hold sample_switch
xcompare vdd 0 hold top clk q rdy comparator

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

* wire estimates as in the top level
cw_vmid vmid 0 15f
cw_hold hold 0 15f
cw_smp smp 0 10f
cw_clk clk 0 10f
cw_q q 0 10f
cw_rdy rdy 0 10f
