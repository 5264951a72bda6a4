logic_spice: the sar_logic netlist for one frame, with a timed stand-in for the comparator

.include build/logic/sar_logic.spice

* clock of 600 kHz, edge n at t0 + n tp: the reset synchroniser takes edges 0 and 1, the start
* synchroniser 2 and 3, the frame samples on edge 6, fires on edges 7 to 16 and sets done on 17
.param tp = {1/6e5}
.param t0 = 0.2u
.func edge(n) {t0 + n*tp}
.param tstop = {edge(18) + 0.1u}

* decided word, msb first: 583 moves cmp both ways
.param b9=1 b8=0 b7=0 b6=1 b5=0 b4=0 b3=0 b2=1 b1=1 b0=1

* comparator stand-in: rdy crosses mid supply 40 ns after each firing edge and cmp 1 ns earlier,
* the least q-to-rdy delay that the comparator is held to; rdy falls as the comparator resets
.param decide = 40n
.param lead = 1n
.func cmp_at(k) {edge(6+k) + decide - lead - 1n}
.func rdy_at(k) {edge(6+k) + decide - 1n}
.func rdy_off(k) {edge(6+k) + tp/2 + 3n}

vsup vdd 0 {vdd}

* clock and controls, 100 ohm sources with 2 ns edges
vclk clk_source 0 pulse(0 {vdd} {t0-1n} 2n 2n {tp/2-2n} {tp})
rclk clk_source clk 100
vrst rst_source 0 pwl(0 0 0.1u 0 0.102u {vdd})
rrst rst_source rst_n 100
vstart start_source 0 pwl(0 0 0.1u 0 0.102u {vdd})
rstart start_source start 100

vcmp cmp_source 0 pwl(0 0
+ {cmp_at(1)} 0 {cmp_at(1)+2n} {b9*vdd}
+ {cmp_at(2)} {b9*vdd} {cmp_at(2)+2n} {b8*vdd}
+ {cmp_at(3)} {b8*vdd} {cmp_at(3)+2n} {b7*vdd}
+ {cmp_at(4)} {b7*vdd} {cmp_at(4)+2n} {b6*vdd}
+ {cmp_at(5)} {b6*vdd} {cmp_at(5)+2n} {b5*vdd}
+ {cmp_at(6)} {b5*vdd} {cmp_at(6)+2n} {b4*vdd}
+ {cmp_at(7)} {b4*vdd} {cmp_at(7)+2n} {b3*vdd}
+ {cmp_at(8)} {b3*vdd} {cmp_at(8)+2n} {b2*vdd}
+ {cmp_at(9)} {b2*vdd} {cmp_at(9)+2n} {b1*vdd}
+ {cmp_at(10)} {b1*vdd} {cmp_at(10)+2n} {b0*vdd})
rcmp cmp_source cmp 100
vrdy rdy_source 0 pwl(0 0
+ {rdy_at(1)} 0 {rdy_at(1)+2n} {vdd} {rdy_off(1)} {vdd} {rdy_off(1)+2n} 0
+ {rdy_at(2)} 0 {rdy_at(2)+2n} {vdd} {rdy_off(2)} {vdd} {rdy_off(2)+2n} 0
+ {rdy_at(3)} 0 {rdy_at(3)+2n} {vdd} {rdy_off(3)} {vdd} {rdy_off(3)+2n} 0
+ {rdy_at(4)} 0 {rdy_at(4)+2n} {vdd} {rdy_off(4)} {vdd} {rdy_off(4)+2n} 0
+ {rdy_at(5)} 0 {rdy_at(5)+2n} {vdd} {rdy_off(5)} {vdd} {rdy_off(5)+2n} 0
+ {rdy_at(6)} 0 {rdy_at(6)+2n} {vdd} {rdy_off(6)} {vdd} {rdy_off(6)+2n} 0
+ {rdy_at(7)} 0 {rdy_at(7)+2n} {vdd} {rdy_off(7)} {vdd} {rdy_off(7)+2n} 0
+ {rdy_at(8)} 0 {rdy_at(8)+2n} {vdd} {rdy_off(8)} {vdd} {rdy_off(8)+2n} 0
+ {rdy_at(9)} 0 {rdy_at(9)+2n} {vdd} {rdy_off(9)} {vdd} {rdy_off(9)+2n} 0
+ {rdy_at(10)} 0 {rdy_at(10)+2n} {vdd} {rdy_off(10)} {vdd} {rdy_off(10)+2n} 0)
rrdy rdy_source rdy 100

xdut vdd 0 clk rst_n start cmp rdy trk smp d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp_clk
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done sar_logic

