* slope detector: flip point of grew in rise difference on a steady climb
.include ../circuits/slope_detector.sp

* Storage climbs about 10 mV a step from the 1.45 V precharge of the search:
* 5 mV over each low phase and 5 mV over each high phase. The rise difference of successive windows
* steps through 0, +-400, +-200, +-100, +-50 and +-25 uV, each value twice in
* a row, so that it is compared once in each bank, after four equal rises that
* settle the start.
.param start=1.45
vsource source 0 pwl(
+ 0n {start+0.000000} 250n {start+0.000000} 498n {start+0.005000} 748n {start+0.010000} 750n {start+0.010000}
+ 998n {start+0.015000} 1248n {start+0.020000} 1250n {start+0.020000} 1498n {start+0.025000} 1748n
+ {start+0.030000} 1750n {start+0.030000} 1998n {start+0.035000} 2248n {start+0.040000} 2250n {start+0.040000}
+ 2498n {start+0.045000} 2748n {start+0.050000} 2750n {start+0.050000} 2998n {start+0.055000} 3248n
+ {start+0.060000} 3250n {start+0.060000} 3498n {start+0.065400} 3748n {start+0.070400} 3750n {start+0.070400}
+ 3998n {start+0.076200} 4248n {start+0.081200} 4250n {start+0.081200} 4498n {start+0.086600} 4748n
+ {start+0.091600} 4750n {start+0.091600} 4998n {start+0.096600} 5248n {start+0.101600} 5250n {start+0.101600}
+ 5498n {start+0.106800} 5748n {start+0.111800} 5750n {start+0.111800} 5998n {start+0.117200} 6248n
+ {start+0.122200} 6250n {start+0.122200} 6498n {start+0.127400} 6748n {start+0.132400} 6750n {start+0.132400}
+ 6998n {start+0.137400} 7248n {start+0.142400} 7250n {start+0.142400} 7498n {start+0.147500} 7748n
+ {start+0.152500} 7750n {start+0.152500} 7998n {start+0.157700} 8248n {start+0.162700} 8250n {start+0.162700}
+ 8498n {start+0.167800} 8748n {start+0.172800} 8750n {start+0.172800} 8998n {start+0.177800} 9248n
+ {start+0.182800} 9250n {start+0.182800} 9498n {start+0.187850} 9748n {start+0.192850} 9750n {start+0.192850}
+ 9998n {start+0.197950} 10248n {start+0.202950} 10250n {start+0.202950} 10498n {start+0.208000} 10748n
+ {start+0.213000} 10750n {start+0.213000} 10998n {start+0.218000} 11248n {start+0.223000} 11250n
+ {start+0.223000} 11498n {start+0.228025} 11748n {start+0.233025} 11750n {start+0.233025} 11998n
+ {start+0.238075} 12248n {start+0.243075} 12250n {start+0.243075} 12498n {start+0.248100} 12748n
+ {start+0.253100} 12750n {start+0.253100} 12998n {start+0.258100} 13248n {start+0.263100}
+ )
rsource source storage 10
cstorage storage 0 250p
.ic v(storage)=1.45
vsense storage supply 0
vphase phase 0 pulse(1 0 250n 2n 2n 248n 500n)
bclock clock_source 0 v = v(storage)*v(phase)*(time < 13.3u)
rclock clock_source clock 2k
xdut supply clock grew rise_ok 0 slope_detector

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
save v(storage) v(grew) v(xdut.tap) v(xdut.clk_bar) v(xdut.bank)
* The latch stages regenerate in well under a nanosecond, so the step is held
* to 0.1 ns.
tran 0.05n 13.3u 0 0.1n uic

* Each rise runs from the start sample (tap falling through the threshold of
* its reset switch, about 0.45 V) to the end sample (clk_bar falling through
* half of storage). The decision after window k is read 2 ns before and 2 ns
* after the following falling edge.
let count = 26
let rise = vector(count)
let grew_read = vector(count)
let bank_read = vector(count)
let failed = 0
let unsteady = 0
let k = 0
while k lt count
  let clock_fall = 251n + 500n*k
  let clock_rise = 501n + 500n*k
  let read_before = 748n + 500n*k
  let read_after = 752n + 500n*k
  let ts = -1
  let te = -1
  meas tran ts when v(xdut.tap)=0.45 fall=1 td=$&clock_fall
  meas tran te when v(xdut.clk_bar)=0.65 fall=1 td=$&clock_rise
  let v_start = -1
  let v_end = -1
  let g1 = -1
  let g2 = -1
  let b = -1
  let supply_now = -1
  meas tran v_start find v(storage) at=$&ts
  meas tran v_end find v(storage) at=$&te
  meas tran g1 find v(grew) at=$&read_before
  meas tran g2 find v(grew) at=$&read_after
  meas tran b find v(xdut.bank) at=$&te
  meas tran supply_now find v(storage) at=$&read_before
  if ts lt 0 or te lt 0 or v_start lt 0 or v_end lt 0 or g1 lt -0.5 or g2 lt -0.5 or b lt -0.5 or supply_now lt 0
    let failed = failed + 1
  end
  if abs(g1 - g2) gt 0.3*supply_now
    let unsteady = unsteady + 1
  end
  let rise[k] = v_end - v_start
  let grew_read[k] = g2 gt 0.5*supply_now
  let bank_read[k] = b gt 0.5*supply_now
  let k = k + 1
end

* Flip point in each bank: the mean of the largest difference read as a fall
* and the smallest read as a rise. Crossed readings (a fall read above a rise)
* are counted.
let fell_a = -1
let grew_a = 1
let fell_b = -1
let grew_b = 1
let k = 4
while k lt count
  let difference = rise[k] - rise[k-1]
  if bank_read[k] gt 0.5
    if grew_read[k] gt 0.5 and difference lt grew_a
      let grew_a = difference
    end
    if grew_read[k] lt 0.5 and difference gt fell_a
      let fell_a = difference
    end
  else
    if grew_read[k] gt 0.5 and difference lt grew_b
      let grew_b = difference
    end
    if grew_read[k] lt 0.5 and difference gt fell_b
      let fell_b = difference
    end
  end
  let difference_uv = difference*1e6
  let bank_bit = bank_read[k]
  let grew_bit = grew_read[k]
  echo "step $&k bank $&bank_bit difference $&difference_uv uV grew $&grew_bit"
  let k = k + 1
end
let crossed = (fell_a gt grew_a) + (fell_b gt grew_b)
let flip_a_uv = 0.5*(fell_a + grew_a)*1e6
let flip_b_uv = 0.5*(fell_b + grew_b)*1e6
* A bank that read every difference one way has its flip point outside the
* ladder, and gets 1000 uV of that sign.
if fell_a lt -0.5
  let flip_a_uv = -1000
end
if grew_a gt 0.5
  let flip_a_uv = 1000
end
if fell_b lt -0.5
  let flip_b_uv = -1000
end
if grew_b gt 0.5
  let flip_b_uv = 1000
end
let offset_uv = 0.5*(flip_a_uv + flip_b_uv)
let climb_error_uv = max(abs(flip_a_uv), abs(flip_b_uv))
if failed gt 0 or unsteady gt 0
  let offset_uv = 1e6
  let climb_error_uv = 1e6
end
echo "flip_a_uv = $&flip_a_uv"
echo "flip_b_uv = $&flip_b_uv"
echo "crossed_readings = $&crossed"
echo "offset_uv = $&offset_uv"
echo "climb_error_uv = $&climb_error_uv"
.endc
.end
