* one bottom plate of the dac: vin while trk, else vdac (d high) or vss (d low)
.subckt bit_switch vdd vss vin vdac bot trk d units=1

* widths follow the plate, floored at the kit minimum
* vin gate: 60 um at the msb keeps the signal-dependent part of tau under 10 ns at slow_cold,
* where both devices are weak near 0.6 V
.param wtg={max(0.15u, units*117n)}
* vdac switch: 16 um at the msb, so that its plate follows the reservoir on vdac and not the
* top plate while the other plates fall at sampling
.param wref={max(0.15u, units*32n)}
* vss switch: 0.5 um at the msb, so that the plates fall over about 10 ns at slow_cold, slow
* enough for the msb vdac switch to hold its plate on the reservoir at sampling
.param wgnd={max(0.15u, units*1n)}
* gate drivers of the vin gate, 20 um at the msb
.param wdrv={max(0.3u, units*40n)}
* vdac switch gate nand, 2 um at the msb, and the enable nor that feeds it
.param wrgn={max(0.6u, units*4n)}
.param wrgp={max(0.4u, units*2n)}
.param wen={max(0.3u, units*1.2n)}
* middle stage between late1 and the vin gate drivers
.param wbuf={max(0.3u, units*4.8n)}

* fingers of 5 um at most, since single fingers much wider than that lose most of their
* conduction near mid supply in the models; junctions as the kit's layout would share them
.param ntg={max(1, ceil(wtg/5u))}
.param atg={wtg/ntg*(0.34u+(ntg-1)/2*0.38u)}
.param ptg={2*(wtg/ntg*((ntg-1)/2+1)+0.34u+(ntg-1)/2*0.38u)}
.param nref={max(1, ceil(wref/5u))}
.param aref={wref/nref*(0.34u+(nref-1)/2*0.38u)}
.param pref={2*(wref/nref*((nref-1)/2+1)+0.34u+(nref-1)/2*0.38u)}
.param ndn={max(1, ceil(wdrv/5u))}
.param adn={wdrv/ndn*(0.34u+(ndn-1)/2*0.38u)}
.param pdn={2*(wdrv/ndn*((ndn-1)/2+1)+0.34u+(ndn-1)/2*0.38u)}
.param ndp={max(1, ceil(2*wdrv/5u))}
.param adp={2*wdrv/ndp*(0.34u+(ndp-1)/2*0.38u)}
.param pdp={2*(2*wdrv/ndp*((ndp-1)/2+1)+0.34u+(ndp-1)/2*0.38u)}

* trk delay, about 3 ns a stage at slow_cold
xtd1n trk_n trk vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd1p trk_n trk vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd2n late1 trk_n vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd2p late1 trk_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd3n late1_n late1 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd3p late1_n late1 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd4n late2 late1_n vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd4p late2 late1_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd5n late2_n late2 vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd5p late2_n late2 vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd6n late3 late2_n vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xtd6p late3 late2_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* vin gate follows late1, so it opens after the top plate and closes after the vdac and vss switches open
* late1 drives a minimum inverter in every bit, so that the chain keeps the same delay at the msb
xgan tga late1 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xgap tga late1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xgbn tgb tga vss vss sg13_lv_nmos w={wbuf} l=0.13u ad={wbuf*0.29u} as={wbuf*0.29u} pd={2*(wbuf+0.29u)} ps={2*(wbuf+0.29u)}
xgbp tgb tga vdd vdd sg13_lv_pmos w={2*wbuf} l=0.13u ad={wbuf*0.58u} as={wbuf*0.58u} pd={2*(2*wbuf+0.29u)} ps={2*(2*wbuf+0.29u)}
xgpn tgp tgb vss vss sg13_lv_nmos w={wdrv} l=0.13u ng={ndn} ad={adn} as={adn} pd={pdn} ps={pdn}
xgpp tgp tgb vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u ng={ndp} ad={adp} as={adp} pd={pdp} ps={pdp}
xgnn tgn tgp vss vss sg13_lv_nmos w={wdrv} l=0.13u ng={ndn} ad={adn} as={adn} pd={pdn} ps={pdn}
xgnp tgn tgp vdd vdd sg13_lv_pmos w={2*wdrv} l=0.13u ng={ndp} ad={adp} as={adp} pd={pdp} ps={pdp}

