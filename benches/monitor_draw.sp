* storage monitor draw with the 2 MHz clock, ready set at 1.45 V and held reset at 0.4 V
.include ../circuits/monitor.sp
.include ../circuits/limiter.sp

* Gear integration: with the default trapezoidal rule the hysteresis latch was seen
* to flip on numerical ringing when the StrongARM fires.
.option method=gear

.param vhold = 1.45
.param preset = 1

* storage held, the monitor metered on its own
vsrc vstore 0 {vhold}
vmeter vstore vstore_dut 0

* bench reference and bias
vref_src vref_in 0 dc 0.4625
rref vref_in vref 10k
ibias_src ibias 0 dc -5n

* clock at 2 MHz, swinging 0 to storage, option 1.1/1.4 V
vphase phase 0 pulse(0 1 250n 2n 2n 248n 500n)
bclk clk_src 0 v = v(vstore) * v(phase)
rclk clk_src clk 1k
ropt opt_hi 0 10k

xdut vstore_dut vref opt_hi clk half ready 0 monitor
xlim vstore vstore vref ibias clamp half 0 limiter
cclamp clamp 0 2f

* next stage on ready
xlp ready_b ready vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln ready_b ready 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88

.ic v(xdut.q)={preset * vhold} v(xdut.qb)={(1 - preset) * vhold}

.control
set num_threads=1
save v(ready) i(vmeter) v(vstore_dut) v(xdut.mid)

* The average is taken over 20 periods from each of the next 16 rising edges
* after 4 us of settling, and the largest is kept, so a window holds the most
* decisions that any 20 periods can. A failed measure keeps its old value, so
* each one starts from -1 and a leftover marks the run as failed.
let holds = vector(2)
let holds[0] = 1.45
let holds[1] = 0.4
let presets = vector(2) * 0
let presets[0] = 1
let draws = vector(2)
let highs = vector(2)
let spreads = vector(2)
let peaks = vector(2)
let drops = vector(2)
let failed = 0

let k = 0
repeat 2
  let hold = holds[k]
  let forced = presets[k]
  alterparam vhold = $&hold
  alterparam preset = $&forced
  reset
  tran 1n 22.3u
  let worst = 0
  let j = 0
  repeat 16
    let t1 = 4.25e-6 + j * 500e-9
    let t2 = t1 + 10e-6
    let window = -1
    meas tran window avg i(vmeter) from=$&t1 to=$&t2
    if window = -1
      let failed = 1
    end
    if window gt worst
      let worst = window
    end
    let j = j + 1
  end
  let draws[k] = worst * 1e6

* storage charge inside each rise window, 25 ns after the falling edge to the
* rising edge, over the same 36 periods
  let most = -1
  let least = 1
  let j = 0
  repeat 36
    let t1 = 4.527e-6 + j * 500e-9
    let t2 = t1 + 223e-9
    let inside = -1
    meas tran inside integ i(vmeter) from=$&t1 to=$&t2
    if inside = -1
      let failed = 1
    end
    if inside gt most
      let most = inside
    end
    if inside lt least
      let least = inside
    end
    let j = j + 1
  end
  let spreads[k] = (most - least) * 1e15
  let peaks[k] = most * 1e15

* The divider stays tied to storage while it is idle, so mid never drops.
  let below = v(vstore_dut) - v(xdut.mid)
  let drop = -1
  meas tran drop max below from=4.25u to=22.25u
  if drop = -1
    let failed = 1
  end
  let drops[k] = drop * 1000
  let ready_end = -1
  meas tran ready_end find v(ready) at=22.2u
  if ready_end = -1
    let failed = 1
  end
  let highs[k] = ready_end gt hold / 2
  let k = k + 1
end

let i_avg_ua = draws[0]
let i_avg_0v4_ua = draws[1]
let ready_1v45 = highs[0]
let ready_0v4 = highs[1]
let window_max_fc = peaks[0]
let window_spread_fc = spreads[0]
let mid_drop_0v4_mv = drops[1]
if failed
  let i_avg_ua = 999
  let i_avg_0v4_ua = 999
  let window_spread_fc = 999
  let mid_drop_0v4_mv = 999
end
print i_avg_ua i_avg_0v4_ua ready_1v45 ready_0v4 window_max_fc window_spread_fc mid_drop_0v4_mv
.endc
.end
