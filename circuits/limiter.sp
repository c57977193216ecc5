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

* Gate follows sense through xcf above about 100 Hz, so the loop sees a flat
* gain of 0.95 there and the OTA only integrates the slow error.
xcf out sense sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, 20 times the gate and drain load on out, bottom plate on sense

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
* The flag has hysteresis (up at about 1.3 uA, down at 0.6 uA) because a flag
* resting mid-level lets the next stage's crowbar current act as a second
* shunt, and the loop can settle there.
xrep fn out foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1/95 of the shunt, under the footer with it
xfr fn pb vstore vstore sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 nA pull-up sets the 0.5 uA flag level
xfh fh pb vstore vstore sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ second 5 nA, only while clamp is low
xfs fn clamp fh vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ switch for the hysteresis
xfn clamp fn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel limits crossover current
xfp clamp fn vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel limits crossover current

* bottom plates to substrate
* The kit's MIM model has no plate-to-substrate term, so each bottom plate
* that is not on vss carries an estimated 3% of its MIM here.
cb4 sense vss 30f
cb3 half vss 30f
cb2 tap vss 27f
cbf sense vss 150f
cblo lo vss 4f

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
cw11 fh vss 1f
cw12 lvl vss 1f
cw13 foot vss 2f

.ends limiter
