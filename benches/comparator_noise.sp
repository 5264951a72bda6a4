comparator_noise: comparator noise, decision time and offset with the dac and hold capacitor
.include spice/dac.spice

vvdd vdd 0 {vdd}

* noise_lsb is a .noise estimate, because ngspice has no periodic noise analysis and its devices
* are silent in transient. the integration nodes are held at their mid-integration voltage taken
* from the decision trial, the differential current into them is the output, and the input-referred
* density is integrated from 12 Hz (one bin of a 4096-point record at 50 kS/s) to 1/(2 t_int).
vclk_noise clk_noise 0 {vdd}
vcm_noise cm_noise 0 0.4
vin_noise inp_noise cm_noise dc 0 ac 1
xnoise vdd 0 inp_noise cm_noise clk_noise q_noise rdy_noise comparator
vhold_p xnoise.integ_p 0 0.25
vhold_n xnoise.integ_n 0 0.25
hsense_p sense_p 0 vhold_p 1k
hsense_n sense_n 0 vhold_n 1k
cq_noise q_noise 0 20f
crdy_noise rdy_noise 0 20f

* the dac, the sample and hold switch, the comparator, their sources and the logic's inputs,
* shared with comparator_offset
.include benches/comparator_inputs.spice

* at reltol 1e-4 the decisions on inputs under 0.2 mV were erratic, so 1e-5
* a 1e15 ohm shunt on every node keeps a trial at the trip point from stopping on the time step at slow_cold
.option method=gear reltol=1e-5 noinit rshunt=1e15

* the nodeset asks for q high, but the operating point leaves the sr latch balanced near 0.59 V
* on both sides and q settles only when smp falls; the decision trial does not depend on it
.nodeset v(xcompare.q_int)={vdd} v(xcompare.qb_int)=0 v(xnoise.q_int)={vdd} v(xnoise.qb_int)=0

.csparam supply={vdd}

.control
set num_threads=1
let lsb = 0.8/1024
let half = supply/2
let bracket = 9m
let overdrive = 0.08m
let drive = 2m
let trip_mid = 0
let share_mid = 0.5
set worst_noise = 0
set worst_decision = 0
set worst_offset = 0

foreach tag 300 400 500
  let vm = $tag/1000
  alter vvmid dc = $&vm
  alter vcm_noise dc = $&vm

  * share of b9 in the top plate
  let b9_trial = 0.4 - bracket
  alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
  delete all
  save v(q) v(top) v(b9)
  tran 1n 0.4u 0 50n
  meas tran top_a find v(top) at=0.14u
  meas tran top_b find v(top) at=0.29u
  meas tran b9_a find v(b9) at=0.14u
  meas tran b9_b find v(b9) at=0.29u
  let share = (top_b - top_a)/(b9_b - b9_a)
  set share_value = "$&share"
  destroy all

  * bisection on the b9 step, one fresh sample a trial, so that no firing inherits the
  * kickback of the one before and the slow numerical drift of the dac top plate stays small
  let low = -bracket
  let high = bracket
  set low_value = "$&low"
  set high_value = "$&high"
  repeat 8
    let middle = ($low_value + $high_value)/2
    set middle_value = "$&middle"
    let b9_trial = 0.4 + middle
    alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
    delete all
    save v(q)
    tran 1n 0.4u 0 50n
    meas tran q_trial find v(q) at=0.39u
    if q_trial > half
      set low_value = "$middle_value"
    else
      set high_value = "$middle_value"
    end
    destroy all
  end
  let trip = ($low_value + $high_value)/2
  if $tag = 400
    let trip_mid = trip
    let share_mid = $share_value
  end
  let offset_mv = 1e3*$share_value*trip
  echo offset_vmid{$tag}_mv = $&offset_mv
  echo share_vmid{$tag} = $share_value
  if abs(offset_mv) > abs($worst_offset)
    set worst_offset = "$&offset_mv"
  end
  if abs(trip) > 0.99*bracket
    echo warning: trip point at the edge of the bracket
  end

  * decision with 0.08 mV past the trip point, q falls
  let b9_trial = 0.4 + trip + overdrive/$share_value
  alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
  delete all
  save v(clk) v(q) v(rdy) v(xcompare.outp) v(xcompare.outn) v(xcompare.integ_p) v(xcompare.integ_n)
  tran 1n 0.4u 0 50n
  meas tran decide trig v(clk) val=$&half rise=1 targ v(rdy) val=$&half rise=1
  meas tran q_over find v(q) at=0.39u
  let decision_ns = decide*1e9
  echo decision_vmid{$tag}_ns = $&decision_ns
  if decision_ns > $worst_decision
    set worst_decision = "$&decision_ns"
  end
  if q_over > half
    echo overdrive_wrong_vmid{$tag} = 1
  end

  * integration ends once the outputs leave ground by 50 mV, when the cross-coupled pmos take over
  let output_cm = (v(xcompare.outp) + v(xcompare.outn))/2
  let integ_cm = (v(xcompare.integ_p) + v(xcompare.integ_n))/2
  meas tran t_start when v(clk)=$&half rise=1
  meas tran t_end when output_cm=0.05 rise=1
  let t_int = t_end - t_start
  let t_mid = (t_start + t_end)/2
  meas tran integ_mid find integ_cm at=$&t_mid
  let t_int_ns = t_int*1e9
  echo t_int_vmid{$tag}_ns = $&t_int_ns
  let fmax = 1/(2*t_int)
  set fmax_value = "$&fmax"
  set integ_mid_value = "$&integ_mid"
  destroy all

  * noise at the mid-integration point of this common mode
  alter vhold_p dc = $integ_mid_value
  alter vhold_n dc = $integ_mid_value
  delete all
  save all
  noise v(sense_p, sense_n) vin_noise dec 20 12 $fmax_value
  let noise_lsb = inoise_total/lsb
  echo noise_vmid{$tag}_lsb = $&noise_lsb
  if noise_lsb > $worst_noise
    set worst_noise = "$&noise_lsb"
  end
  destroy all
