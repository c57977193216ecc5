# Shunt limiter, third cut

## Design

The divider, bias mirror, loop and flag of the second cut remain. What is new keeps the shunt off while storage climbs below onset, whatever charge `xcf` has put on the shunt gate. The search needs this, because a shunt current that grows from step to step reads as a falling rise (the architecture's Budgets section, row "limiter below onset").

A footer nfet `xft` (10/0.15) now sits between the shunt's source (`foot`) and `vss`. Its gate `lvl` comes from a level detector built on the OTA's own pair. `xm5` is a third pfet on `cs` with its gate on `vref`, the same size as `xm2`, and `xm6` copies 0.62 of the current in `xm3`. The two meet at `lvl`, which rises once the tap side carries less than 1/0.62 of the `vref` side's current. In weak inversion that happens when `tap` is within n·UT·ln(1/0.62), about 17 mV, of `vref`, which is 1.78 V of storage at tt. Because the detector shares the pair, its trip point carries the pair's offset along with the onset, and it needs no bias of its own. `xm5` takes a third of the tail, so `xt` is now 3/8 (0.85 nA), which leaves the pair the 0.57 nA of the second cut. The flag replica `xrep` sits on `foot` as well, so `clamp` cannot rise while the footer is off.

The pair's wells moved from `cs` to `sense`. With the wells on `cs`, `cs` jumped by about 0.7 V as the tail woke near 1.1 V of storage, and that step coupled into `tap` through the gate and well of `xm1`. In a fast charge `tap` then read 0.29 to 0.31 of storage instead of 0.25 for milliseconds, so the OTA saw onset at about 1.6 V and lifted the gate long before storage got there. This was most of the shunt current below onset in the second cut. With the wells on `sense`, the gate load of `xm1` is a capacitance from `sense` to `tap`, and `xs1` grew to 1.21 pF against it. In the 250 pF charge at tt `tap` then read 0.262 to 0.271 of storage. The chain was later resized for the MIMs' bottom plates and the monitor's sense device on `half` (`xs2` 0.9 pF, `xs1` 1.12 pF), as the note on the limiter under the macro's loads describes.

Two changes keep the fast charges below 1.95 V now that the shunt waits for the footer. `xld` is 2/0.5 instead of 0.42/2, so in the 20 pF charge the hold lets go of the gate at 1.15 V (ff_hot) to 1.37 V (ss_cold) of storage instead of 1.38 to 1.61 V. `xdm` is halved (a 6 times copy of the sensor), so the boost pulls the gate down less below onset. Both leave the gate lifted by `xcf` when the footer opens, and the shunt then comes on at once. The hold is still needed. Without it the gate rose to 1.1 to 1.4 V by 1.6 V of storage, and the shunt took 2 to 15 uA when the footer opened.

| port | use |
|---|---|
| vstore | storage, supply of the block and drain of the shunt |
| sense | top of the divider and of `xcf`, wells of the input pair, tied to `vstore` at the top level |
| vref | bench reference, 0.4625 V through 10 kohm |
| ibias | 5 nA into the pin, sunk by a 2/4 diode nfet |
| clamp | rises at about 1.3 uA of shunt current, falls at about 0.6 uA (tt) |
| half | divider midpoint, about `vstore`/2, also the input of the hold detector |
| vss | ground and substrate |

## Results (schematic)

The figures below are those of the present circuit, with the bottom-plate estimates, the resized chain and the monitor's sense device on `half` in every testbench.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| shunt_below_onset_na | 13.6 | 6.3 | 14.3 | 50 nA |
| shunt at 1.6 V, 1.75 V (20 pF) | 9.9, 13.6 nA | 0.8, 6.3 nA | 14.3, 11.0 nA | |
| shunt at 1.6 V, 1.75 V (250 pF) | 1.6, 1.3 nA | 1.3, 1.5 nA | 1.2, 0.9 nA | |
| peak_v_20p | 1.879 V | 1.924 V | 1.848 V | 1.95 V |
| peak_v_250p | 1.888 V | 1.902 V | 1.840 V | 1.95 V |
| peak_v_step | 2.185 V | 2.157 V | 2.293 V | 1.95 V (open) |
| droop_v (fall_mv) after RF off | 1.346 V (531) | 1.396 V (476) | 1.203 V (692) | reported |
| recover_v, 120 us after RF returns | 1.844 V | 1.839 V | 1.853 V | reported |
| phase_margin_deg, worst of 12 | 52.6 | 47.3 | 61.6 | 45 |
| worst case | 100 nA, 450 nF | 100 nA, 450 nF | 10 uA, 450 nF | |
| onset_v, 3 sigma of 30 samples | 1.8342 to 1.8687 V | 1.8328 to 1.8673 V | 1.8452 to 1.8801 V | 1.80 to 1.90 V |
| clamp_v, mean + 3 sigma of 30 samples | 1.8952 V | 1.8938 V | 1.9137 V | 1.95 V |
| idle current at 1.2 V, 30 samples | 5.1 to 6.1 nA | 5.0 to 6.1 nA | 5.4 to 6.3 nA | 20 nA at ff_hot |
| standby power of the macro at 1.2 V (limiter share) | 24.1 nW (6.7 nW) | | | 100 nW (35 nW) at tt |

The transient figures come from `signoff sim signoff/jalrectune.toml limiter_transient --corner CORNER -j 2`, the margins from `signoff sim signoff/jalrectune.toml limiter_loop --corner CORNER -j 2` and the standby row from `signoff sim signoff/jalrectune.toml standby --corner tt -j 2`, all on 1b80d3b. The onset, clamp and idle rows come from `signoff sim signoff/jalrectune.toml limiter --corner CORNER -j 2` (30 samples) on cd70b9c, whose circuit is that of 1b80d3b. The shunt currents are the drain current of `xsh` as storage first passes each level. On commit 3b93f7b, with the lighter loads of the testbenches then, the peaks were 1.866, 1.934 and 1.857 V (20 pF) and 1.873, 1.896 and 1.859 V (250 pF), and the worst shunt current below onset 12.9, 4.8 and 13.9 nA. The second cut gave 5708 nA at tt, 660 nA at ss_cold and 15183 nA at ff_hot for that figure (`limiter_transient` on commit 2826f1c), with up to 15 uA at 1.75 V.

In the loop testbench the 10 uA cases first reached the mid-level flag state described in the note on the second cut, even with the `.nodeset` on `clamp`, and printed margins of 193 to 250 degrees. The testbench now also sets the flag's input `fn` low and the gate at 0.6 V for the operating point, and the 10 uA cases give 61.6 to 98.0 degrees.

## Attempts

The attempts below were run on copies of the 20 pF and 250 pF part of the transient testbench with the model header of the sign-off command, outside the command itself. They ran without the command's ngspice settings, so their figures differ slightly from the table.

| # | change | worst shunt current below onset | peaks (20 pF, 250 pF) |
|---|---|---|---|
| 1 | separate detector pair on `tap` (16/1 and 26/1) with its own tail, footer 20/0.5 | 2.4 uA (tt) | 1.79, 1.72 V (tt) |
| 2 | detector on the OTA pair (`xm5` 35/0.35), wells on `cs` | 6.1 uA (tt) | 1.84, 1.78 V (tt) |
| 3 | wells on `sense`, `xs1` 1.21 pF, no footer | 6.6 uA (ff_hot) | 2.03, 1.96 V (ss_cold) |
| 4 | as 3 with `xs1` 1.29 pF, a footer on `xm5` 35/0.35 and twice the boost | 0.7 nA (tt) | 2.00, 2.01 V (tt) |
| 5 | as 3 with a gate floor from a replica diode | 0.4 uA (ff_hot) | 2.00, 1.98 V (ss_cold) |
| 6 | footer, `xm5` 140/0.35, half the boost | 11 nA (ff_hot) | 2.06, 1.94 V (ss_cold) |
| 7 | as 6 without the hold | 15 uA (ff_hot) | 1.78, 1.78 V (ss_cold) |
| 8 | as 6 with `xld` 2/0.5 (the present design) | 14 nA (ff_hot) | 1.93, 1.87 V (ss_cold) |

In attempt 1 the detector's own input pair loaded `tap`, and its source node jumped by about 1.2 V when its tail woke. `tap` read 0.30 of storage and the footer opened at about 1.4 V. In attempt 2 the same jump of `cs` moved `tap`, which is how the wells came to be the cause. Attempt 3 shows the spread of the shunt's threshold over the corners. At 1.75 V the gate sat at 0.25 to 0.36 V at ss_cold, too low to stop the 20 pF charge in time, and at 0.41 to 0.50 V at ff_hot, where the shunt already carried 1.1 to 6.6 uA. Attempt 4 holds the gate even lower below onset, so the 250 pF peak rose. The floor of attempt 5 was biased from `pb`, which follows storage during a fast charge, so the floor was never there when it was needed. In attempt 6 the hold released near 1.6 V at ss_cold, and `xcf` lifted the gate only from there.

## Gate charged while storage is held

A copy of the limiter with storage held at 1.45 V, the gate started at 0.5 V and the divider, `cs`, `pb` and `mir` given their levels below onset was run for 60 us at ff_hot. The second cut carried 4.6 to 5.1 uA in the shunt throughout. The third cut carried at most 9.6 nA, and 0.03 nA after 60 us, because the footer is off.

If the run starts with only storage, the divider and the gate given and `cs` at 0 V, the first rise of `cs` lifts `tap` from 0.365 to 0.517 V. Both the OTA and the detector then read storage as above onset, and the third cut carries 12 uA (the second cut about 1 mA). The whole-circuit settling run starts from `uic` in this way, which is likely how it left the gate at 0.50 V at ff_hot. The limiter cannot tell this state from a real one, so the settling run has to start the limiter from levels that a climb leaves.

## Open

**Feed step.** The feed step from just below onset to 100 uA within 20 us still peaks at 2.185 V (tt), 2.157 V (ss_cold) and 2.293 V (ff_hot) with the present circuit (2.181, 2.156 and 2.265 V on 3b93f7b). The gate starts at 0.33 V (tt), where the shunt carries about 30 nA, and must reach about 0.7 V. Within 20 us only `xcf` moves it, with a gain of about 0.95 from storage, so storage rises by about as much as the gate. At 120 us the gate is at 0.66 V at tt and the shunt carries 55 uA, which is all that the feed delivers at 2.18 V. Meeting 1.95 V needs the OTA's integrator to move the gate about 0.3 V within 20 us, some 150 times faster than its 0.1 mV/us, while the small-signal loop stays as it is.

Two attempts were run at every corner on copies of the full transient testbench with the command's ngspice settings, outside the command. Doubling `xdm` left peak_v_step unchanged (2.181, 2.156 and 2.265 V) and raised the worst shunt current below onset at ff_hot to 882 nA, because storage climbs by only tens of millivolts per microsecond after the first microsecond of the step, where the boost gives little. A second detector on the pair (`xm7` 140/0.35 on `vref`, `xm8` 1.4 times `xm3`) was to switch a 1 uA tail boost on once `tap` is 12 mV above `vref`, above the error that the clamp row leaves. Its output node reached only 0.27 V in the step, because the vref side of a 0.85 nA tail charges it at well under 1 nA, so the boost never came on and the peaks were 2.186, 2.160 and 2.298 V. The 20 pF peak also rose to 1.955 V at ss_cold. Both were dropped. A boost detector needs a bias of its own that is off in standby, for example one enabled by `lvl`.
