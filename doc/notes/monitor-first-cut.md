# Storage monitor, first cut

## Design

The decision rate and the clock phases described here were changed later (see the note "Storage monitor: decision rate"). The divider, the StrongARM and the power-on detector are unchanged.

The monitor compares a capacitive fraction of storage with `vref` (0.4625 V) once a clock period and keeps the answer in a hysteresis latch whose output is `ready`. The divider has 37 unit MIMs (5 by 5 um, about 53 fF) from `mid` to `vss` and four switched groups of 51, 16, 24 and 8 units from `mid` to their own bottom nodes. While `clk` is low every plate is tied to storage, so the 37 units hold the full storage voltage and the switched groups hold none. When `clk` rises the selected groups are grounded and `mid` settles at 37/(37 + N) of the storage voltage that was present at release. Groups that are not selected float with no charge and follow `mid`. The selection gives the four settings:

| state | opt_hi = 0 | opt_hi = 1 |
|---|---|---|
| reset (`ready` low), upper threshold | 51 + 24 = 75 units, 1.4 V | 51 + 16 + 24 + 8 = 99 units, 1.7 V |
| set (`ready` high), lower threshold | 51 units, 1.1 V | 51 + 16 = 67 units, 1.3 V |

A StrongARM with an nfet_01v8 input pair (16/1) fires on a copy of `clk` delayed by about 40 ns through a 75 kohm poly resistor and a 0.6 pF MIM, so the sample has settled before the decision. Its decision sets or clears the latch directly. Because the latch selects the divider, the state simply follows each decision: with `ready` low the monitor looks for storage above the upper threshold, and with `ready` high it looks for storage below the lower one.

Near a threshold at ss_cold and 1.05 V the StrongARM can need more than the 250 ns high phase of the 2 MHz clock. Evaluation is therefore held in a small latch until the outputs have split, and the divider is only tied back to storage after evaluation ends. The input pair, its drains and the tail are all precharged to storage, so the pair is off while `mid` falls and its gate charge stays out of the sample. The latch listens to the StrongARM only while it evaluates, so nothing that happens to the outputs as they precharge can reach it.

