* slope detector: decisions over a rise sequence at 2 MHz and at 1 kHz
.include ../circuits/slope_detector.sp

* Fast mode, storage from 1.45 V climbing about 25 mV a step
* Storage is fed as the rectifier feeds it: a current into 250 pF, loaded by
* the 1 Mohm user load. Between windows the current also covers the
* preamplifier's draw. The window currents aim at rises in mV of
* 10 9.8 10.0 10.1 10.0 9.9 10.0 12 8 1.5 2.5, counting the hold capacitors
* on storage; the decisions are judged against the rises actually simulated.
isource_fast 0 store_fast pwl(
+ 0 1.500u 2n 32.500u 275n 32.500u 277n 14.389u 500n 14.389u 502n 32.500u 775n 32.500u 777n 14.131u
+ 1000n 14.131u 1002n 32.500u 1275n 32.500u 1277n 14.389u 1500n 14.389u 1502n 32.500u 1775n 32.500u
+ 1777n 14.518u 2000n 14.518u 2002n 32.500u 2275n 32.500u 2277n 14.389u 2500n 14.389u 2502n 32.500u
+ 2775n 32.500u 2777n 14.260u 3000n 14.260u 3002n 32.500u 3275n 32.500u 3277n 14.389u 3500n 14.389u
+ 3502n 32.500u 3775n 32.500u 3777n 16.967u 4000n 16.967u 4002n 32.500u 4275n 32.500u 4277n 11.811u
+ 4500n 11.811u 4502n 32.500u 4775n 32.500u 4777n 3.433u 5000n 3.433u 5002n 32.500u 5275n 32.500u
+ 5277n 4.722u 5500n 4.722u 5502n 32.500u
+ )
cstore_fast store_fast 0 250p
rload_fast store_fast 0 1meg
.ic v(store_fast)=1.45
vsense_fast store_fast supply_fast 0
vclock_fast clock_source_fast 0 pwl(
+ 0 1.4500 250n 1.4500 252n 0.0000 500n 0.0000 502n 1.4750 750n 1.4750 752n 0.0000 1000n 0.0000
+ 1002n 1.5000 1250n 1.5000 1252n 0.0000 1500n 0.0000 1502n 1.5250 1750n 1.5250 1752n 0.0000 2000n
+ 0.0000 2002n 1.5500 2250n 1.5500 2252n 0.0000 2500n 0.0000 2502n 1.5750 2750n 1.5750 2752n 0.0000
+ 3000n 0.0000 3002n 1.6000 3250n 1.6000 3252n 0.0000 3500n 0.0000 3502n 1.6250 3750n 1.6250 3752n
+ 0.0000 4000n 0.0000 4002n 1.6500 4250n 1.6500 4252n 0.0000 4500n 0.0000 4502n 1.6750 4750n 1.6750
+ 4752n 0.0000 5000n 0.0000 5002n 1.7000 5250n 1.7000 5252n 0.0000 5500n 0.0000 5502n 1.7250 5750n
+ 1.7250 5752n 0.0000 6000n 0.0000 6002n 1.7500
+ )
rclock_fast clock_source_fast clock_fast 2k
xfast supply_fast clock_fast grew_fast ok_fast 0 slope_detector

* Slow mode at the corner's storage voltage, flat between windows
* A source through 1 kohm refills the preamplifier's draw within a
* microsecond, long before the next window opens.
* Window rises in mV: 10 10 10.1 10.0 1.5
vsource_slow source_slow 0 pwl(0 {vdd} 500.025u {vdd}
+ 1m {vdd+0.0100} 1500.025u {vdd+0.0100} 2m {vdd+0.0200} 2500.025u {vdd+0.0200}
+ 3m {vdd+0.0301} 3500.025u {vdd+0.0301} 4m {vdd+0.0401} 4500.025u {vdd+0.0401}
+ 5m {vdd+0.0416})
rsource_slow source_slow store_slow 1k
cstore_slow store_slow 0 250p
vsense_slow store_slow supply_slow 0
vclock_slow clock_source_slow 0 pulse({vdd} 0 500u 2n 2n 500u 1m)
rclock_slow clock_source_slow clock_slow 2k
xslow supply_slow clock_slow grew_slow ok_slow 0 slope_detector

