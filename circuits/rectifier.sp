* jalrectune five-stage cross-connected differential rectifier

.subckt rectifier rf_p rf_n vstore vss

* stage 1, bottom at vss
xca1 rf_p a1 vss cstage_coupling
xcb1 rf_n b1 vss cstage_coupling
xs1 a1 b1 vss s1 vstore vss stage_lower
xcs1 s1 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* stage 2
xca2 rf_p a2 vss cstage_coupling
xcb2 rf_n b2 vss cstage_coupling
xs2 a2 b2 s1 s2 vstore vss stage_upper
xcs2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* stage 3
xca3 rf_p a3 vss cstage_coupling
xcb3 rf_n b3 vss cstage_coupling
xs3 a3 b3 s2 s3 vstore vss stage_upper
xcs3 s3 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* stage 4
xca4 rf_p a4 vss cstage_coupling
xcb4 rf_n b4 vss cstage_coupling
xs4 a4 b4 s3 s4 vstore vss stage_upper
xcs4 s4 vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* stage 5, top at storage
xca5 rf_p a5 vss cstage_coupling
xcb5 rf_n b5 vss cstage_coupling
xs5 a5 b5 s4 vstore vstore vss stage_upper

* RF common-mode path
* A long off nfet on each port sets the DC level of the floating antenna, well under 0.5 uS.
xdp rf_p vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdn rf_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_rfp rf_p vss 6f
cw_rfn rf_n vss 6f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_s4 s4 vss 2f
cw_out vstore vss 3f
.ends rectifier

* coupling MIM, top plate on the RF side
.subckt cstage_coupling rf node vss
.param ccw=9 cch=9
xc rf node sky130_fd_pr__cap_mim_m3_1 w={ccw} l={cch}
* bottom plate to substrate, about 3% of the plate
cbp node vss 5f
.ends cstage_coupling

* lowest stage: nfets on the substrate
.subckt stage_lower a b bottom top vstore vss
.param wn=2 wp=4 lengthn=0.15 lengthp=0.15
xna a b bottom bottom sky130_fd_pr__nfet_01v8_lvt w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb b a bottom bottom sky130_fd_pr__nfet_01v8_lvt w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa a b top top sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb b a top top sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
cwa a vss 1f
cwb b vss 1f
.ends stage_lower

* upper stages: nfets in deep n-well, body tied to source
.subckt stage_upper a b bottom top vstore vss
.param wn=2 wp=4 lengthn=0.15 lengthp=0.15
xna a b bottom bottom sky130_fd_pr__nfet_01v8_lvt w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb b a bottom bottom sky130_fd_pr__nfet_01v8_lvt w={wn} l={lengthn} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa a b top top sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb b a top top sky130_fd_pr__pfet_01v8 w={wp} l={lengthp} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* isolated p-well to deep n-well junction, held reverse-biased by storage
* Kept as its estimated capacitance: the kit's pw2dn diode made Newton take ten iterations a time point.
cdw bottom vstore 5f
cwa a vss 1f
cwb b vss 1f
.ends stage_upper