* wire estimates on the driven inputs, routes from the controller and the comparator
cw_clk clk 0 20f
cw_rst_n rst_n 0 10f
cw_start start 0 10f
cw_cmp cmp 0 10f
cw_rdy rdy 0 10f

* next stages, estimated input and wire capacitance: trk and smp reach eleven bit switch
* drivers and the sample switch, d each one driver, cmp_clk the strongarm clock devices
cl_trk trk 0 60f
cl_smp smp 0 20f
cl_d9 d9 0 10f
cl_d8 d8 0 10f
cl_d7 d7 0 10f
cl_d6 d6 0 10f
cl_d5 d5 0 10f
cl_d4 d4 0 10f
cl_d3 d3 0 10f
cl_d2 d2 0 10f
cl_d1 d1 0 10f
cl_d0 d0 0 10f
cl_cmp_clk cmp_clk 0 30f
cl_code9 code9 0 10f
cl_code8 code8 0 10f
cl_code7 code7 0 10f
cl_code6 code6 0 10f
cl_code5 code5 0 10f
cl_code4 code4 0 10f
cl_code3 code3 0 10f
cl_code2 code2 0 10f
cl_code1 code1 0 10f
cl_code0 code0 0 10f
cl_done done 0 10f

* sparse with default tolerances stops on 'timestep too small' at node clk as the clock buffers
* switch, hence klu, vntol, abstol and rshunt; at the default reltol latches settle the wrong way and
* the counter skips, so reltol is 1e-4. reltol 1e-3 or trtol 20 halve the time points but stop on the
* time step at a clock edge
.option method=gear klu reltol=1e-4 vntol=5e-5 abstol=1e-11 rshunt=1e11

.csparam supply={vdd}
.csparam period={tp}
.csparam sampling={edge(6)}
.csparam frame_end={edge(18)}
.csparam stop={tstop}
.csparam bit9={b9}
.csparam bit8={b8}
.csparam bit7={b7}
.csparam bit6={b6}
.csparam bit5={b5}
.csparam bit4={b4}
.csparam bit3={b3}
.csparam bit2={b2}
.csparam bit1={b1}
.csparam bit0={b0}

.control
set num_threads=1
save v(clk) v(cmp) v(rdy) v(trk) v(smp) v(cmp_clk) v(done) v(d9) v(d8) v(d7) v(d6) v(d5) v(d4)
+ v(d3) v(d2) v(d1) v(d0) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) i(vsup)
* steps of up to 100 ns between edges, where the print step would set a 1 ns maximum
tran 1n $&stop 0 100n

let half = supply/2
let high = 0.9*supply
let low = 0.1*supply
let settle = 20n
let failures = 0

* supply power over one frame, sampling edge to sampling edge, each a quarter cycle early
let frame_start = sampling - period/4
let frame_stop = frame_end - period/4
let frame_charge = 1
meas tran frame_charge integ i(vsup) from=$&frame_start to=$&frame_stop
let power_uw = -frame_charge*supply/(frame_stop - frame_start)*1e6
if power_uw le 0
  echo check failed: no supply charge over the frame
  let failures = failures + 1
end

* edge counts: trk and smp fall and rise once in the frame, done once in the run, and cmp_clk
* fires ten times
let index = 0
foreach signal trk smp done cmp_clk
  let index = index + 1
  let expected = 1 + 9*(index eq 4)
  let count_stop = stop
  if index lt 3
    let count_stop = frame_stop
  end
  let level = v($signal) gt half
  let points = length(level)
  let step = level[1,points-1] - level[0,points-2]
  let counted = time[1,points-1] le count_stop
  let rises = mean((step gt 0.5)*counted)*length(step)
  let falls = mean((step lt -0.5)*counted)*length(step)
  if abs(rises - expected) gt 0.5
    echo check failed: $signal rises $&rises times, not $&expected
    let failures = failures + 1
  end
  if abs(falls - expected) gt 0.5
    echo check failed: $signal falls $&falls times, not $&expected
    let failures = failures + 1
  end
end

* firing edges, one a cycle from the edge after sampling
let fire_first = -1
meas tran fire_first when v(cmp_clk)=$&half rise=1
let cmp_clk_delay_ns = (fire_first - sampling - period)*1e9
foreach k 1 2 3 4 5 6 7 8 9 10
  let fire = -1
  meas tran fire when v(cmp_clk)=$&half rise=$k
  let fire_edge = sampling + $k*period
  if (fire lt fire_edge) or (fire gt fire_edge + settle)
    echo check failed: firing $k at $&fire s, not just after the clock edge at $&fire_edge s
    let failures = failures + 1
  end
end

