* limiter onset and clamp voltages, quiescent and standby current
.include ../circuits/limiter.sp

* power-on sense device of the monitor, drain pulled up by its twin on vref as there
.subckt poweron_sense half vref vdd vss
xpsense pdet half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpref pmir vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpmd1 pmd pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmd2 pmir pmir pmd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmo1 pmo pmir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpmo2 pdet pmir pmo vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends poweron_sense

* storage is forced through vforce; the divider current is metered apart in vsense
* The ramp is for the check against the sweep. It rises from zero, settles the
* divider at 1.70 V and then climbs at 10 mV/s from 1.78 V.
vforce vs 0 dc 1.7 pwl(0 0 100u 1.7 0.3 1.7 0.5 1.78 20.5 1.98)
vpin vs vstore dc 0
vsense vs sense dc 0
xdut vstore sense vref ibias clamp half 0 limiter

* bench reference and bias
vref_src vref_in 0 dc 0.4625
rref vref_in vref 10k
ibias_src ibias 0 dc -5n

* next stages: search logic input on clamp, power-on sense device on half
xlp clamp_b clamp vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln clamp_b clamp 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* The sense copy's mirror is fed ahead of vpin, so its current stays out of the shunt figure.
xlh half vref vs 0 poweron_sense

* idle copies at 1.2 V and at the corner's storage voltage
vidle1 vi1 0 dc 1.2
xidle1 vi1 vi1 vref ibias1 clamp1 half1 0 limiter
ibias1_src ibias1 0 dc -5n
vidle2 vi2 0 dc {vdd}
xidle2 vi2 vi2 vref ibias2 clamp2 half2 0 limiter
ibias2_src ibias2 0 dc -5n
cidle1 clamp1 0 2f
cidle2 clamp2 0 2f

* The sweep starts from the state that a slow climb leaves, and the idle copies
* from theirs. A few samples at ss_cold still reach the first point only through
* ngspice's transient fallback. The state it finds can leave the boost's sensor
* node nd low and the footer off, which moves the clamp by up to 85 mV, and the
* ramp check below is there to catch that.
.nodeset v(xdut.n3)=1.275 v(half)=0.85 v(xdut.tap)=0.425 v(xdut.out)=0 v(xdut.lvl)=0
.nodeset v(xdut.fn)=1.7 v(xdut.a)=0 v(xdut.b)=1.7 v(clamp)=0 v(xdut.lo)=0 v(xdut.nd)=1.7
.nodeset v(xidle1.n3)=0.9 v(half1)=0.6 v(xidle1.tap)=0.3 v(xidle1.out)=0 v(clamp1)=0
.nodeset v(xidle1.fn)=1.2 v(xidle1.lo)=0 v(xidle1.nd)=1.2
.nodeset v(xidle2.out)=0 v(clamp2)=0 v(xidle2.lo)=0

.control
set num_threads=1

* onset and clamp on a slow ramp
* Both are read again in a run from zero with no operating point, as a check
* on the sweep. The ramp runs first, so that nothing from the sweep carries
* into it. The OTA lags the ramp by about 100 ms, so the ramp reads about 1 mV
* high.
let onset_ramp_v = -1
let clamp_ramp_v = -1
tran 1m 20.5 uic
let ipin_ramp = i(vpin)
meas tran iq_ramp find ipin_ramp at=0.29
let ishunt_ramp = ipin_ramp - iq_ramp
meas tran v_onset_ramp find v(vs) when ishunt_ramp=100n rise=1 td=0.3
meas tran v_clamp_ramp find v(vs) when ishunt_ramp=100u rise=1 td=0.3
let const.onset_ramp_v = v_onset_ramp
let const.clamp_ramp_v = v_clamp_ramp

* Shunt current is taken as the vstore pin current less its value at 1.70 V,
* where the shunt is off and only the mirrored bias currents flow. The
* divider runs from sense, so its current never enters the figure.
let onset_v = -1
let clamp_v = -1

* Newton from the ramp's last point at 1.98 V fails at 1.70 V in some samples,
* so the sweep starts afresh.
reset
dc vforce 1.70 2.00 0.5m
let ipin = i(vpin)
let iq = ipin[0]
let ishunt = ipin - iq
meas dc v_onset when ishunt=100n cross=1
meas dc v_clamp when ishunt=100u cross=1
let onset_v = v_onset
let clamp_v = v_clamp
let iq_na = iq * 1e9
print onset_v clamp_v iq_na
let onset_ramp_diff_mv = (onset_ramp_v - onset_v) * 1000
let clamp_ramp_diff_mv = (clamp_ramp_v - clamp_v) * 1000
let ramp_error_mv = max(abs(onset_ramp_diff_mv), abs(clamp_ramp_diff_mv))
print onset_ramp_v clamp_ramp_v onset_ramp_diff_mv clamp_ramp_diff_mv ramp_error_mv

* idle current from a transient, since the operating point can hide a stuck node
tran 10n 20u
meas tran i_idle1 avg i(vidle1) from=10u to=20u
meas tran i_idle2 avg i(vidle2) from=10u to=20u
let standby_na = -i_idle1 * 1e9
let standby_nw = standby_na * 1.2
let idle_vdd_na = -i_idle2 * 1e9
print standby_na standby_nw idle_vdd_na
.endc
.end
