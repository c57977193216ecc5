* shunt limiter: diode divider, slow OTA, capacitive gate path, shunt nfet with footer and clamp flag

.subckt limiter vstore sense vref ibias clamp half vss

* divider, four diodes in own wells
xd4 n3 n3 sense sense sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ WL 30 um2 for 1 mV tap sigma
xd3 half half n3 n3 sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as xd4
xd2 tap tap half half sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as xd4
xd1 vss vss tap tap sky130_fd_pr__pfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same as xd4

* speed-up capacitors
* Below n3 the chain tapers, because the bottom plates on half and tap and the
* monitor's sense device on half take charge out of it. That keeps tap near
* 0.26 and half near 0.51 of storage in a fast charge.
xs4 n3 sense sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, bottom plate on sense so n3 carries none
xs3 n3 half sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF
xs2 half tap sky130_fd_pr__cap_mim_m3_1 w=21.06 l=21.06 $ 0.9 pF
xs1 tap vss sky130_fd_pr__cap_mim_m3_1 w=23.51 l=23.51 $ 1.12 pF, also offsets the pair's gate load from sense

* bias mirror
xb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA diode, long for matching with xb1
xb1 pb ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of ibias
xb2 pb pb vstore vstore sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pfet reference for tail and flag
xt cs pb vstore vstore sky130_fd_pr__pfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.85 nA tail, two thirds of it in the pair, sets the integrator zero near 100 Hz

* input pair and mirror load
* The pair's wells sit on sense, not on cs. With the wells on cs, the rise of
* cs as the tail wakes near 1.1 V coupled into tap, which then read 0.29 of
* storage instead of 0.25 for milliseconds after a fast charge.
xm1 mir tap cs sense sky130_fd_pr__pfet_01v8 w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ WL 49 um2, short for a DC gain near 45
xm2 out vref cs sense sky130_fd_pr__pfet_01v8 w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ matched to xm1
xm3 mir mir vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ WL 40 um2, 0.75 mV load sigma
xm4 out mir vss vss sky130_fd_pr__nfet_01v8 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 12% narrower, cancels the systematic offset

* compensation
* From storage to the gate the gain falls from about 12 at DC to 0.97 above
* 1 kHz, where the gate follows sense through xcf. In a single step that fall
* lags by up to 59 degrees, and with large storage the loop crosses over
* inside it, near 4 Hz at 100 nA into 450 nF and near 40 Hz at 3 uA. xcz and
* xrz put a shelf between about 3 and 20 Hz into the fall, which holds the
* lag to 39 to 42 degrees over the corners. Unloaded storage is a pure
* integrator there, and the margin is 90 degrees less the lag at the
* crossover, about 52 degrees at worst over the corners. xrz is a
* weak-inversion pfet at zero drain bias, so its resistance and the OTA's gm
* both follow the bias current and the thermal voltage.
xcf out sense sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 20 times the gate and drain load on out, bottom plate on sense
xcz out zn sky130_fd_pr__cap_mim_m3_1 w=87 l=87 $ 15 pF, three times xcf, sets the shelf's width and with xrz brings its low end to 3 to 5 Hz
xrz zn pz sense sense sky130_fd_pr__pfet_01v8 w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.4, 2.0 and 3.2 Gohm at tt, ss_cold and ff_hot
xpz pz pz sense sense sky130_fd_pr__pfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 160 times the squares of xrz, both wide enough to scale by W/L
xbz pz ibias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.1 nA copy of ibias, sets xrz

* shunt
xsh vstore out foot vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 uA at 0.72 V gate at ss_cold, 90 pA off at ff_hot
xdis vss vstore out out sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drains the gate once storage falls below it

* startup hold
* The hold pulls the gate down while storage is low, where the pfets of the
* OTA are too weak to sink what xcf couples in.
* xclo lifts lo with storage, so the hold needs no bias to come on.
xclo vstore lo sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, about three times the gate load on lo
xld lo half vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases lo by 1.4 V of storage at ss_cold, so xcf can lift the gate early
xpd out lo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, so its leakage at ff_hot stays well below the tail

* slew boost on rising storage
xdd nd nd vstore vstore sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sensor diode, no current in standby
xcd nd vss sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 $ 0.5 pF sets boost per V/us
xdm cs nd vstore vstore sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6x copy of the sensor, leaves the gate lifted by xcf below onset

* level detector and footer
* xm5 takes the vref side's share of the tail and xm6 sinks 0.62 of the tap
* side's, so lvl rises once tap is within about 17 mV of vref (1.78 V of
* storage at tt). Below that the footer keeps the shunt off whatever charge
* xcf has left on its gate.
xm5 lvl vref cs sense sky130_fd_pr__pfet_01v8 w=140 l=0.35 ad=40.6 as=40.6 pd=280.58 ps=280.58 $ same as xm2, so the trip point tracks the pair
xm6 lvl mir vss vss sky130_fd_pr__nfet_01v8 w=24.8 l=1 ad=7.19 as=7.19 pd=50.18 ps=50.18 $ 0.62 of xm3 sets the trip 17 mV below vref
xft foot lvl vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 mV at 100 uA, small gate so lvl can open it within 0.1 us

* clamp flag
* fn compares the shunt's replica with 10 nA, and xfs adds 5 nA to the
* replica's side once the flag is up, so it rises at about 1.1 uA and falls
* at 0.57 uA (tt). Just below either level fn rests between the rails. An
* inverter on fn would then draw from storage under the gate's control through
* xrep, a second shunt inside the loop, so the first stage is starved to 5 nA.
* Its slow rise would hold the next input mid-rail, and that crowbar current
* can pull 20 pF of storage down far enough to clear the flag again. So the
* second stage is starved to 60 nA, and xfs, driven from a, snaps the flag
* over before that stage conducts.
xrep fn out foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1/95 of the shunt, under the footer with it
xfr fn pb vstore vstore sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 nA pull-up sets the upper level
xfs fn a fk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch for the hysteresis
xfk fk ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 nA copy of ibias sets the lower level
xfn a fn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel keeps the gate load on fn small
xfp a fn fs vstore sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xfc fs pb vstore vstore sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 nA limit while fn rests
xgp b a vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, a rises on 5 nA
xgn b a gs vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate, a rises on 5 nA
xgc gs ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 60 nA limit while a rises
xhp clamp b vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ edges of 10 to 20 ns into the next stage
xhn clamp b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ edges of 10 to 20 ns into the next stage

* bottom plates to substrate
* The kit's MIM model has no plate-to-substrate term, so each bottom plate
* that is not on vss carries an estimated 3% of its MIM here.
cb4 sense vss 30f
cb3 half vss 30f
cb2 tap vss 27f
cbf sense vss 150f
cblo lo vss 4f
* xcz sits over a met2 plate on sense, so that the gate keeps its share of a
* storage step. Its bottom plate's estimate is met3 over met2 (86 aF/um2 in
* the kit's Magic technology file, over 87 by 87 um) and goes to sense.
cbz zn sense 650f

* wire loads
cw1 n3 vss 2f
cw2 half vss 2f
cw3 tap vss 2f
cw4 pb vss 1f
cw5 cs vss 2f
cw6 mir vss 1f
cw7 out vss 3f
cw8 lo vss 1f
cw9 nd vss 1f
cw10 fn vss 1f
cw11 a vss 1f
cw12 lvl vss 1f
cw13 foot vss 2f
cw14 zn vss 2f
cw15 pz vss 1f
cw16 fs vss 1f
cw17 b vss 1f
cw18 gs vss 1f
cw19 fk vss 1f

.ends limiter
