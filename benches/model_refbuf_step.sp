model_refbuf_step: vdac at the comparisons after the two heavy transitions, and their final values
* control for the circuit of refbuf_step.sp, which tools/model_params.tcl puts ahead of it with
* .csparam held=0 for the normal frames or held=1 for the held ones, so that the two run apart
.control
set num_threads=1
save vdac
let tc = 1/600k

if held = 0
  * the normal frames end just after the heavy comparison; keep the largest step equal to
  * refbuf_step's, or the model's residue and the settling rows part
  tran 20n 26.4u 0 20n
  let t_msb = 14*tc + 1.2u
  let t_heavy = 15*tc + 0.1u + 1.2u
  meas tran v_msb find v(vdac) at=$&t_msb
  meas tran v_heavy find v(vdac) at=$&t_heavy
  echo vdac_msb_v = $&v_msb
  echo vdac_heavy_v = $&v_heavy
else
  alterparam hold1 = 4u
  alterparam hold2 = 4u
  reset
  tran 20n 34.72u 0 20n
  let t_final_msb = 15*tc + 4u
  let t_final_heavy = 16*tc + 8u
  meas tran final_msb find v(vdac) at=$&t_final_msb
  meas tran final_heavy find v(vdac) at=$&t_final_heavy
  echo final_msb_v = $&final_msb
  echo final_heavy_v = $&final_heavy
end
.endc
.end
