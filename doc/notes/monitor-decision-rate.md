# Storage monitor: decision rate

The monitor in the macro decides only as often as its state needs. The first cut decided once every clock period and drew about 6 uA from storage in fast mode, nearly all of it the recharge of the divider (1.74 pF) and of the delay capacitor, against the 1.0 uA that the architecture's Budgets section gives it (finding 15). Now it decides once in 16 periods while `ready` is high:

| state | decisions |
|---|---|
| power-on detector asserted | none, the divider stays tied to storage |
| `ready` low | every other period |
| `ready` high | one in 16 periods |

## Design

The monitor's phase `ck` comes from a toggle (`xphase`) on the rising edge of `clk`. When `ck` rises the selected groups are grounded and the divider is sampled, the StrongARM fires about 40 ns later and decides within that high phase, and its answer is held through the low phase. At the next rising edge `ck` falls, and the divider, the delay node and the StrongARM are recharged in that high phase. So every edge and every recharge of the clocked part falls in the high phase of `clk`, in the periods that decide and in those that do not, and the rise window only ever sees leakage.

A 3-bit ripple counter (`xcount0` to `xcount2`) on the falling edge of `phase` sets the rate. `ck` is `phase` gated by the counter's 000 state, so while `ready` is high it passes one `phase` pulse in eight, which is one period in 16. While the hysteresis state is reset the counter is held at 000, so `ck` follows `phase` and the monitor decides every other period. The counter only moves while `phase` is low, and it is at 000 whenever a set or a clear changes the state, so the decision that changed the state is never cut short. After a release the first decision comes 16 periods later. The power-on detector holds the toggle with `phase` low, so nothing in the clocked part moves and the divider stays tied to storage until the detector lets go. The first decision after power-on is then always taken on a divider that has been reset.

| cell | clock | held by | held state | output |
|---|---|---|---|---|
| `xphase` | rising edge of `clk` | `rstn` low | `phase` low | `phase` toggles every period |
| `xcount0` | falling edge of `phase` | `q` low | 0 | `count0` |
| `xcount1` | falling edge of `count0` | `q` low | 0 | `count1` |
| `xcount2` | falling edge of `count1` | `q` low | 0 | `count2` |

All four are the same static master-slave flop (`monitor_flop`, 18 MOSFETs) with pass gates and clocked keepers. The hold input acts through the master's NAND gate rather than a pull-down, so it never fights an open pass gate, and the keepers are clocked, so no write fights them either. Clocked keepers are needed because at ss_cold and 1.05 V even a 0.42/4 nfet keeper beats two series pfets (see the problems below). The flops must be static, because at 1 kHz a counter stage holds for up to 8 ms.

Every logic pfet in the monitor is now 0.18 um long instead of 0.15 um, and the four reset pfets of the switched groups are 0.2 um long and 1.5 times as wide, with the same time constant. At ff_hot and 1.45 V a 0.15 um pfet_01v8 leaks 10.3 nA/um with its gate off, a 0.18 um one 0.56 nA/um and a 0.2 um one 0.03 nA/um (an ngspice operating point at the ff_hot corner). The short pfets set most of the ff_hot draw, and since which of them are off follows the counter and the phase, they also made the charge inside the rise window differ from period to period. The first inverter after the power-on detector keeps its 0.15 um pfet, as in the first cut (see the problems below).

The monitor has 212 MOSFETs. The first cut had 129, and the earlier decimated version (below) 258.

## Results

All figures are from the schematic, on commit 8443f9a.

The draw bench (`benches/monitor_draw.sp`) holds storage from a source and meters the monitor's own storage pin, with the 2 MHz clock and the 1.1/1.4 V option. At 1.45 V the state is preset set. It prints the largest average over 20 periods among the windows that start at 16 successive rising edges, so the worst alignment with the 16-period rate is taken, and the storage charge inside each rise window (25 ns after the falling edge to the rising edge) over 36 periods, two of which decide. At 0.4 V the power-on detector holds the state reset, and the bench prints the largest drop of `mid` below storage, which would be about 230 mV if the divider sampled.

Run with `signoff sim signoff/jalrectune.toml monitor_draw --corner CORNER -j 1 --out build/signoff-mon-draw-CORNER`:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| i_avg_ua, 1.45 V, `ready` high | 0.595 | 0.650 | 0.582 | 1.0 |
| i_avg_0v4_ua, 0.4 V, before power-on | 0.0020 | 0.0003 | 0.0138 | 0.1 |
| mid_drop_0v4_mv, 0.4 V | 0.00004 | 0.0017 | 0.000003 | 20 |
| window_max_fc, 1.45 V | 1.48 | 0.68 | 7.45 | |
| window_spread_fc, 1.45 V | 0.31 | 0.29 | 1.14 | 12 |

