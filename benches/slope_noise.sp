* slope detector: sampled noise of grew and rise_ok, estimated from .noise and by hand
.include ../circuits/slope_detector.sp

* ngspice devices are silent in transient, so the sampled noise is an
* estimate from small-signal noise in the state that gets frozen. Three parts
* enter each decision:
* - hold nodes: a hold node while its reset chain is on, from .noise. Four
*   samples enter each grew decision, each once, so the rise difference
*   carries twice the noise of one sample; rise_ok reads the two of one rise.
* - share network (grew only): the StrongARM fires about 60 ns after connect
*   joins the hold nodes to pos and neg through about 1.4 kohm, while the
*   network relaxes much faster than the latch's first phase, so each sum
*   node carries kT (1/C_sum - 1/C_total), referred to the rise difference
*   through the sharing ratio C / (2 C + C_sum).
* - the StrongARM's first phase: a hand estimate of 2 mV rms at its input for
*   the pfet_01v8_lvt 1/0.35 um pair with a few fF on its side nodes (finding
*   33 of the design review). No .noise run of the latch is made, since its
*   first phase is a transient that .noise cannot take.

vstore store 0 dc {vdd} ac 1

* hold node with its start reset chain on
xhold hold store slope_hold
xreset_idle hold store reset_1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_bank reset_1 store reset_2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_tap reset_2 store 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold and sum capacitors alone, for the share term
vhold_probe hold_probe 0 dc 0 ac 1
xhold_probe hold_probe 0 slope_hold
vsum_probe sum_probe 0 dc 0 ac 1
xsum_probe sum_probe 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* the corner's temperature, for kT
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

.control
set num_threads=1

* Each analysis opens a plot of its own, so values are carried across in variables.
op
let kelvin = v(temperature) + 273.15
set kelvin = $&kelvin

* kT/C of one hold node; onoise_total is already an rms voltage
noise v(hold) vstore dec 20 1k 100g
let sigma = onoise_total
set sigma = $&sigma

* capacitances at the corner
ac lin 1 1meg 1meg
let c_hold = abs(imag(i(vhold_probe))) / (2 * pi * 1e6)
let c_sum = abs(imag(i(vsum_probe))) / (2 * pi * 1e6)
let share_ratio = c_hold / (2 * c_hold + c_sum)
let kelvin = $kelvin
let sigma = $sigma
let hold_node_sigma_uv = sigma * 1e6

let boltzmann_t = 1.380649e-23 * kelvin
let share_node_sigma = sqrt(boltzmann_t * (1 / c_sum - 1 / (2 * c_hold + c_sum)))
let share_sigma_uv = sqrt(2) * share_node_sigma / share_ratio * 1e6

* hand estimate, at the StrongARM's input
let latch_input_sigma_uv = 2000
let latch_grew_sigma_uv = latch_input_sigma_uv / share_ratio

let grew_sigma = sqrt((2 * sigma)^2 + (share_sigma_uv * 1e-6)^2 + (latch_grew_sigma_uv * 1e-6)^2)
let ok_sigma = sqrt(2 * sigma^2 + (latch_input_sigma_uv * 1e-6)^2)
let noise_3sigma_uv = 3 * grew_sigma * 1e6
let noise_ok_3sigma_uv = 3 * ok_sigma * 1e6
if sigma le 0 or c_hold le 0 or c_sum le 0
  let noise_3sigma_uv = 1e6
  let noise_ok_3sigma_uv = 1e6
end
let c_hold_pf = c_hold * 1e12
let c_sum_pf = c_sum * 1e12
echo "c_hold_pf = $&c_hold_pf"
echo "c_sum_pf = $&c_sum_pf"
echo "hold_node_sigma_uv = $&hold_node_sigma_uv"
echo "share_sigma_uv = $&share_sigma_uv"
echo "latch_input_sigma_uv = $&latch_input_sigma_uv"
echo "latch_grew_sigma_uv = $&latch_grew_sigma_uv"
echo "noise_3sigma_uv = $&noise_3sigma_uv"
echo "noise_ok_3sigma_uv = $&noise_ok_3sigma_uv"
.endc
.end
