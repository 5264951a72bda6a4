trip_point stand-in: behavioural top plate and decision with a planted trip point in each state
.param tfire=1.62u
.param k=0.95
.param trip16=0 trip511=0 trip512=0 trip1008=0

vvdd vdd 0 {vdd}
vvdac vdac 0 0.8
rvdac vdac 0 1meg
vhold hold 0 0.4
rhold hold 0 1meg

vinput vinx 0 0.4
rinput vinx vin 1k
rvin vin 0 1g

vd9 dx9 0 0
vd8 dx8 0 0
vd7 dx7 0 0
vd6 dx6 0 0
vd5 dx5 0 0
vd4 dx4 0 0
vd3 dx3 0 0
vd2 dx2 0 0
vd1 dx1 0 0
vd0 dx0 0 0
rd9 dx9 d9 1k
rd8 dx8 d8 1k
rd7 dx7 d7 1k
rd6 dx6 d6 1k
rd5 dx5 d5 1k
rd4 dx4 d4 1k
rd3 dx3 d3 1k
rd2 dx2 d2 1k
rd1 dx1 d1 1k
rd0 dx0 d0 1k
rl9 d9 0 1g
rl8 d8 0 1g
rl7 d7 0 1g
rl6 d6 0 1g
rl5 d5 0 1g
rl4 d4 0 1g
rl3 d3 0 1g
rl2 d2 0 1g
rl1 d1 0 1g
rl0 d0 0 1g

* state from the d lines, top plate from charge balance, q high while top less hold is below the trip
bstate state 0 v = floor(0.5 + (512*v(d9) + 256*v(d8) + 128*v(d7) + 64*v(d6) + 32*v(d5) + 16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0))/{vdd})
rstate state 0 1meg
btrip trip 0 v = abs(v(state) - 17) < 0.5 ? {trip16} : abs(v(state) - 511) < 0.5 ? {trip511} : abs(v(state) - 513) < 0.5 ? {trip512} : abs(v(state) - 1009) < 0.5 ? {trip1008} : 1
rtrip trip 0 1meg
btop top 0 v = v(hold) + {k}*(v(state)*v(vdac)/1024 - v(vin))
rtop top 0 1meg
bq q 0 v = v(top) - v(hold) < v(trip) ? {vdd} : 0
rq q 0 1meg