* trk and smp fall on the sampling edge and rise on the tenth rdy
let rdy_tenth = -1
meas tran rdy_tenth when v(rdy)=$&half rise=10
foreach signal trk smp
  let fell = -1
  let rose = -1
  meas tran fell when v($signal)=$&half fall=1
  meas tran rose when v($signal)=$&half rise=1
  if (fell lt sampling) or (fell gt sampling + settle)
    echo check failed: $signal falls at $&fell s, not on the sampling edge
    let failures = failures + 1
  end
  if (rose lt rdy_tenth) or (rose gt rdy_tenth + settle)
    echo check failed: $signal rises at $&rose s, not on the tenth rdy
    let failures = failures + 1
  end
end
let trk_fall = -1
let trk_rise = -1
meas tran trk_fall when v(trk)=$&half fall=1
meas tran trk_rise when v(trk)=$&half rise=1
let trk_fall_ns = (trk_fall - sampling)*1e9
let trk_rise_ns = (trk_rise - rdy_tenth)*1e9

* d lines: window 0 runs from the sampling edge to the first rdy, window k from rdy k to rdy k+1
* and so across firing edge k+1, window 10 to the falling clock edge after done's edge, and
* window 11, the next frame's msb trial, to the end
let window_start = sampling
let rdy_previous = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  if $k gt 0
    let window_start = rdy_previous + settle
  end
  if $k lt 10
    let rdy_next = -1
    let count = $k + 1
    meas tran rdy_next when v(rdy)=$&half rise=$&count
    let window_stop = rdy_next
    let rdy_previous = rdy_next
  end
  if $k eq 10
    let window_stop = frame_end - period/2
  end
  if $k eq 11
    let window_start = frame_end - period/2 + settle
    let window_stop = stop
  end
  let trial = 9 - $k
  foreach n 9 8 7 6 5 4 3 2 1 0
    let expected = 0
    if $n gt trial
      let expected = bit$n
    end
    if $n eq trial
      let expected = 1
    end
    if $k eq 11
      let expected = 0
      if $n eq 9
        let expected = 1
      end
    end
    let line_min = -1
    let line_max = 2*supply
    meas tran line_min min v(d$n) from=$&window_start to=$&window_stop
    meas tran line_max max v(d$n) from=$&window_start to=$&window_stop
    if (expected gt 0.5) and (line_min lt high)
      echo check failed: d$n falls to $&line_min V in window $k, where it must stay high
      let failures = failures + 1
    end
    if (expected lt 0.5) and (line_max gt low)
      echo check failed: d$n rises to $&line_max V in window $k, where it must stay low
      let failures = failures + 1
    end
  end
end

* the registers follow rdy: first d line to move after the first rdy, d8 as bit 8 goes on trial
let rdy_first = -1
let d8_first = -1
meas tran rdy_first when v(rdy)=$&half rise=1
meas tran d8_first when v(d8)=$&half rise=1
let rdy_d_delay_ns = (d8_first - rdy_first)*1e9

* done high for one cycle from the edge after the tenth firing, code steady at the word meanwhile
let done_rise = -1
let done_fall = -1
meas tran done_rise when v(done)=$&half rise=1
meas tran done_fall when v(done)=$&half fall=1
let done_edge = sampling + 11*period
let done_cycles = (done_fall - done_rise)/period
if (done_rise lt done_edge) or (done_rise gt done_edge + settle)
  echo check failed: done rises at $&done_rise s, not on the edge after the tenth firing
  let failures = failures + 1
end
if abs(done_cycles - 1) gt 0.01
  echo check failed: done is high for $&done_cycles cycles
  let failures = failures + 1
end
let code = 0
foreach n 9 8 7 6 5 4 3 2 1 0
  let line_min = -1
  let line_max = 2*supply
  let code_start = done_rise + settle
  meas tran line_min min v(code$n) from=$&code_start to=$&done_fall
  meas tran line_max max v(code$n) from=$&code_start to=$&done_fall
  let expected = bit$n
  if line_min gt high
    let code = code + 2^$n
  end
  if (expected gt 0.5) and (line_min lt high)
    echo check failed: code$n falls to $&line_min V while done is high
    let failures = failures + 1
  end
  if (expected lt 0.5) and (line_max gt low)
    echo check failed: code$n rises to $&line_max V while done is high
    let failures = failures + 1
  end
end

echo code = $&code
echo trk_fall_ns = $&trk_fall_ns
echo trk_rise_ns = $&trk_rise_ns
echo cmp_clk_delay_ns = $&cmp_clk_delay_ns
echo rdy_d_delay_ns = $&rdy_d_delay_ns
echo done_cycles = $&done_cycles
echo power_uw = $&power_uw
echo failures = $&failures
.endc
.end