* Search logic inputs as loads
.subckt logic_input a vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire a 0 5f
.ends logic_input
xload_grew_fast grew_fast supply_fast logic_input
xload_ok_fast ok_fast supply_fast logic_input
xload_grew_slow grew_slow supply_slow logic_input
xload_ok_slow ok_slow supply_slow logic_input

.control
set num_threads=1
save v(store_fast) v(clock_fast) v(grew_fast) v(ok_fast) v(xfast.reset_a_start) v(xfast.reset_b_start) v(xfast.reset_a_end) v(xfast.reset_b_end) v(store_slow) v(grew_slow) v(ok_slow) v(xslow.bank) v(xslow.hold_a_start) v(xslow.hold_a_end) v(xslow.hold_b_start) v(xslow.hold_b_end) i(vsense_slow)

* fast run
tran 0.2n 6.2u 0 1n
let failed = 0

* true rises between the actual sample instants, and the decisions read after the next falling edge
let count = 11
let rise = vector(count)
let grew_read = vector(count)
let ok_read = vector(count)
let start_delay = vector(count)
let k = 0
while k lt count
  let clock_fall = 251n + 500n*k
  let clock_rise = 501n + 500n*k
  let at_read = 761n + 500n*k
  let ts_a = 1
  let ts_b = 1
  let te_a = 1
  let te_b = 1
  meas tran ts_a when v(xfast.reset_a_start)=0.75 fall=1 td=$&clock_fall
  meas tran ts_b when v(xfast.reset_b_start)=0.75 fall=1 td=$&clock_fall
  meas tran te_a when v(xfast.reset_a_end)=0.75 fall=1 td=$&clock_rise
  meas tran te_b when v(xfast.reset_b_end)=0.75 fall=1 td=$&clock_rise
  let at_start = ts_a
  if ts_b lt ts_a
    let at_start = ts_b
  end
  let at_end = te_a
  if te_b lt te_a
    let at_end = te_b
  end
  let v_start = -1
  let v_end = -1
  let g = -1
  let o = -1
  meas tran v_start find v(store_fast) at=$&at_start
  meas tran v_end find v(store_fast) at=$&at_end
  meas tran g find v(grew_fast) at=$&at_read
  meas tran o find v(ok_fast) at=$&at_read
  if v_start lt 0 or v_end lt 0 or g lt -0.5 or o lt -0.5 or at_start gt clock_rise or at_end gt at_read
    let failed = failed + 1
  end
  let start_delay[k] = at_start - clock_fall
  let rise[k] = v_end - v_start
  let grew_read[k] = g
  let ok_read[k] = o
  let k = k + 1
end

* judge both decisions; grew needs two valid rises, so it starts at window 2
let wrong = 0
let smallest = 1
let threshold = 0.8
let k = 1
while k lt count
  let ok_expected = rise[k] gt 2m
  let ok_got = ok_read[k] gt threshold
  if abs(ok_expected - ok_got) gt 0.5
    let wrong = wrong + 1
  end
  if k gt 1
    let difference = rise[k] - rise[k-1]
    let grew_expected = difference gt 0
    let grew_got = grew_read[k] gt threshold
    if abs(grew_expected - grew_got) gt 0.5
      let wrong = wrong + 1
    else
      if abs(difference) lt smallest
        let smallest = abs(difference)
      end
    end
  end
  let rise_uv = rise[k]*1e6
  let grew_bit = grew_read[k] gt threshold
  let ok_bit = ok_read[k] gt threshold
  echo "window $&k rise $&rise_uv uV grew $&grew_bit rise_ok $&ok_bit"
  let k = k + 1
