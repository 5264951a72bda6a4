dac capacitance of each bit to the top plate, small-signal, one sample a run

* top plate at vmid through a source resistance, every bottom plate at ac ground through its current probe
vtop topx 0 dc 0.4 ac 1
rtop topx top 1k
xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd dac
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vbd bd 0 0

.control
set num_threads=1
ac lin 1 100k 100k
let omega = 2*pi*100k
foreach bit 9 8 7 6 5 4 3 2 1 0 d
  let plate = 1e15*imag(vb{$bit}#branch/v(top))/omega
  echo b{$bit}_ff = $&plate
end
.endc
.end
