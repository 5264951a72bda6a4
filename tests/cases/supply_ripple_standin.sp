supply_ripple stand-in: vdac and top less hold follow vdd through known transfers
.param ripple=0 tc={1/600k} edge=2n

* supply as in the deck, its ripple at 90 degrees so that the firing instants see its peak
vsupply vsx 0 dc {vdd} ac 1 sin({vdd} {ripple} 600k 0 0 90)
rsupply vsx vdd 2
csupply vdd 0 100p

* a tenth of vdd, low-pass filtered at 600 kHz onto vdac
esupply tenth 0 vdd 0 0.1
rfilter tenth vdac 1k
cfilter vdac 0 265.258p

* top plate at a fiftieth of vdd, hold still
etop top 0 vdd 0 0.02
vhold hold 0 0.4

