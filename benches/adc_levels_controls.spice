* clock, reset and start of adc_levels, shared with the logic-alone runs so that their edges
* line up with the comparator edges recorded in the whole-converter runs

* 600 kHz clock with 2 ns edges, reset released at 2 us, start from 3 us
.param period={1/600k}
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 2u 0 2.002u {vdd})
rrst rst_s rst_n 1k
vstart start_s 0 pwl(0 0 3u 0 3.002u {vdd})
rstart start_s start 1k
