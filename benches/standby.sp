* standby power of the search, monitor and limiter blocks, RF off, slow mode
* The blocks come from the configuration's cells.

* storage, metered block by block
vs supply 0 1.2
vdet supply st_det 0
vmon supply st_mon 0
vlim supply st_lim 0
vsense supply st_sense 0
xdet st_det clk grew rise_ok 0 slope_detector
xmon st_mon vref 0 clk half ready 0 monitor
xlim st_lim st_sense vref ibias clamp half 0 limiter

* next stages: the logic's bridges and the code mux select input
cgrew grew 0 2f
crise rise_ok 0 2f
cclamp clamp 0 2f
cready ready 0 5f

* bench clock, 1 kHz, buffered on its own 1.2 V supply
vclk_supply clk_vdd 0 1.2
vclk_src clk_src 0 pulse(0 1.2 0.5m 2n 2n 0.5m 1m)
rclk clk_src clk_in 1k
xclk clk_in 0 0 clk_vdd clk_vdd clk sky130_fd_sc_hd__buf_2

* bench reference and bias
vref_src vref_src 0 0.4625
rref vref_src vref 10k
ibias 0 ibias 5n

.tran 1u 3m 0 20u
.control
set num_threads=1
run
meas tran i_det avg i(vdet) from=1m to=3m
meas tran i_mon avg i(vmon) from=1m to=3m
meas tran i_lim avg i(vlim) from=1m to=3m
meas tran i_sense avg i(vsense) from=1m to=3m
let detector_nw = i_det * 1.2e9
let monitor_nw = i_mon * 1.2e9
let limiter_nw = (i_lim + i_sense) * 1.2e9
let bias_nw = 5e-9 * 1.2e9
let power_nw = detector_nw + monitor_nw + limiter_nw + bias_nw
print detector_nw monitor_nw limiter_nw bias_nw power_nw
.endc
.end
