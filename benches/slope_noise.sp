* slope detector: sampled noise of the hold nodes, estimated from .noise
.include ../circuits/slope_detector.sp

* ngspice devices are silent in transient, so the sampled noise is an
* estimate from small-signal noise in the state that gets frozen: a hold node
* while its reset chain is on. Four samples enter each grew decision (the
* start and end node of this rise and of the previous one), each once, so the
* rise difference carries twice the noise of one sample. The StrongARM's own
* noise is not estimated here.

vstore store 0 dc {vdd} ac 1

* hold node with its start reset chain on
xhold hold store slope_hold
xreset_idle hold store reset_1 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_bank reset_1 store reset_2 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreset_tap reset_2 store 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1

* kT/C of one hold node; onoise_total is already an rms voltage
noise v(hold) vstore dec 20 1k 100g
let sigma = onoise_total
let hold_node_sigma_uv = sigma*1e6
let noise_3sigma_uv = 3*2*sigma*1e6
if sigma le 0
  let noise_3sigma_uv = 1e6
end
echo "hold_node_sigma_uv = $&hold_node_sigma_uv"
echo "noise_3sigma_uv = $&noise_3sigma_uv"
.endc
.end