The power-on detector compares `half` (about storage/2, from the limiter's diode stack) with `vref`. A 0.42/10 nfet on `half` is loaded by a pfet mirror copy of the current of an equal nfet on `vref`, so the detector lets go when `half` passes `vref`, between 0.87 and 0.99 V of storage over the three corners. Until then it clears the latch and holds `ready` low through the output gate, whatever the comparator does. A switched extra mirror branch gives some 10 mV of hysteresis. The mirror is two stacked short pfets on each side. Short pfets keep the detector asserted down to about 0.3 V at ss_cold, and the stack keeps the copied current close to the reference at 1.2 V, where one short pfet would pass several times as much.

## Ports

| port | direction | description |
|---|---|---|
| vstore | supply | storage, 0 to 1.95 V, supply of the block |
| vref | input | bench reference, 0.4625 V through 10 kohm, decoupled inside by 6 pF |
| opt_hi | input | 0 for 1.1/1.4 V, 1 for 1.3/1.7 V, a static CMOS level |
| clk | input | bench clock, 0 to storage, 2 MHz or 1 kHz |
| half | input | midpoint of the limiter's diode stack, one gate load |
| ready | output | high while the logic may run, full swing |
| vss | ground | ground and substrate |

## Main sizes

| device | size | reason |
|---|---|---|
| input pair xia, xib | nfet_01v8 16/1 | 1.2 mV pair sigma, and enough current in weak inversion at 0.46 V to decide at ss_cold |
| latch xna, xnb, xpa, xpb | 1.5/0.3 | about 1.5 mV of input-referred sigma together |
| divider unit | MIM 5 x 5 um | parasitics on `mid` stay near one unit, and the divider costs about 2 pJ a decision |
| trim xtrim | MIM 6.15 x 6.15 um on the 51-unit group | 1.5 units, raises every threshold by about 19 mV to cancel the parasitic capacitance on `mid` |
| reset pfet xdm on `mid` | pfet_01v8 16/0.25 | 15 ns time constant at 1.05 V, ss_cold, and less leakage into `mid` at ff_hot than a short device |
| reset pfet xd51 | pfet_01v8 8/0.15 | 15 ns time constant at 1.05 V, ss_cold |
| sample nfets xg* | nfet_01v8 2/0.15 | settle a group within the 40 ns delay |
| vref decoupling xref | MIM 55 x 55 um | close to the capacitance on `mid`, so kickback moves both inputs alike |
| detector xpsense, xpref | nfet_01v8 0.42/10 | 1.8 nA each at tt, one gate on `half` |

The input-referred sigma from the tt mismatch run below is about 1.3 mV (4.9 mV at storage for the 1.7 V threshold), within the 2.7 mV of the budget. The mean sits 1 to 8 mV low at tt and 4 to 14 mV low at ff_hot, so a slightly larger trim would centre it.

## Results

All figures are from the schematic, run with `signoff sim signoff/jalrectune.toml BENCH --corner CORNER` from the project root (with `--samples 0` for a single nominal run, or `--samples 30` for mismatch). Both benches set `.option method=gear` (see the problems below).

The threshold bench finds each threshold by bisection. Every trial starts storage where the state is known, steps it to the trial value, and reads `ready` after one decision taken with storage still. Eight trials over a 128 mV window leave a 0.5 mV interval, and a threshold outside the window prints 999.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| error_rise_1v4_mv, nominal | -8.25 | -3.25 | -13.25 | -50 to 50 |
| error_fall_1v1_mv, nominal | -0.75 | -1.75 | -4.25 | -50 to 50 |
| error_rise_1v7_mv, nominal | -8.25 | -4.75 | -14.25 | -50 to 50 |
| error_fall_1v3_mv, nominal | -5.25 | -2.25 | -9.75 | -50 to 50 |

With 30 mismatch samples the rows give, as mean less and plus 3 sigma (mV):

| figure | tt | ff_hot | sigma at tt |
|---|---|---|---|
| error_rise_1v4_mv | -19.9 to 3.9 | -25.2 to -1.0 | 3.97 |
| error_fall_1v1_mv | -10.0 to 9.1 | -13.7 to 5.6 | 3.19 |
| error_rise_1v7_mv | -22.8 to 6.5 | -28.4 to 0.7 | 4.89 |
| error_fall_1v3_mv | -16.2 to 5.7 | -21.1 to 1.2 | 3.65 |

The mismatch run at ss_cold has not been made yet.

The ramp bench raises storage at 15 mV/ms on the 1 kHz clock with the 1.1/1.4 V option, three times: from zero with nothing forced, and from 0.5 V with the latch preset clear and set by .ic. The ranges cover the three runs. The standby figure is the block's own supply current at 1.2 V, with the state set, averaged over two clock periods.

| figure | tt | ss_cold | ff_hot | required |
|---|---|---|---|---|
| ready_pulses | 1 | 1 | 1 | 1 |
| early_ready | 0 | 0 | 0 | 0 |
| por_release_v | 0.884 to 0.904 | 0.869 to 0.885 | 0.941 to 0.943 | 0.7 to 1.0 |
| ready_rise_v | 1.399 to 1.404 | 1.399 to 1.404 | 1.376 to 1.388 | |
| standby_nw at 1.2 V, 1 kHz | 9.77 | 4.82 | 172.6 | 15 at tt |

At ff_hot and 1 kHz `ready` rises 12 to 24 mV early. Leakage into `mid` during the 40 ns before the decision accounts for part of it, and the rest is the same offset that the 2 MHz bench shows at ff_hot. The ff_hot standby figure is leakage, mostly from the wide reset pfets and the StrongARM pair.

## Problems met on the way

**Detector with a pull-up stack.** The first detector set an nfet on `half` against a stack of short pfets with grounded gates. Its trip jumped between about 0.6 V and 1.1 V for small changes of size or corner. In weak inversion the stack, driven by the whole of storage, grows faster than a device driven by half of it, and in strong inversion the reverse holds, so the current ratio has a minimum and the trip is bimodal. A detector referred to `vref` through a current mirror replaced it.

**Long narrow nfet fails at ss.** nfet_01v8 at 0.42/20 stops ngspice at the ss corner with a BSIM4 parameter error (Pclm negative). Long devices here stay at L = 10 or below.

**Slow StrongARM.** With a 4/1.5 input pair and 2/0.5 latch devices, a decision at 1.45 V took 170 ns at tt and did not finish within the high phase at 1.0 V. A 16/1 pair and 1.5/0.3 latch devices fixed tt, and at ss_cold the decision near 1.1 V still ran past the falling edge, which is why evaluation is now held until the outputs split.

**Drains not precharged.** Dropping the precharge of the pair drains made the StrongARM faster but moved every threshold down by about 25 mV. With the drains floating at one threshold below storage, the pair turns on while `mid` is still high, and its channel charge then joins the 37-unit leg of the divider. The precharge is back.

**Incomplete reset at ss_cold.** With 2/0.15 reset pfets and evaluation running into the low phase, `mid` and the 51-unit group were still 40 mV from storage when the next sample began, which moved the 1.1 V threshold by more than 60 mV. The reset pfets on `mid` and the 51-unit group were made 8/0.15.

**Parasitics on `mid`.** Gate, junction and wire capacitance on `mid`, about one unit, adds to the 37-unit leg and lowered every threshold by about 11 mV, then 19 mV with the larger pair. The 1.5-unit trim on the always-selected group raises every threshold by the same amount, because a capacitor in that leg shifts all four settings alike.

**Detector at low storage, ss_cold.** With 1/0.5 mirror pfets the detector only asserted above 0.48 V at ss_cold, and in the run from zero `ready` rose once to 0.34 V before that. The mirror pfets are now 1/0.15, whose lower threshold keeps the detector asserted down to about 0.3 V.

**A slow ramp costs minutes.** The whole monitor with the limiter takes about 0.1 s of CPU for each 2 MHz clock period, so a ramp at 0.25 mV a period across four 120 mV windows took about four minutes a run. The threshold bench now bisects with static trials and runs in about 70 s.

**vector() in ngspice.** `vector(4)` holds 0, 1, 2, 3 and not zeros, which put the 1.1 V search on the other option. The bench now scales it by zero.

**Reset leakage at 1 kHz, ff_hot.** With 8/0.15 reset pfets, `mid` leaked from 0.33 V to 0.83 V during the 500 us hold at ff_hot, and in the ramp bench `ready` rose at 1.1 to 1.2 V. The StrongARM outputs swapped within one time step while it was still evaluating, with `mid` far above `vref` but nothing driving a change. The same run with reltol=1e-5 gave one rise at 1.398 V, so the flip was probably numerical, but it only appeared with the large imbalance that the leakage builds up. The reset pfet on `mid` is now 16/0.25, which leaks far less, and the ramp then gave one rise at 1.38 to 1.40 V. A 16/0.35 device left the 1.1 V threshold 59 mV low at ss_cold, because the reset no longer finished in time. Gating the latch inputs with `fire`, tried first, did not remove the flip but is kept as a guard.

**Trapezoidal ringing.** At tt the ramp bench showed a second `ready` pulse. The hysteresis latch flipped within one 3 ns time step as the StrongARM fired, with every input of the latch steady. The same run with `method=gear` shows no flip, so both benches now set it.

**Detector mirror at 1.2 V.** With single 1/0.15 mirror pfets the standby draw at tt rose from 7.5 nA to 14.7 nA (17.6 nW, over the 15 nW share). A short pfet with 1.2 V across it copies several times its reference current. Each side of the mirror is now two stacked 1/0.15 devices, which brought the draw to 8.1 nA.
