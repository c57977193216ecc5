* slope detector: sampled noise at the comparator input, estimated from .noise
.include ../circuits/slope_detector.sp

* ngspice devices are silent in transient, so the sampled noise is estimated
* here from small-signal noise in the states that get frozen: a hold node
* while its reset switch is on, an offset-storage capacitor while autozeroing,
* and the drive into the latch while it decides.

vstore store 0 dc {vdd} ac 1

* hold node with its reset switch on
xhold hold store store 0 slope_hold

* preamplifier autozeroing, inputs at a typical held level
vgate_p1 gate_p1 0 dc 30m
vgate_n1 gate_n1 0 dc 30m ac 1
xpre1 gate_p1 gate_n1 latch_p1 latch_n1 store store store 0 slope_preamp
xgain1 latch_p1 latch_n1 drive_p1 drive_n1 store store 0 slope_gain
xarm1 drive_p1 drive_n1 arm_p1 arm_n1 store store 0 slope_strongarm

* preamplifier and gain stage during a decision; the offset-storage nodes
* float, so a 1 Tohm path only sets their bias
vgate_p2 gate_p2 0 dc 30m
vgate_n2 gate_n2 0 dc 30m ac 1
xpre2 gate_p2 gate_n2 latch_p2 latch_n2 store 0 store 0 slope_preamp
xgain2 latch_p2 latch_n2 drive_p2 drive_n2 store store 0 slope_gain
xarm2 drive_p2 drive_n2 arm_p2 arm_n2 store store 0 slope_strongarm
rbias_p2 latch_p2 0 1t
rbias_n2 latch_n2 0 1t

.control
set num_threads=1
option sparse

* gains into the offset-storage nodes and into the latch
ac lin 1 10meg 10meg
let gain_first = abs(v(latch_n2) - v(latch_p2))
let gain_total = abs(v(drive_n2) - v(drive_p2))
set gain_first = "$&gain_first"
set gain_total = "$&gain_total"

* kT/C of one hold node; onoise_total is already an rms voltage
noise v(hold) vstore dec 20 1k 100g
let sigma = onoise_total
set sigma_hold = "$&sigma"

* charge frozen on one offset-storage capacitor when autozero ends
noise v(latch_p1,xpre1.pre_p) vgate_n1 dec 20 1k 100g
let sigma = onoise_total
set sigma_oos = "$&sigma"

* drive noise at a decision, above the autozero's high-pass corner (about 100 ns)
noise v(drive_p2,drive_n2) vgate_n2 dec 20 1.6meg 100g
let sigma = onoise_total
set sigma_drive = "$&sigma"

* four hold samples enter each grew decision; the rest is referred to the input
let sigma_hold_uv = $sigma_hold*1e6
let sigma_oos_uv = sqrt(2)*$sigma_oos/$gain_first*1e6
let sigma_decision_uv = $sigma_drive/$gain_total*1e6
let sigma_total_uv = sqrt(4*sigma_hold_uv*sigma_hold_uv + sigma_oos_uv*sigma_oos_uv + sigma_decision_uv*sigma_decision_uv)
let noise_3sigma_uv = 3*sigma_total_uv
if sigma_total_uv le 0
  let noise_3sigma_uv = 1e6
end
echo "first_stage_gain = $gain_first"
echo "total_gain = $gain_total"
echo "hold_node_sigma_uv = $&sigma_hold_uv"
echo "offset_storage_sigma_uv = $&sigma_oos_uv"
echo "decision_sigma_uv = $&sigma_decision_uv"
echo "noise_3sigma_uv = $&noise_3sigma_uv"
.endc
.end