* vdac switch enable, nor of trk and late2
xen1n convert trk vss vss sg13_lv_nmos w={wen} l=0.13u ad={wen*0.29u} as={wen*0.29u} pd={2*(wen+0.29u)} ps={2*(wen+0.29u)}
xen2n convert late2 vss vss sg13_lv_nmos w={wen} l=0.13u ad={wen*0.29u} as={wen*0.29u} pd={2*(wen+0.29u)} ps={2*(wen+0.29u)}
xen1p enmid trk vdd vdd sg13_lv_pmos w={2*wen} l=0.13u ad={wen*0.58u} as={wen*0.58u} pd={2*(2*wen+0.29u)} ps={2*(2*wen+0.29u)}
xen2p convert late2 enmid vdd sg13_lv_pmos w={2*wen} l=0.13u ad={wen*0.58u} as={wen*0.58u} pd={2*(2*wen+0.29u)} ps={2*(2*wen+0.29u)}

* vss switch enable, nor of trk and late3
* at sampling the vss switches close two stages after the vdac switches, so the msb plate is held
* on vdac before the other plates fall, and the top plate stays near its final value
xeg1n ground trk vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xeg2n ground late3 vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xeg1p egmid trk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xeg2p ground late3 egmid vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u
xeinn ground_n ground vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xeinp ground_n ground vdd vdd sg13_lv_pmos w=0.6u l=0.13u ad=0.174p as=0.174p pd=1.78u ps=1.78u

* d delay, so that the vdac and vss switches never overlap
xdd1n d_n d vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdd1p d_n d vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdd2n d_late d_n vss vss sg13_lv_nmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xdd2p d_late d_n vdd vdd sg13_lv_pmos w=0.3u l=1u ad=0.087p as=0.087p pd=1.18u ps=1.18u

* vdac switch gate, nand3 of convert, d and d_late
xrg1n refg convert rg1 vss sg13_lv_nmos w={wrgn} l=0.13u ad={wrgn*0.29u} as={wrgn*0.29u} pd={2*(wrgn+0.29u)} ps={2*(wrgn+0.29u)}
xrg2n rg1 d rg2 vss sg13_lv_nmos w={wrgn} l=0.13u ad={wrgn*0.29u} as={wrgn*0.29u} pd={2*(wrgn+0.29u)} ps={2*(wrgn+0.29u)}
xrg3n rg2 d_late vss vss sg13_lv_nmos w={wrgn} l=0.13u ad={wrgn*0.29u} as={wrgn*0.29u} pd={2*(wrgn+0.29u)} ps={2*(wrgn+0.29u)}
xrg1p refg convert vdd vdd sg13_lv_pmos w={wrgp} l=0.13u ad={wrgp*0.29u} as={wrgp*0.29u} pd={2*(wrgp+0.29u)} ps={2*(wrgp+0.29u)}
xrg2p refg d vdd vdd sg13_lv_pmos w={wrgp} l=0.13u ad={wrgp*0.29u} as={wrgp*0.29u} pd={2*(wrgp+0.29u)} ps={2*(wrgp+0.29u)}
xrg3p refg d_late vdd vdd sg13_lv_pmos w={wrgp} l=0.13u ad={wrgp*0.29u} as={wrgp*0.29u} pd={2*(wrgp+0.29u)} ps={2*(wrgp+0.29u)}

* vss switch gate, nor3 of ground_n, d and d_late
xgg1n gndg ground_n vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xgg2n gndg d vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xgg3n gndg d_late vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.087p as=0.087p pd=1.18u ps=1.18u
xgg1p gg1 ground_n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
xgg2p gg2 d gg1 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u
xgg3p gndg d_late gg2 vdd sg13_lv_pmos w=1.2u l=0.13u ad=0.348p as=0.348p pd=2.98u ps=2.98u

* switches
xinn bot tgn vin vss sg13_lv_nmos w={wtg} l=0.13u ng={ntg} ad={atg} as={atg} pd={ptg} ps={ptg}
xinp bot tgp vin vdd sg13_lv_pmos w={wtg} l=0.13u ng={ntg} ad={atg} as={atg} pd={ptg} ps={ptg}
xref bot refg vdac vdd sg13_lv_pmos w={wref} l=0.13u ng={nref} ad={aref} as={aref} pd={pref} ps={pref}
xgnd bot gndg vss vss sg13_lv_nmos w={wgnd} l=0.13u ad={wgnd*0.29u} as={wgnd*0.29u} pd={2*(wgnd+0.29u)} ps={2*(wgnd+0.29u)}

* local wiring, estimate
cw1 tgp vss {1f + units*0.02f}
cw2 tgn vss {1f + units*0.02f}
cw3 refg vss {1f + units*0.01f}
cw4 gndg vss 1f
cw5 tgb vss {1f + units*0.01f}
.ends bit_switch
