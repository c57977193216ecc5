* slope detector: sampled noise of grew and rise_ok, estimated from .noise
.include ../circuits/slope_detector.sp

* ngspice devices are silent in transient, so the sampled noise is an
* estimate from small-signal noise of the circuit in the state that each
* sample freezes or each decision reads:
* - a hold node while its start reset chain is on (frozen at release; four
*   samples enter grew, two enter rise_ok);
* - both plates on their hold nodes through their switches, the two charge
*   amplifiers with their sinks as sampled, and the latch inputs as loads:
*   the noise at the second stage's output between the latch's release and
*   its decision, weighted by 4 sin^2(pi f T) for a window T;
* - the latch's own first phase, by hand below.

vstore store 0 dc {vdd} ac 1

* hold node with its start reset chain on
xhold hold store slope_hold
xr1 hold store r1 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2 r1 store r2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3 r2 store r3 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr4 r3 store 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The compare: each plate on a hold node near vss, the stages in their
* compare state; a gigaohm-scale path gives each summing node its DC level
* and drops out above a few hertz.
vquiet quiet 0 dc {vdd}
vrise top_a 0 dc {vdd} ac 1
xhold_a node_a top_a slope_hold
xhold_b node_b quiet slope_hold
rstart_a node_a 0 1e12
rstart_b node_b 0 1e12
xplate_a node_a quiet plate_a 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_b node_b quiet plate_b 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcouple_a plate_a sum sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcouple_b plate_b sum sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xkick_a plate_a 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkick_b plate_b 0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
* bias and sampled sinks: the sink gates are a quiet source at the bias level
xbias_source bias 0 quiet quiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_diode bias bias 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
vsink sink 0 dc 0.6
xin1 amp1 sum quiet quiet sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink1 amp1 sink 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb1 amp1 sum sky130_fd_pr__cap_mim_m3_1 w=1 l=1
rdc1 amp1 sum 1e12
xcouple_12 amp1 sum2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xin2 amp2 sum2 quiet quiet sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink2 amp2 sink 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb2 amp2 sum2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1
rdc2 amp2 sum2 1e12
* the two latch inputs, held near their trip points, as loads
xcouple_grew amp2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcouple_ok amp2 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

.control
set num_threads=1

* sink gates at the level the bias diode takes
op
let bias_level = v(bias)
alter vsink dc = bias_level
echo "bias_level = $&bias_level"

* kT/C of one hold node; onoise_total is an rms voltage
noise v(hold) vstore dec 20 1k 100g
let x = onoise_total
set hold_sigma_set = "$&x"
setplot const

* gain from a rise on plate a's node to the second stage, at 1 MHz
ac lin 1 1meg 1meg
let x = abs(v(amp2))
set chain_gain_set = "$&x"
setplot const

* second-stage output noise, sampled over the grew window (latch release at
* tap4 to its hold at tap5, about 30 ns at tt) and the rise_ok window (tap4
* to the end of run, about 60 ns)
noise v(amp2) vrise dec 40 10k 100g
setplot noise1
let f = frequency
let s = onoise_spectrum*onoise_spectrum
let n = length(f)
let var_grew = 0
let var_ok = 0
let k = 1
while k lt n
  let df = f[k] - f[k-1]
  let fm = 0.5*(f[k] + f[k-1])
  let sm = 0.5*(s[k] + s[k-1])
  let var_grew = var_grew + sm*4*sin(pi*fm*30e-9)^2*df
  let var_ok = var_ok + sm*4*sin(pi*fm*60e-9)^2*df
  let k = k + 1
end
set var_grew_set = "$&var_grew"
set var_ok_set = "$&var_ok"
setplot const
let hold_sigma = $hold_sigma_set
let chain_gain = $chain_gain_set
let var_grew = $var_grew_set
let var_ok = $var_ok_set

* The latch's first phase, by hand: its input node (a 3 x 3 um MIM with the
* gates, about 22 fF) freezes kT/C at release and reads it again at the
* decision, 2 kT/C in all, referred back through the chain. kT comes from
* the hold node's own figure (9.84 pF at tt).
let latch_in_sigma = hold_sigma*sqrt(2*9.84e-12/22e-15)

let hold_part_grew = 2*hold_sigma
let hold_part_ok = sqrt(2)*hold_sigma
let amp_part_grew = sqrt(var_grew)/chain_gain
let amp_part_ok = sqrt(var_ok)/chain_gain
let latch_part = latch_in_sigma/chain_gain
let sigma_grew = sqrt(hold_part_grew^2 + amp_part_grew^2 + latch_part^2)
let sigma_ok = sqrt(hold_part_ok^2 + amp_part_ok^2 + latch_part^2)
let hold_node_sigma_uv = hold_sigma*1e6
let chain_gain_print = chain_gain
let amp_grew_sigma_uv = amp_part_grew*1e6
let latch_sigma_uv = latch_part*1e6
let noise_3sigma_uv = 3*sigma_grew*1e6
let noise_ok_3sigma_uv = 3*sigma_ok*1e6
if hold_sigma le 0 or chain_gain le 0 or var_grew le 0
  let noise_3sigma_uv = 1e6
  let noise_ok_3sigma_uv = 1e6
end
echo "hold_node_sigma_uv = $&hold_node_sigma_uv"
echo "chain_gain = $&chain_gain_print"
echo "amp_grew_sigma_uv = $&amp_grew_sigma_uv"
echo "latch_sigma_uv = $&latch_sigma_uv"
echo "noise_3sigma_uv = $&noise_3sigma_uv"
echo "noise_ok_3sigma_uv = $&noise_ok_3sigma_uv"
.endc
.end