The draw rows and the 12 fC of the architecture's Budgets row ("charge drawn inside the rise window") are rows of the project's own (`monitor_draw`, `monitor_draw_before_release`, `monitor_idle_before_release`, `monitor_window_charge`). The window figure covers the monitor alone.

The threshold bench finds each threshold by bisection, with static trials that decide at the rising edge at 1.25 us and read `ready` at 2.2 us. Rising trials start below the power-on trip. Falling trials start with the state set and the counter preset to 111 by `.ic`, so it reaches 000 at 0.75 us. With `signoff sim signoff/jalrectune.toml monitor --corner CORNER -j 2 --out build/signoff-mon-ss` (30 mismatch samples, and `-tt` and `-ff` for the other folders), as the 3 sigma bounds about the mean that the rows judge, in mV:

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| error_rise_1v4_mv | -19.4 to 1.1 | -15.0 to 5.6 | -24.5 to -4.1 | -50 to 50 |
| error_fall_1v1_mv | -11.0 to 5.8 | -7.5 to 9.0 | -14.8 to 2.3 | -50 to 50 |
| error_rise_1v7_mv | -23.8 to 1.0 | -18.5 to 6.2 | -30.8 to -4.0 | -50 to 50 |
| error_fall_1v3_mv | -16.9 to 2.4 | -12.8 to 6.6 | -21.7 to -2.0 | -50 to 50 |

With one other sample beside it, a sample took at most 81 s at tt, 95 s at ss_cold and 76 s at ff_hot. The bench's 15 minutes leave room for a machine several times as loaded.

The ramp bench (`signoff sim signoff/jalrectune.toml monitor_ramp --corner CORNER -j 1 --out build/signoff-mon-ramp-CORNER`) raises storage at 15 mV/ms on the 1 kHz clock, from zero and from 0.5 V with the latch preset both ways. With decisions every other period, storage moves 30 mV between decisions, so `ready` can rise up to that much above the threshold. The standby figure is the monitor alone at 1.2 V and 1 kHz with the state set.

| figure | tt | ss_cold | ff_hot | required |
|---|---|---|---|---|
| ready_pulses | 1 | 1 | 1 | 1 |
| early_ready | 0 | 0 | 0 | 0 |
| por_release_v | 0.920 to 0.929 | 0.915 to 0.923 | 0.942 to 0.943 | |
| ready_rise_v | 1.414 to 1.419 | 1.399 to 1.404 | 1.404 to 1.414 | |
| standby_nw | 6.64 | 2.99 | 31.8 | |

The standby bench of the three blocks (`signoff sim signoff/jalrectune.toml standby --corner tt -j 1 --out build/signoff-mon-standby-tt`) gave 21.2 nW in all, 6.85 nW of it the monitor's, against 100 nW and the monitor's 15 nW share.

The whole-circuit benches (search, start-up, carry) were not run with this monitor. They now carry 83 more MOSFETs than with the first cut, and their run cost will show it.

## Earlier decimated version

The first decimated monitor (commit abe710e) used a static register for the phase and a 4-bit ripple counter with a three-input decode, 258 MOSFETs in all. It drew 0.630, 0.677 and 0.908 uA at tt, ss_cold and ff_hot in the same draw bench, and its window charge spread by 41.4 fC at ff_hot. It was taken out of the macro because the whole-circuit start-up runs took too long with it, and it is back because a design is not made weaker for a run's length (finding 36). The present toggle and 3-bit counter do the same with 46 fewer MOSFETs.

## Falling thresholds at ss_cold

At ss_cold the first cut's falling 1.1 V and 1.3 V thresholds failed with 30 mismatch samples: some samples found no threshold in the bench's window and others read -39 to -49 mV (finding 21). The StrongARM near 1.1 V at 0 C on the slow corner can take longer than the phase it decided in, and in the first cut the next sample then followed the late reset by less than a period.

With the phase taken at the rising edge a decision has the whole period, about 460 ns after the StrongARM fires, before `ck` falls, and the reset still waits for the end of evaluation. The next sample comes two periods later with `ready` low and 16 with `ready` high, so the divider is always fully reset before it. An ngspice run of the threshold bench's ss_cold netlist for mismatch sample 1 (falling 1.1 V trials, commit c72fa0d, the earlier decimated version, whose StrongARM differs from the present one only in its 0.15 um precharge pfets) timed the decision from `fire` rising to `done` rising:

| storage | 1.05 V | 1.100 V | 1.103 V | 1.1035 V | 1.106 V | 1.15 V |
|---|---|---|---|---|---|---|
| decision, ns | 259 | 311 | 261 | 258 | 245 | 152 |

