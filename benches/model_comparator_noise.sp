model_comparator_noise: comparator noise at vmid 0.4 V, for the model
* control for the circuit of comparator_noise.sp, which tools/model_params.tcl puts ahead of it;
* the steps are those of that deck's vmid 0.4 V pass, with a largest time step of 5 ns in place
* of 50 ns: at slow_cold a trial near the trip point stopped on the time step with 50 ns, with
* the dac of a planted fault, and voided the run
.control
set num_threads=1
let lsb = 0.8/1024
let half = supply/2
let bracket = 9m
let overdrive = 0.08m
alter vvmid dc = 0.4
alter vcm_noise dc = 0.4

* share of b9 in the top plate
let b9_trial = 0.4 - bracket
alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
delete all
save v(q) v(top) v(b9)
tran 1n 0.4u 0 5n
meas tran top_a find v(top) at=0.14u
meas tran top_b find v(top) at=0.29u
meas tran b9_a find v(b9) at=0.14u
meas tran b9_b find v(b9) at=0.29u
let share = (top_b - top_a)/(b9_b - b9_a)
set share_value = "$&share"
destroy all

* bisection on the b9 step, one fresh sample a trial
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
  tran 1n 0.4u 0 5n
  meas tran q_trial find v(q) at=0.39u
  if q_trial > half
    set low_value = "$middle_value"
  else
    set high_value = "$middle_value"
  end
  destroy all
end
let trip = ($low_value + $high_value)/2
let offset_mv = 1e3*$share_value*trip
echo offset_vmid400_mv = $&offset_mv
if abs(trip) > 0.99*bracket
  echo error: trip point at the edge of the bracket
end

* decision with 0.08 mV past the trip point, q falls
let b9_trial = 0.4 + trip + overdrive/$share_value
alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
delete all
save v(clk) v(q) v(xcompare.outp) v(xcompare.outn) v(xcompare.integ_p) v(xcompare.integ_n)
tran 1n 0.4u 0 5n
meas tran q_over find v(q) at=0.39u
if q_over > half
  echo error: q stayed high 0.08 mV past the trip point
end

* integration ends once the outputs leave ground by 50 mV
let output_cm = (v(xcompare.outp) + v(xcompare.outn))/2
let integ_cm = (v(xcompare.integ_p) + v(xcompare.integ_n))/2
meas tran t_start when v(clk)=$&half rise=1
meas tran t_end when output_cm=0.05 rise=1
let t_int = t_end - t_start
let t_mid = (t_start + t_end)/2
meas tran integ_mid find integ_cm at=$&t_mid
let t_int_ns = t_int*1e9
echo t_int_vmid400_ns = $&t_int_ns
let fmax = 1/(2*t_int)
set fmax_value = "$&fmax"
set integ_mid_value = "$&integ_mid"
destroy all

* input-referred noise at the mid-integration point
alter vhold_p dc = $integ_mid_value
alter vhold_n dc = $integ_mid_value
delete all
save all
noise v(sense_p, sense_n) vin_noise dec 20 12 $fmax_value
let noise_lsb = inoise_total/lsb
let noise_uv = 1e6*inoise_total
echo noise_vmid400_lsb = $&noise_lsb
echo noise_uv = $&noise_uv
.endc
.end
