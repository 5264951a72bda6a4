model_refbuf_offset: every ladder tap, vtap and vdac at trim word 16, dc, for the model
* control for the circuit of refbuf_offset.sp, which tools/model_params.tcl puts ahead of it
.control
set num_threads=1
op
let vtap_v = v(vtap)
let vdac_v = v(vdac)
let buffer_offset_mv = 1000*(v(vdac) - v(vtap))
echo vtap_v = $&vtap_v
echo vdac_v = $&vdac_v
echo buffer_offset_mv = $&buffer_offset_mv

* the mux draws no dc current, so each tap is vtap at its own word
let k = 0
while k < 32
  let tap = v(t{$&k})
  echo tap{$&k}_v = $&tap
  let k = k + 1
end
.endc
.end