end
let wrong = wrong + 100*failed
let start_mean = mean(start_delay)
let start_delay_ns = start_mean*1e9
set start_seconds = "$&start_mean"
let smallest_uv = smallest*1e6
echo "start_delay_ns = $&start_delay_ns"
echo "wrong_decisions = $&wrong"
echo "smallest_resolved_uv = $&smallest_uv"

* slow run
let vdd_value = 0
* a large maximum step; the clock edges are breakpoints and the taps are followed by the step control
tran 1u 5.6m 0 20u
meas tran vdd_value find v(store_slow) at=1m
let failed = 0
let count = 5
let rise = vector(count)
let grew_read = vector(count)
let ok_read = vector(count)
let k = 0
while k lt count
  let at_start = 500.001u + 1m*k + $start_seconds
  let at_end = 1000.001u + 1m*k
  let at_read = 1500.01u + 1m*k
  let v_start = -1
  let v_end = -1
  let g = -1
  let o = -1
  meas tran v_start find v(store_slow) at=$&at_start
  meas tran v_end find v(store_slow) at=$&at_end
  meas tran g find v(grew_slow) at=$&at_read
  meas tran o find v(ok_slow) at=$&at_read
  if v_start lt 0 or v_end lt 0 or g lt -0.5 or o lt -0.5
    let failed = failed + 1
  end
  let rise[k] = v_end - v_start
  let grew_read[k] = g
  let ok_read[k] = o
  let k = k + 1
end
let wrong = 0
let threshold = 0.5*v_start
let k = 1
while k lt count
  let ok_expected = rise[k] gt 2m
  let ok_got = ok_read[k] gt threshold
  if abs(ok_expected - ok_got) gt 0.5
    let wrong = wrong + 1
  end
  if k gt 1
    let difference = rise[k] - rise[k-1]
    let grew_expected = difference gt 0
    let grew_got = grew_read[k] gt threshold
    if abs(grew_expected - grew_got) gt 0.5
      let wrong = wrong + 1
    end
  end
  let rise_uv = rise[k]*1e6
  let grew_bit = grew_read[k] gt threshold
  let ok_bit = ok_read[k] gt threshold
  echo "slow window $&k rise $&rise_uv uV grew $&grew_bit rise_ok $&ok_bit"
  let k = k + 1
end
let wrong = wrong + 100*failed
echo "wrong_decisions_slow = $&wrong"

* droop of the rise held from window 2, read after its compare has ended and
* again just before the compare at 4 ms
let bank_level = -1
let as1 = -1
let ae1 = -1
let bs1 = -1
let be1 = -1
let as2 = -1
let ae2 = -1
let bs2 = -1
let be2 = -1
meas tran bank_level find v(xslow.bank) at=3002u
meas tran as1 find v(xslow.hold_a_start) at=3002u
meas tran ae1 find v(xslow.hold_a_end) at=3002u
meas tran bs1 find v(xslow.hold_b_start) at=3002u
meas tran be1 find v(xslow.hold_b_end) at=3002u
meas tran as2 find v(xslow.hold_a_start) at=3999u
meas tran ae2 find v(xslow.hold_a_end) at=3999u
meas tran bs2 find v(xslow.hold_b_start) at=3999u
meas tran be2 find v(xslow.hold_b_end) at=3999u
if bank_level lt 0.5*v_start
  let held1 = as1 - ae1
  let held2 = as2 - ae2
else
  let held1 = bs1 - be1
  let held2 = bs2 - be2
end
let droop_uv = abs(held2 - held1)*1e6
let held_uv = held1*1e6
if bank_level lt -0.5 or held1 lt 5m
  let droop_uv = 1e6
end
echo "held_rise_uv = $&held_uv"
echo "droop_uv = $&droop_uv"

* standby draw with the 1 kHz clock; the rises add well under 1 nA
let current = -1
meas tran current avg i(vsense_slow) from=1500u to=5500u
let standby_na = current*1e9
let standby_nw = current*vdd_value*1e9
if current le 0
  let standby_na = 1e6
  let standby_nw = 1e6
end
echo "standby_na = $&standby_na"
echo "standby_nw = $&standby_nw"
.endc
.end
