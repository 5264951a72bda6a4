* sar_logic as its rtl in icarus through d_cosim, for the whole-converter runs
* the kit-cell netlist stops the whole-converter transient on the time step (design notes),
* so the logic runs as rtl here and kit cells stand at the boundary: a buffer input loads each
* net that the logic reads, and a kit buffer drives each net that the logic drives.
* the deck defines the model sar_logic_rtl with the path of the compiled rtl
.subckt sar_logic vdd vss clk rst_n start cmp rdy trk smp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done

* input cells
xin_clk clk_x clk vdd vss sg13g2_buf_1
xin_rst rst_n_x rst_n vdd vss sg13g2_buf_1
xin_start start_x start vdd vss sg13g2_buf_1
xin_cmp cmp_x cmp vdd vss sg13g2_buf_1
xin_rdy rdy_x rdy vdd vss sg13g2_buf_1

* one threshold, because a band between in_low and in_high passes an unknown state that the
* rtl takes as a second rising edge of rdy
ain [clk_x rst_n_x start_x cmp_x rdy_x] [clk_q rst_n_q start_q cmp_q rdy_q] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* ports in the order that sar_logic declares them, vectors msb first
alogic [clk_q rst_n_q start_q cmp_q rdy_q]
+ [trk_q smp_q d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q cmp_clk_q
+ code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q done_q] sar_logic_rtl

aout [trk_q smp_q d9_q d8_q d7_q d6_q d5_q d4_q d3_q d2_q d1_q d0_q cmp_clk_q
+ code9_q code8_q code7_q code6_q code5_q code4_q code3_q code2_q code1_q code0_q done_q]
+ [trk_x smp_x d9_x d8_x d7_x d6_x d5_x d4_x d3_x d2_x d1_x d0_x cmp_clk_x
+ code9_x code8_x code7_x code6_x code5_x code4_x code3_x code2_x code1_x code0_x done_x] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* output cells, trk and smp reach twelve switch drivers
xout_trk trk trk_x vdd vss sg13g2_buf_4
xout_smp smp smp_x vdd vss sg13g2_buf_2
xout_cmp_clk cmp_clk cmp_clk_x vdd vss sg13g2_buf_2
xout_d9 d9 d9_x vdd vss sg13g2_buf_1
xout_d8 d8 d8_x vdd vss sg13g2_buf_1
xout_d7 d7 d7_x vdd vss sg13g2_buf_1
xout_d6 d6 d6_x vdd vss sg13g2_buf_1
xout_d5 d5 d5_x vdd vss sg13g2_buf_1
xout_d4 d4 d4_x vdd vss sg13g2_buf_1
xout_d3 d3 d3_x vdd vss sg13g2_buf_1
xout_d2 d2 d2_x vdd vss sg13g2_buf_1
xout_d1 d1 d1_x vdd vss sg13g2_buf_1
xout_d0 d0 d0_x vdd vss sg13g2_buf_1
xout_code9 code9 code9_x vdd vss sg13g2_buf_1
xout_code8 code8 code8_x vdd vss sg13g2_buf_1
xout_code7 code7 code7_x vdd vss sg13g2_buf_1
xout_code6 code6 code6_x vdd vss sg13g2_buf_1
xout_code5 code5 code5_x vdd vss sg13g2_buf_1
xout_code4 code4 code4_x vdd vss sg13g2_buf_1
xout_code3 code3 code3_x vdd vss sg13g2_buf_1
xout_code2 code2 code2_x vdd vss sg13g2_buf_1
xout_code1 code1 code1_x vdd vss sg13g2_buf_1
xout_code0 code0 code0_x vdd vss sg13g2_buf_1
xout_done done done_x vdd vss sg13g2_buf_1
.ends sar_logic
