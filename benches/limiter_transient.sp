* limiter transients: charge from zero, RF removed while clamping, feed stepped near onset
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

* The rectifier at -10 dBm is stood in for by 2.6 V behind 50 kohm, which is
* close to its output near 1.9 V, with the 1 Mohm user load on storage.

* 20 pF from zero
vrf20 rf20 0 pulse(0 2.6 10n 2n 2n 1 2)
rrf20 rf20 vs20 50k
rload20 vs20 0 1meg
cs20 vs20 0 20p
x20 vs20 vs20 vref ibias20 clamp20 half20 0 limiter
ib20 ibias20 0 dc -5n

* 250 pF from zero
vrf250 rf250 0 pulse(0 2.6 10n 2n 2n 1 2)
rrf250 rf250 vs250 50k
rload250 vs250 0 1meg
cs250 vs250 0 250p
x250 vs250 vs250 vref ibias250 clamp250 half250 0 limiter
ib250 ibias250 0 dc -5n

* The feed below can only source current, as a rectifier does, so that
* removing RF leaves storage to the limiter and the load. It is 2.6 V behind
* 7.3 kohm, about 100 uA of shunt current at the clamp.
vfeed feed 0 pwl(0 2.6 30u 2.6 30.002u 0)
vcycle cycle 0 pwl(0 2.6 30u 2.6 30.002u 0 130u 0 130.002u 2.6)

* RF off at 100 uA into 20 pF, without the user load, so that the droop is the
* shunt's own
boff 0 vsoff i = max(v(feed) - v(vsoff), 0) / 7.3k
csoff vsoff 0 20p
xoff vsoff vsoff vref ibiasoff clampoff halfoff 0 limiter
iboff ibiasoff 0 dc -5n

* RF off for 100 us with the user load, so that storage runs down to near zero
* with the gate charged, then back on
bcol 0 vscol i = max(v(cycle) - v(vscol), 0) / 7.3k
rloadcol vscol 0 1meg
cscol vscol 0 20p
xcol vscol vscol vref ibiascol clampcol halfcol 0 limiter
ibcol ibiascol 0 dc -5n

* Feed conductance stepped from 2.5 uS (storage just below onset) to 137 uS
* (100 uA of shunt current) over 20 us
vstep gstep 0 pwl(0 2.5u 100u 2.5u 120u 137u)
bstep 0 vsstep i = max(2.6 - v(vsstep), 0) * v(gstep)
rloadstep vsstep 0 1meg
csstep vsstep 0 20p
xstep vsstep vsstep vref ibiasstep clampstep halfstep 0 limiter
ibstep ibiasstep 0 dc -5n

* bench reference
vref_src vref_in 0 dc 0.4625
rref vref_in vref 10k

* next stages on clamp and half
xlp20 cb20 clamp20 vs20 vs20 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln20 cb20 clamp20 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlh20 half20 vref vs20 0 poweron_sense
xlp250 cb250 clamp250 vs250 vs250 sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln250 cb250 clamp250 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlh250 half250 vref vs250 0 poweron_sense
xlpoff cboff clampoff vsoff vsoff sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnoff cboff clampoff 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlhoff halfoff vref vsoff 0 poweron_sense
xlpcol cbcol clampcol vscol vscol sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlncol cbcol clampcol 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlhcol halfcol vref vscol 0 poweron_sense
xlpstep cbstep clampstep vsstep vsstep sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnstep cbstep clampstep 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlhstep halfstep vref vsstep 0 poweron_sense

.control
set num_threads=1
save vs20 vs250 vsoff vscol vsstep
save @m.x20.xsh.msky130_fd_pr__nfet_01v8[id] @m.x250.xsh.msky130_fd_pr__nfet_01v8[id]
tran 5n 250u

* charge from zero
meas tran peak_v_20p max v(vs20)
meas tran peak_v_250p max v(vs250)

* shunt drain current on the way up, below onset
let shunt20 = @m.x20.xsh.msky130_fd_pr__nfet_01v8[id]
let shunt250 = @m.x250.xsh.msky130_fd_pr__nfet_01v8[id]
meas tran shunt_20p_1v6 find shunt20 when v(vs20)=1.6 rise=1
meas tran shunt_20p_1v75 find shunt20 when v(vs20)=1.75 rise=1
meas tran shunt_250p_1v6 find shunt250 when v(vs250)=1.6 rise=1
meas tran shunt_250p_1v75 find shunt250 when v(vs250)=1.75 rise=1
let shunt_20p_1v6_na = shunt_20p_1v6 * 1e9
let shunt_20p_1v75_na = shunt_20p_1v75 * 1e9
let shunt_250p_1v6_na = shunt_250p_1v6 * 1e9
let shunt_250p_1v75_na = shunt_250p_1v75 * 1e9
let shunt_below_onset_na = max(max(shunt_20p_1v6_na, shunt_20p_1v75_na), max(shunt_250p_1v6_na, shunt_250p_1v75_na))
print shunt_20p_1v6_na shunt_20p_1v75_na shunt_250p_1v6_na shunt_250p_1v75_na shunt_below_onset_na

* RF off
meas tran v_before find v(vsoff) at=29.9u
meas tran droop_v min v(vsoff) from=30u to=250u
let fall_mv = (v_before - droop_v) * 1000
print fall_mv

* back from near zero
meas tran collapse_v min v(vscol) from=30u to=130u
meas tran recover_v find v(vscol) at=249u

* step near onset
meas tran step_start_v find v(vsstep) at=99u
meas tran peak_v_step max v(vsstep) from=100u to=250u
.endc
.end