The decision is slow at this storage voltage whatever the input, not only near the threshold. Below about 1.1 V at ss_cold it runs 50 to 100 ns into the low phase, so that decision's evaluation charge falls inside a rise window. The logic is about to be reset there, which is why this is left as it is.

## Problems met on the way

**Divide by eight.** A 3-bit counter on `clk` in the earlier version gave 1.027 uA at tt, because 20 periods can hold three decisions. Dividing by 16 brought it to 0.73 uA (`signoff sim signoff/jalrectune.toml monitor_draw --corner tt` on the working tree before commit a5ee557).

**Decisions in the low phase.** The earlier version at first kept the first cut's phases and gated the clock, so a deciding period evaluated the StrongARM in the low phase and the others did not. The window charge then differed by 85 fC at tt, 65 fC at ss_cold and 159 fC at ff_hot between deciding and skipped periods (same bench, working tree before a5ee557), against a rise difference of 0.45 mV (112 fC on 250 pF) two codes from the peak. Taking the phase at the rising edge put the sample, the decision and the recharge in high phases.

**Delay tail at ss_cold.** With the 0.6 pF delay capacitor recharged through 75 kohm (about 60 ns at ss_cold with the resistor high), 13 fC of its recharge still fell inside the rise window of the period after a decision. A pull-up pfet on the delay node (`xrdp`) removed it, and the delay capacitor became 0.3 pF behind 150 kohm, with the same 45 ns time constant and half the charge (1.011 uA at ff_hot before, 0.905 uA after).

**A set that cut its own decision short.** On c72fa0d the phase register was cleared by its enable, so a set pulled `ck` down while the StrongARM was still deciding, and the set pulse into the hysteresis latch could end before the latch had flipped. With 30 samples at tt the 1.4 V rising threshold read up to +63.25 mV and the 1.3 V falling threshold found none in one sample. The phase then took its enable only at the clock edge (abe710e). The present counter cannot do this, because it sits at 000 while a set or clear can happen.

**Window charge at ff_hot.** The earlier version's charge inside the rise window spread by 41.4 fC at ff_hot, because its 17 um of 0.15 um reset pfets leaked about 180 nA into the grounded groups through the low phase of a deciding period. An ngspice run of the draw bench's circuit at ff_hot (working tree before commit 8443f9a) also showed the skipped periods alone spread by 13.8 fC (55.6 to 69.4 fC) with the counter's state. With the toggle and 3-bit counter but the old gates, the same run read 38.3 to 56.0 fC, 7 fC of it in the period before a decision from the three 0.15 um pfets of the decode gate whose output was low. Lengthening every logic pfet to 0.18 um and the group reset pfets to 0.2 um brought the ff_hot window to 6.3 to 7.45 fC and the average draw over 18 us from 0.686 to 0.374 uA.

**Ratioed keepers.** The first compact flop had unclocked weak keepers (0.42/1) to save four MOSFETs a flop. At tt it drew 74.5 uA (an ngspice run of the draw bench's circuit, working tree before 8443f9a): a counter stage's slave node sat at 0.49 V, held there by its keeper's nfet against two series 0.84/0.18 pfets. An operating point of the same fight showed that a 0.42/1 nfet carries about 25 uA at 1.45 V, and that at ss and 1.05 V even a 0.42/4 nfet held the node at 0.47 V against the two pfets. Longer keepers would add gate charge to every count. The keepers are now clocked.

**Detector trip and the detector's first inverter.** With the 0.18 um pfet in the detector's first inverter as well, the ramp bench's detector let go at 0.922 to 0.931 V at tt and 0.917 to 0.925 V at ss_cold, against 0.884 to 0.903 V and 0.869 to 0.885 V in the earlier version's note, so that inverter went back to a 0.15 um pfet. The trip hardly moved (0.920 to 0.929 V at tt), and the earlier version itself (commit 348750f, run from a copy of that commit with `signoff sim signoff/jalrectune.toml monitor_ramp --corner tt`) let go at 0.920 to 0.929 V on the present limiter. The shift came from the limiter's third cut, which feeds `half`, and not from the pfet. The 0.15 um pfet is kept, because with the 0.18 um one the draw bench at ff_hot read 0.025 uA at 0.4 V and a 5.8 mV drop of `mid`, against 0.014 uA and 0.000003 mV now (working tree before 8443f9a), which was not traced further.

**Bench start from an operating point.** With the state set at the operating point the counter started anywhere in its cycle and a falling trial could see no decision after the step, and with only the state preset a StrongARM decision left over from the operating point set the state at t = 0. The falling trials preset the state, every stored node of the counter and toggle, and the StrongARM's evaluation latch by `.ic`, because the keepers hold whatever the operating point gives them.
