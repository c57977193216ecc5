* slope detector in fast mode: decisions over a rise sequence at 2 MHz, and draw
* (slow mode, droop and standby are in the slope detector's slow bench; the
* monitor's ready is stood in for by storage through 2 kohm)
.include ../circuits/slope_detector.sp

* Fast mode
* Storage is fed as the rectifier feeds it, a current into 250 pF with the
* 1 Mohm user load, climbing about 25 mV a step from 1.4 V, with window rises
* of about 9.4 9.5 9.3 9.5 9.5 9.4 9.3 9.4 11.2 7.5 1.5 2.4 9.3 mV. After the
* last step the feed holds storage.
isource_fast 0 store_fast pwl(
+ 0 0 2n 15.3591u 250n 15.3591u 252n 12.7833u 500n 12.7833u 502n 15.3591u 750n 15.3841u 752n 12.8083u
+ 1000n 12.8083u 1002n 15.3841u 1250n 15.5945u 1252n 12.6067u 1500n 12.6067u 1502n 15.5945u 1750n 15.4341u 1752n 12.8583u
+ 2000n 12.8583u 2002n 15.4341u 2250n 15.3664u 2252n 12.9967u 2500n 12.9967u 2502n 15.3664u 2750n 15.4841u 2752n 12.9083u
+ 3000n 12.9083u 3002n 15.4841u 3250n 15.6018u 3252n 12.8200u 3500n 12.8200u 3502n 15.6018u 3750n 15.5341u 3752n 12.9583u
+ 4000n 12.9583u 4002n 15.5341u 4250n 13.7045u 4252n 15.2500u 4500n 15.2500u 4502n 13.7045u 4750n 17.4386u 4752n 10.7417u
+ 5000n 10.7417u 5002n 17.4386u 5250n 23.4909u 5252n 3.4000u 5500n 3.4000u 5502n 23.4909u 5750n 22.5886u 5752n 4.5583u
+ 6000n 4.5583u 6002n 22.5886u 6250n 15.6591u 6252n 13.0833u 6500n 13.0833u 6502n 15.6591u 6750n 15.6591u 6752n 1.7625u
+ )
cstore_fast store_fast 0 250p
rload_fast store_fast 0 1meg
.ic v(store_fast)=1.45
vsense_fast store_fast supply_fast 0
vphase phase 0 pulse(1 0 250n 2n 2n 248n 500n)
bclock_fast clock_source_fast 0 v = v(store_fast)*v(phase)*(time < 8.3u)
rclock_fast clock_source_fast clock_fast 2k
bready_fast ready_source_fast 0 v = v(store_fast)
rready_fast ready_source_fast ready_fast 2k
xfast supply_fast clock_fast ready_fast grew_fast ok_fast 0 slope_detector

* Steady climb from 1.2 V, 25 mV a step: four equal 10 mV rises, then rise
* differences of -120 -120 -50 -50 -20 -20 20 20 50 50 120 120 uV, so that
* each value is compared in both banks.
isource_climb 0 store_climb pwl(
+ 0 0 2n 15.1091u 250n 15.1091u 252n 12.5333u 500n 12.5333u 502n 15.1091u 750n 15.1341u 752n 12.5583u
+ 1000n 12.5583u 1002n 15.1341u 1250n 15.1591u 1252n 12.5833u 1500n 12.5833u 1502n 15.1591u 1750n 15.1841u 1752n 12.6083u
+ 2000n 12.6083u 2002n 15.1841u 2250n 15.3204u 2252n 12.4973u 2500n 12.4973u 2502n 15.3204u 2750n 15.4566u 2752n 12.3863u
+ 3000n 12.3863u 3002n 15.4566u 3250n 15.5280u 3252n 12.3547u 3500n 12.3547u 3502n 15.5280u 3750n 15.5994u 3752n 12.3230u
+ 4000n 12.3230u 4002n 15.5994u 4250n 15.6429u 4252n 12.3253u 4500n 12.3253u 4502n 15.6429u 4750n 15.6865u 4752n 12.3277u
+ 5000n 12.3277u 5002n 15.6865u 5250n 15.6929u 5252n 12.3753u 5500n 12.3753u 5502n 15.6929u 5750n 15.6994u 5752n 12.4230u
+ 6000n 12.4230u 6002n 15.6994u 6250n 15.6780u 6252n 12.5047u 6500n 12.5047u 6502n 15.6780u 6750n 15.6566u 6752n 12.5863u
+ 7000n 12.5863u 7002n 15.6566u 7250n 15.5704u 7252n 12.7473u 7500n 12.7473u 7502n 15.5704u 7750n 15.4841u 7752n 12.9083u
+ 8000n 12.9083u 8002n 15.4841u 8250n 15.4841u 8252n 1.5875u
+ )
cstore_climb store_climb 0 250p
rload_climb store_climb 0 1meg
.ic v(store_climb)=1.2
vsense_climb store_climb supply_climb 0
bclock_climb clock_source_climb 0 v = v(store_climb)*v(phase)*(time < 8.3u)
rclock_climb clock_source_climb clock_climb 2k
bready_climb ready_source_climb 0 v = v(store_climb)
rready_climb ready_source_climb ready_climb 2k
xclimb supply_climb clock_climb ready_climb grew_climb ok_climb 0 slope_detector

* Fast mode with storage held at 1.45 V: the detector's own draw, since
* held storage moves no hold capacitor. The sampler starts from zero here,
* like the other two copies, so the runs start from uic.
vheld supply_held 0 1.45
bclock_held clock_source_held 0 v = 1.45*v(phase)*(time < 8.3u)
rclock_held clock_source_held clock_held 2k
vready_held ready_source_held 0 1.45
rready_held ready_source_held ready_held 2k
xheld supply_held clock_held ready_held grew_held ok_held 0 slope_detector

* Search logic inputs as loads
.subckt logic_input a vdd
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire a 0 5f
.ends logic_input
xload_grew_fast grew_fast supply_fast logic_input
xload_ok_fast ok_fast supply_fast logic_input
xload_grew_climb grew_climb supply_climb logic_input
xload_ok_climb ok_climb supply_climb logic_input
xload_grew_held grew_held supply_held logic_input
xload_ok_held ok_held supply_held logic_input

.control
set num_threads=1
save v(store_fast) v(grew_fast) v(ok_fast) v(xfast.tap) v(xfast.clk_bar) v(xfast.run) v(xfast.bank)
+ v(store_climb) v(grew_climb) v(ok_climb) v(xclimb.tap) v(xclimb.clk_bar) v(xclimb.run) v(xclimb.bank)
+ i(vsense_fast) i(vsense_climb) i(vheld)

* fast run
* The StrongARMs regenerate in well under a nanosecond, and a longer step
* decides some of them wrongly, so the step is held to 0.1 ns.
tran 0.05n 8.3u 0 0.1n uic

* The rise of each step is taken between the actual release instants: the
* start node lets go as tap falls through its switch threshold (about
* 0.45 V), the end node as clk_bar falls. Each
* decision is read 2 ns before and 2 ns after the next falling edge, and
* both readings must agree.
let wrong = 0
let failed = 0
let unsteady = 0
let smallest = 1
let start_min = 1
let start_sum = 0
let start_count = 0
let done_max = 0
let threshold = 0.8
let fell_a = -1
let grew_a = 1
let fell_b = -1
let grew_b = 1
foreach run fast climb
  strcmp other $run fast
  if $other = 0
    let count = 13
    let half = 0.5*1.45
    let start_edge = v(xfast.tap)
    let end_edge = v(xfast.clk_bar)
    let running = v(xfast.run)
    let bank_now = v(xfast.bank)
    let storage = v(store_fast)
    let grew_now = v(grew_fast)
    let ok_now = v(ok_fast)
  else
    let count = 16
    let half = 0.5*1.2
    let start_edge = v(xclimb.tap)
    let end_edge = v(xclimb.clk_bar)
    let running = v(xclimb.run)
    let bank_now = v(xclimb.bank)
    let storage = v(store_climb)
    let grew_now = v(grew_climb)
    let ok_now = v(ok_climb)
  end
  let rise = vector(count)
  let grew_read = vector(count)
  let ok_read = vector(count)
  let bank_read = vector(count)
  let k = 0
  while k lt count
    let clock_fall = 251n + 500n*k
    let clock_rise = 501n + 500n*k
    let read_before = 749n + 500n*k
    let read_after = 753n + 500n*k
    let ts = -1
    let te = -1
    let td = -1
    meas tran ts when start_edge=0.45 fall=1 td=$&clock_fall
    meas tran te when end_edge=$&half fall=1 td=$&clock_rise
    meas tran td when running=$&half fall=1 td=$&clock_rise
    let v_start = -1
    let v_end = -1
    let g1 = -1
    let g2 = -1
    let o1 = -1
    let o2 = -1
    let b = -1
    meas tran v_start find storage at=$&ts
    meas tran v_end find storage at=$&te
    meas tran g1 find grew_now at=$&read_before
    meas tran g2 find grew_now at=$&read_after
    meas tran o1 find ok_now at=$&read_before
    meas tran o2 find ok_now at=$&read_after
    meas tran b find bank_now at=$&te
    if ts lt 0 or te lt 0 or td lt 0 or v_start lt 0 or v_end lt 0 or g1 lt -0.5 or g2 lt -0.5 or o1 lt -0.5 or o2 lt -0.5 or b lt -0.5
      let failed = failed + 1
    end
    if ts - clock_fall + 1n lt start_min
      let start_min = ts - clock_fall + 1n
    end
    let start_sum = start_sum + ts - clock_fall + 1n
    let start_count = start_count + 1
    if td - clock_rise + 1n gt done_max
      let done_max = td - clock_rise + 1n
    end
    if abs(g1 - g2) gt 0.3 or abs(o1 - o2) gt 0.3
      let unsteady = unsteady + 1
    end
    let rise[k] = v_end - v_start
    let grew_read[k] = g2 gt threshold*2*half
    let ok_read[k] = o2 gt threshold*2*half
    let bank_read[k] = b gt half
    let k = k + 1
  end

  * rise_ok from step 1, grew from step 2, since it needs two rises
  let k = 1
  while k lt count
    let ok_expected = rise[k] gt 2m
    if abs(ok_expected - ok_read[k]) gt 0.5
      let wrong = wrong + 1
    end
    let difference = rise[k] - rise[k-1]
    if k gt 1
      let grew_expected = difference gt 0
      if abs(grew_expected - grew_read[k]) gt 0.5
        if $other = 0 or abs(difference) gt 100u
          let wrong = wrong + 1
        end
      else
        if abs(difference) lt smallest
          let smallest = abs(difference)
        end
      end
    end

    * flip points of grew on the steady climb, in each bank
    if $other ne 0 and k gt 3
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
    end
    let rise_uv = rise[k]*1e6
    let difference_uv = difference*1e6
    let bank_bit = bank_read[k]
    let grew_bit = grew_read[k]
    let ok_bit = ok_read[k]
    echo "$run step $&k bank $&bank_bit rise $&rise_uv uV difference $&difference_uv uV grew $&grew_bit rise_ok $&ok_bit"
    let k = k + 1
  end
end

* On the steady climb a wrong grew within 100 uV is not counted; the flip
* point is the mean of the largest difference read as a fall and the
* smallest read as a rise, and it is the error that the climb leaves.
let flip_a_uv = 0.5*(fell_a + grew_a)*1e6
let flip_b_uv = 0.5*(fell_b + grew_b)*1e6
echo "climb_flip_a_uv = $&flip_a_uv"
echo "climb_flip_b_uv = $&flip_b_uv"

let wrong = wrong + 100*failed + unsteady
let start_delay_ns = start_sum/start_count*1e9
let start_delay_min_ns = start_min*1e9
let decided_after_rise_ns = done_max*1e9
let smallest_uv = smallest*1e6
echo "start_delay_ns = $&start_delay_ns"
echo "start_delay_min_ns = $&start_delay_min_ns"
echo "decided_after_rise_ns = $&decided_after_rise_ns"
echo "unsteady_outputs = $&unsteady"
echo "wrong_decisions = $&wrong"
echo "smallest_resolved_uv = $&smallest_uv"

* Draw over steps 1 to 12. The climbing run counts the hold capacitors,
* which follow storage; held storage leaves the detector alone.
let current = -1
let current_held = 1
meas tran current avg i(vsense_fast) from=750n to=6.75u
meas tran current_held avg i(vheld) from=750n to=6.75u
let fast_draw_ua = current*1e6
let fast_draw_held_ua = -current_held*1e6
if current le 0 or current_held ge 0
  let fast_draw_ua = 1e6
  let fast_draw_held_ua = 1e6
end
echo "fast_draw_ua = $&fast_draw_ua"
echo "fast_draw_held_ua = $&fast_draw_held_ua"

.endc
.end
