* storage monitor thresholds, found by bisection for both options
.include ../circuits/monitor.sp
.include ../circuits/limiter.sp

* Gear integration: with the default trapezoidal rule the hysteresis latch was seen
* to flip on numerical ringing when the StrongARM fires.
.option method=gear

* trial storage before and after the step at 0.85 us
.param vinit = 0.8
.param vtest = 1.2
.param opt = 0

* storage, 10 nF behind 5 ohm
vsrc vsrc 0 pwl(0 {vinit} 0.85u {vinit} 0.9u {vtest})
rsrc vsrc vstore 5
cstore vstore 0 10n

* bench reference and bias
vref_src vref_in 0 dc 0.4625
rref vref_in vref 10k
ibias_src ibias 0 dc -5n

* clock at 2 MHz and option pin, both swinging 0 to storage
vphase phase 0 pulse(0 1 250n 2n 2n 248n 500n)
bclk clk_src 0 v = v(vstore) * v(phase)
rclk clk_src clk 1k
bopt opt_src 0 v = {opt} * v(vstore)
ropt opt_src opt_hi 10k

xdut vstore vref opt_hi clk half ready 0 monitor
xlim vstore vstore vref ibias clamp half 0 limiter
cclamp clamp 0 2f

* Falling trials start with the state set and the decision counter at 111, so it
* turns to 000 at the rising edge at 0.75 us and the next decision is taken at
* 1.25 us, after the step. In rising trials the reset state holds the counter at
* 000 and the power-on detector holds the phase toggle. Keepers hold the stored
* nodes, so the operating point needs each one set.
.param preset = 0
.ic v(xdut.q)={preset * vinit} v(xdut.qb)={(1 - preset) * vinit}
+ v(xdut.phasen)={vinit} v(xdut.phase)=0 v(xdut.xphase.a)={vinit}
+ v(xdut.count0n)={(1 - preset) * vinit} v(xdut.count0)={preset * vinit} v(xdut.xcount0.a)={preset * vinit}
+ v(xdut.count1n)={(1 - preset) * vinit} v(xdut.count1)={preset * vinit} v(xdut.xcount1.a)=0
+ v(xdut.count2n)={(1 - preset) * vinit} v(xdut.count2)={preset * vinit} v(xdut.xcount2.a)=0
+ v(xdut.fire)=0 v(xdut.fireb)={vinit}

* next stage on ready
xlp ready_b ready vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.control
set num_threads=1
save v(ready)

* per threshold: setting, option and starting storage
let settings = vector(4)
let options = vector(4) * 0
let starts = vector(4)
let settings[0] = 1.4
let settings[1] = 1.1
let settings[2] = 1.7
let settings[3] = 1.3
let options[2] = 1
let options[3] = 1
let starts[0] = 0.8
let starts[1] = 1.48
let starts[2] = 0.8
let starts[3] = 1.78
let errors = vector(4)
let presets = vector(4) * 0
let presets[1] = 1
let presets[3] = 1

* Rising trials start below the power-on trip, so the state starts reset, and
* the first decision after the step is taken at the rising edge at 1.25 us.
* Falling trials start 80 mV above the upper threshold with the state preset,
* and decide at 1.25 us too. No other decision is completed before 2.2 us.
* Ready high at 2.2 us means the threshold lies below the trial, whichever way
* storage came. Eight trials over 128 mV leave 0.5 mV. A threshold outside the
* window, or a trial that did not finish, gives 999.
let k = 0
repeat 4
  let setting = settings[k]
  let lo = setting - 0.064
  let hi = setting + 0.064
  let failed = 0
  let start = starts[k]
  let option = options[k]
  alterparam vinit = $&start
  alterparam opt = $&option
  let forced = presets[k]
  alterparam preset = $&forced
  repeat 8
    let trial = (lo + hi) / 2
    alterparam vtest = $&trial
    reset
    tran 10n 2.2u
    let last = length(time) - 1
    if time[last] lt 2.19e-6
      let failed = 1
    end
    if v(ready)[last] gt trial / 2
      let hi = trial
    else
      let lo = trial
    end
  end
  let errors[k] = ((lo + hi) / 2 - setting) * 1000
  if lo = setting - 0.064
    let failed = 1
  end
  if hi = setting + 0.064
    let failed = 1
  end
  if failed
    let errors[k] = 999
  end
  let k = k + 1
end

let error_rise_1v4_mv = errors[0]
let error_fall_1v1_mv = errors[1]
let error_rise_1v7_mv = errors[2]
let error_fall_1v3_mv = errors[3]
print error_rise_1v4_mv error_fall_1v1_mv error_rise_1v7_mv error_fall_1v3_mv
.endc
.end
