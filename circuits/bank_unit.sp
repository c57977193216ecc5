* jalrectune tuning bank unit

.subckt bank_unit top_p top_n d vss

* unit capacitors, about 14 fF each
xcp top_p a sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xcn top_n b sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* switch
* W=7 gives Q 166 on at 1.2 V, against C_off 2.7 fF, so the step is 4.4 fF.
xsw a d b vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58

* bias
* Minimum devices tie the plates to ground when on; off, they open and the plates self-bias.
xba a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbb b d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads, bottom plates included
cwa a vss 1f
cwb b vss 1f
.ends bank_unit