end

* q to rdy delay at vmid 0.4 V, 2 mV either side of the trip point: the first of three firings
* leaves q low, the second decides a 1 after a 0 and the third a 0 after a 1
alter vvmid dc = 0.4
let b9_high = 0.4 + trip_mid + drive/share_mid
let b9_low = 0.4 + trip_mid - drive/share_mid
alter @vb9[pwl] = [ 0 0.4 0.15u 0.4 0.16u $&b9_high 0.44u $&b9_high 0.45u $&b9_low 0.64u $&b9_low 0.65u $&b9_high ]
alter @vclk[pwl] = [ 0 0 0.3u 0 0.302u $&supply 0.4u $&supply 0.402u 0 0.5u 0 0.502u $&supply 0.6u $&supply 0.602u 0 0.7u 0 0.702u $&supply 0.8u $&supply 0.802u 0 ]
delete all
save v(q) v(rdy)
tran 1n 0.85u 0 50n
meas tran q_rise when v(q)=$&half rise=1 from=0.5u
meas tran rdy_after_rise when v(rdy)=$&half rise=1 from=0.5u
meas tran q_fall when v(q)=$&half fall=1 from=0.7u
meas tran rdy_after_fall when v(rdy)=$&half rise=1 from=0.7u
meas tran q_one find v(q) at=0.59u
meas tran q_zero find v(q) at=0.79u
let q_rdy_rise_ns = (rdy_after_rise - q_rise)*1e9
let q_rdy_fall_ns = (rdy_after_fall - q_fall)*1e9
let q_rdy_min_ns = q_rdy_rise_ns
if q_rdy_fall_ns < q_rdy_rise_ns
  let q_rdy_min_ns = q_rdy_fall_ns
end
if q_one < half
  echo warning: the second firing did not decide a 1
  let q_rdy_min_ns = 0
end
if q_zero > half
  echo warning: the third firing did not decide a 0
  let q_rdy_min_ns = 0
end
if q_rise > 0.6u
  let q_rdy_min_ns = 0
end
if q_fall > 0.8u
  let q_rdy_min_ns = 0
end
echo q_rdy_rise_ns = $&q_rdy_rise_ns
echo q_rdy_fall_ns = $&q_rdy_fall_ns
echo q_rdy_min_ns = $&q_rdy_min_ns
destroy all

let worst = abs($worst_offset)
echo offset_mv = $&worst
echo decision_ns = $worst_decision
echo noise_lsb = $worst_noise
.endc
.end
