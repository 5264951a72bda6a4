comparator_offset: signed comparator offset with the dac and hold capacitor, vmid 0.4 V
.include spice/dac.spice

vvdd vdd 0 {vdd}

* the dac, the sample and hold switch, the comparator, their sources and the logic's inputs,
* shared with comparator_noise
.include benches/comparator_inputs.spice

.option method=gear reltol=1e-5 noinit rshunt=1e15
.nodeset v(xcompare.q_int)={vdd} v(xcompare.qb_int)=0

.csparam supply={vdd}

* offset_mv is the top-plate voltage above hold at which q falls, found by bisection within a
* bracket of +-10 mV at the top plate. It is printed only when the two ends of the bracket decide
* opposite ways and the trip point lands inside it, so a trip at or beyond the edge gives no figure.
.control
set num_threads=1
let half = supply/2
let bracket = 10m
let edge = 0.98*bracket

* share of b9 in the top plate
let b9_trial = 0.4 - 2*bracket
alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
save v(q) v(top) v(b9)
tran 1n 0.4u 0 50n
meas tran top_a find v(top) at=0.14u
meas tran top_b find v(top) at=0.29u
meas tran b9_a find v(b9) at=0.14u
meas tran b9_b find v(b9) at=0.29u
let share = (top_b - top_a)/(b9_b - b9_a)
set share_value = "$&share"
echo share = $share_value
destroy all

* one fresh sample a trial, so that no firing inherits the kickback of the one before
let low = -bracket
let high = bracket
set low_value = "$&low"
set high_value = "$&high"
* the ends of the bracket
let b9_trial = 0.4 + $low_value/$share_value
alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
save v(q)
tran 1n 0.4u 0 50n
meas tran q_trial find v(q) at=0.39u
set decision_value = 0
if q_trial > half
  set decision_value = 1
end
destroy all
let decision_low = $decision_value
let b9_trial = 0.4 + $high_value/$share_value
alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
save v(q)
tran 1n 0.4u 0 50n
meas tran q_trial find v(q) at=0.39u
set decision_value = 0
if q_trial > half
  set decision_value = 1
end
destroy all
let decision_high = $decision_value
echo bracket_low_decision = $&decision_low
echo bracket_high_decision = $&decision_high

if decision_low = 1 & decision_high = 0
  repeat 9
    let middle = ($low_value + $high_value)/2
    set middle_value = "$&middle"
    let b9_trial = 0.4 + middle/$share_value
    alter @vb9[pulse] = [ 0.4 $&b9_trial 0.15u 10n 10n 1 2 ]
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
  let offset_mv = 1e3*trip
  if abs(trip) < edge
    echo offset_mv = $&offset_mv
  else
    echo error: trip point at the edge of the bracket, $&offset_mv mV
  end
else
  echo error: trip point outside the bracket of +-10 mV
end
.endc
.end
