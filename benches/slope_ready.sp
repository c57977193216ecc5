* slope detector before ready: capacitance that storage sees on a slow climb
.include ../circuits/slope_detector.sp

* Storage ramps from 0.4 to 1.4 V in 4 us, about the pace of a start-up
* climb, with the clock running at 2 MHz. The detector has no ready input,
* so this is what it loads storage with until the monitor's release.
vsource source 0 pwl(0 0.4 0.5u 0.4 4.5u 1.4 5u 1.4)
rsource source storage 10
vsense storage supply 0
vphase phase 0 pulse(1 0 250n 2n 2n 248n 500n)
bclock clock_source 0 v = v(storage)*v(phase)
rclock clock_source clock 2k
xdut supply clock grew rise_ok 0 slope_detector
.ic v(storage)=0.4

* Search logic inputs as loads
.subckt logic_input a vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire a 0 5f
.ends logic_input
xload_grew grew supply logic_input
xload_ok rise_ok supply logic_input

.control
set num_threads=1
save v(storage) i(vsense) v(xdut.a2s)
tran 0.1n 5u 0 0.5n uic

* The charge drawn from 1 us to 4.5 us over the storage change in that time;
* the first microsecond settles the logic from its zero start.
let charge = -1
let v_from = -1
let v_to = -1
meas tran charge integ i(vsense) from=1u to=4.5u
meas tran v_from find v(storage) at=1u
meas tran v_to find v(storage) at=4.5u
let ready_cap_pf = charge/(v_to - v_from)*1e12
if v_from lt 0 or v_to lt 0 or (v_to - v_from) lt 0.5 or charge le 0
  let ready_cap_pf = 1e6
end
echo "ready_cap_pf = $&ready_cap_pf"
.endc
.end
