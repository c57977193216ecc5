* slope detector in slow mode at 1 kHz: decisions, droop of a held rise over 1 ms, and standby
.include ../circuits/slope_detector.sp

* Slow mode at the corner's storage voltage, flat between windows
* A source through 1 kohm refills the compare within a microsecond, long
* before the next window opens. Window rises in mV: 10 10 10.1 10.0 1.5
vsource_slow source_slow 0 pwl(0 {vdd} 500.025u {vdd}
+ 1m {vdd+0.0100} 1500.025u {vdd+0.0100} 2m {vdd+0.0200} 2500.025u {vdd+0.0200}
+ 3m {vdd+0.0301} 3500.025u {vdd+0.0301} 4m {vdd+0.0401} 4500.025u {vdd+0.0401}
+ 5m {vdd+0.0416})
rsource_slow source_slow store_slow 1k
cstore_slow store_slow 0 250p
vsense_slow store_slow supply_slow 0
vclock_slow clock_source_slow 0 pulse({vdd} 0 500u 2n 2n 500u 1m)
rclock_slow clock_source_slow clock_slow 2k
bready_slow ready_source_slow 0 v = v(store_slow)
rready_slow ready_source_slow ready_slow 2k
xslow supply_slow clock_slow ready_slow grew_slow ok_slow 0 slope_detector

* Search logic inputs as loads
.subckt logic_input a vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire a 0 5f
.ends logic_input
xload_grew_slow grew_slow supply_slow logic_input
xload_ok_slow ok_slow supply_slow logic_input

.control
set num_threads=1
save v(store_slow) v(grew_slow) v(ok_slow) v(xslow.tap) v(xslow.bank) v(xslow.a2s) v(xslow.a2e)
+ v(xslow.b2s) v(xslow.b2e) i(vsense_slow)

* The rise of each step is taken from the instant the start node lets go (tap
* falling through its switch threshold, about 0.45 V) to the rising clock edge.
* The step is held to 20 ns. Run at tt directly in ngspice (without the sign-off command's hsa compatibility
* mode), three and four of the seven decisions were read wrongly with a 20 us and a 100 ns maximum step, none with
* 20 ns; under the sign-off command at 20 ns one was. The readings move with the simulator's settings, which is
* listed with the droop row. In the deck that ran both modes together, the fast clock's edges every 250 ns held
* the step short by accident.
let vdd_value = 0
tran 1u 5.6m 0 20n uic
meas tran vdd_value find v(store_slow) at=1m
let failed = 0
let count = 5
let rise = vector(count)
let grew_read = vector(count)
let ok_read = vector(count)
let k = 0
while k lt count
  let clock_fall = 500u + 1m*k
  let at_start = -1
  meas tran at_start when v(xslow.tap)=0.45 fall=1 td=$&clock_fall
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
  if at_start lt 0 or v_start lt 0 or v_end lt 0 or g lt -0.5 or o lt -0.5
    let failed = failed + 1
  end
  let rise[k] = v_end - v_start
  let grew_read[k] = g
  let ok_read[k] = o
  let k = k + 1
end
let wrong = 0
let threshold = 0.5*vdd_value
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
  echo "slow step $&k rise $&rise_uv uV grew $&grew_bit rise_ok $&ok_bit"
  let k = k + 1
end
let wrong = wrong + 100*failed
echo "wrong_decisions_slow = $&wrong"

* Droop of the rise taken at 3 ms. Just after the end sample it sits in the
* current bank, and it is read again just before the compare at 4 ms.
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
meas tran as1 find v(xslow.a2s) at=3002u
meas tran ae1 find v(xslow.a2e) at=3002u
meas tran bs1 find v(xslow.b2s) at=3002u
meas tran be1 find v(xslow.b2e) at=3002u
meas tran as2 find v(xslow.a2s) at=3999u
meas tran ae2 find v(xslow.a2e) at=3999u
meas tran bs2 find v(xslow.b2s) at=3999u
meas tran be2 find v(xslow.b2e) at=3999u
if bank_level gt 0.5*vdd_value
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

* standby with the 1 kHz clock; the rises add well under 1 nA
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
