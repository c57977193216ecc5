# Shunt limiter under the loads of the macro

## Design

In the macro the limiter's divider carries more than its own devices. Every MIM has a bottom plate over the substrate, which the kit's model leaves out, and `half` drives the gate of the monitor's power-on sense device `xpsense` (nfet_01v8 0.42/10). Both take charge out of the capacitive divider in a fast charge, so `tap` and `half` read a smaller share of storage than in the benches of the third cut. The footer then opens later and the hold lets go later, and the shunt comes on too late to stop a fast charge below 1.95 V (finding 35).

The limiter now carries an estimated bottom-plate capacitor of 3% of each MIM whose bottom plate is not on `vss`, the same estimate as in the rectifier. We turned `xs4` and `xcf` so that their bottom plates sit on `sense`, which is storage in the macro. That takes the plate capacitance off `n3` and off the shunt gate, where 150 fF would have cut the gate's share of a storage step from 0.95 to 0.93. The plates of `xs3` and `xs2` still sit on `half` and `tap`, and the chain below `n3` now tapers to make up for them and for the monitor's gate. `xs2` went from 1 pF to 0.9 pF and `xs1` from 1.21 pF to 1.12 pF, which brings the fast-charge shares back to those of the third cut.

| MIM | nodes (top, bottom) | size | plate estimate |
|---|---|---|---|
| xs4 | n3, sense | 1 pF | 30 fF on sense |
| xs3 | n3, half | 1 pF | 30 fF on half |
| xs2 | half, tap | 0.9 pF | 27 fF on tap |
| xs1 | tap, vss | 1.12 pF | none |
| xcf | out, sense | 5 pF | 150 fF on sense |
| xclo | vstore, lo | 128 fF | 4 fF on lo |
| xcd | nd, vss | 0.5 pF | none |

Every limiter testbench now loads `half` with a copy of `xpsense` whose drain is pulled up by a copy of the monitor's twin on `vref` and its pfet mirror, as in the monitor. The 1 x 1 um gate that stood in for it is gone.

## The failure

With the plate estimates and the monitor's load but the old capacitor sizes, every fast charge passed 1.95 V (`signoff sim signoff/jalrectune.toml limiter_transient --corner CORNER -j 1` on d28bccb, schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak_v_20p | 1.985 V | 2.024 V | 1.962 V |
| peak_v_250p | 1.993 V | 2.005 V | 1.972 V |
| shunt_below_onset_na | 8.5 | 1.4 | 12.0 |

To find the cause we ran copies of the 20 pF and 250 pF charges for 80 us with the models and settings of the sign-off run folder at ss_cold, outside the command. With no plate capacitance, the monitor's gate alone raised the peaks from 1.931 and 1.895 V to 1.944 and 1.914 V. The plates on the divider added about 70 mV on top of that, and the plate of `xcf` on the gate about 10 mV. At 1.7 V in the 20 pF charge `tap` read 0.246 of storage against 0.260 in the third cut, and `half` 0.477 against 0.504. The hold let go at 1.42 V of storage instead of 1.35 V, and the shunt reached 1 uA only at 1.99 V instead of 1.88 V.

## Attempts

The attempts below used the same 80 us copies outside the command.

| # | change | peaks at ss_cold (20 pF, 250 pF) | tap share, 20 pF, ss_cold | worst shunt current below onset at ff_hot |
|---|---|---|---|---|
| 1 | plate estimates and monitor load only | 2.024, 2.005 V | 0.246 | 12 nA |
| 2 | `xs4` and `xcf` turned, sizes kept | 1.981, 1.965 V | 0.251 | |
| 3 | as 2, `xs2` 1.06 pF and `xs1` 1.30 pF | 2.040, 2.040 V | 0.242 | |
| 4 | as 2, `xs2` 0.9 pF and `xs1` 1.10 pF | 1.912, 1.881 V | 0.263 | 14 nA |
| 5 | as 2, `xs2` 0.9 pF and `xs1` 1.08 pF | 1.901, 1.860 V | 0.266 | 746 nA |
| 6 | as 2, `xs2` 0.86 pF and `xs1` 1.12 pF | 1.922, 1.917 V | 0.258 | 14 nA |
| 7 | as 2, `xs2` 0.9 pF and `xs1` 1.12 pF (the present design) | 1.923, 1.902 V | 0.260 | 14 nA |

Attempt 3 enlarged the lower capacitors, which was the wrong way. A node's plate capacitance takes charge that would otherwise pass down the chain, so the capacitors below it must be smaller, not larger. Attempt 5 shows where the window closes at the other end. In the 250 pF charge at ff_hot `tap` read 0.267 of storage, so it was above `vref` before storage reached 1.75 V, and the shunt took 746 nA there. A share of about 0.264 in that charge is the limit. We kept 1.12 pF for `xs1`, where the share is 0.261 at ff_hot and the 20 pF peak at ss_cold still has about 27 mV of margin.

## Onset and clamp on a slow ramp

The onset bench reads the onset and clamp from a DC sweep of storage from 1.70 V. In some mismatch samples at ss_cold ngspice reaches the first point of that sweep only through its transient fallback, after gmin and source stepping have failed. The bench therefore reads both figures a second time from a transient that starts from zero with `uic`, so that no operating point is involved. Storage rises to 1.70 V in 100 us, stays there until 0.3 s while the divider settles, and climbs at 25 mV/s from 1.78 V to 1.98 V. Shunt current is the pin current less its value at 0.29 s, as in the sweep. The OTA lags the ramp by about 35 ms, so the ramp reads about 1 mV above the sweep (0.43, 0.86 and 1.7 mV at 12.5, 25 and 50 mV/s for the onset at tt). The row limiter_sweep_vs_ramp holds the larger of the two differences to 3 mV in every sample.

The onset agrees in every sample. The clamp does not always agree where the sweep needed the fallback, and we have not found a way to keep ngspice off the fallback in every sample. Each attempt below was run as `signoff sim signoff/jalrectune.toml limiter --corner ss_cold -j 2` on the commit named.

| # | bench change | commit | samples with the fallback | worst difference (sample) |
|---|---|---|---|---|
| 1 | ramp to 1.92 V after the sweep, onset only | 1b80d3b | 2, 25, 27 | ramp found no onset (2, 25, 27) |
| 2 | ramp ahead of the sweep | 0dd062c | 2, 25, 27 | onset 1.06 mV, clamps not compared |
| 3 | ramp to 1.98 V for the clamp too, nodesets of the state below onset | 091f819 | 21, 25, 26, 27 | clamp 17.8 mV low (26) |
| 4 | as 3, nodesets for the idle copies and a `reset` ahead of the sweep | 35f9656 | 20 | clamp 84.6 mV high (20) |
| 5 | as 4, nodeset of the boost's sensor node `nd` (the present bench) | cd70b9c | 2, 21, 25, 27 | clamp 18.6 mV high (27) |

In attempt 1 the ramp ran after a sweep that had needed the fallback. There `tap` drifted from 0.25 to 0.18 of storage over 0.3 s and was still at 0.236 after 6 s. The same deck with the ramp alone read the onset of sample 2 at 1.8511 V against 1.8501 V from the sweep, so the ramp now runs first. In attempt 2 the three samples read their clamp at 1.952 to 1.956 V in the sweep, which failed the clamp row at ss_cold (1.957 V at 3 sigma), while the ramp alone gave 1.874 V for sample 2. In the sweep of sample 20 in attempt 4, `nd` sat at 1.36 V with storage at 1.90 V. The boost then fed the tail, which held `lvl` at 0.08 V and the footer off, so the shunt carried 5.7 nA where the ramp gives hundreds of microamps. A nodeset of `nd` mended that sample, but others fell back in its place.

Trials on single samples outside the command did no better. With `gminsteps` and `srcsteps` at 100 the sweep still fell back, and a loop of 601 separate operating points fell back at 1.842 V in sample 25, right at its onset. A plain `op` at 1.70 V converged at once in sample 25 where the sweep's first point did not.

In the present bench the one wrong clamp reads high, which is the safe side for the clamp row, but in attempt 3 they read low. The row stays on the pending list with the figures of attempt 5.

**A row judged at tt alone.** The project's CI on 4c387d0 failed on the pending row of limiter_sweep_vs_ramp, with nothing failing under it. The row had `samples = 30` but no `corners`, and the sign-off command runs a row's mismatch samples at the typical corner unless the row names its corners, so the run judged only the 30 samples at tt, all within 0.95 mV. The row now names tt, ss_cold and ff_hot, as the onset and clamp rows do, and the limiter bench already runs its samples at all three for them, so no run is added. On 4c387d0 the bench read 18.64 mV in sample 27 at ss_cold again (`signoff sim signoff/jalrectune.toml limiter --corner ss_cold -j 2`).

## Results (schematic)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| peak_v_20p | 1.879 V | 1.924 V | 1.848 V | 1.95 V |
| peak_v_250p | 1.888 V | 1.902 V | 1.840 V | 1.95 V |
| shunt_below_onset_na | 13.6 | 6.3 | 14.3 | 50 nA |
| peak_v_step | 2.185 V | 2.157 V | 2.293 V | 1.95 V (open) |
| droop_v (fall_mv) after RF off | 1.346 V (531) | 1.396 V (476) | 1.203 V (692) | reported |
| recover_v, 120 us after RF returns | 1.844 V | 1.839 V | 1.853 V | reported |
| phase_margin_deg, worst of 12 | 52.6 | 47.3 | 61.6 | 45 |
| worst case | 100 nA, 450 nF | 100 nA, 450 nF | 10 uA, 450 nF | |
| onset_v, 3 sigma of 30 samples | 1.8342 to 1.8687 V | 1.8328 to 1.8673 V | 1.8452 to 1.8801 V | 1.80 to 1.90 V |
| clamp_v, mean + 3 sigma of 30 samples | 1.8952 V | 1.8938 V | 1.9137 V | 1.95 V |
| ramp_error_mv, worst of 30 samples | 0.95 | 18.6 (one sample, 1.06 without it) | 0.80 | 3 mV |
| idle current at 1.2 V, 30 samples | 5.1 to 6.1 nA | 5.0 to 6.1 nA | 5.4 to 6.3 nA | 20 nA at ff_hot |
| standby power of the macro at 1.2 V (limiter share) | 24.1 nW (6.7 nW) | | | 100 nW at tt |

The transient figures come from `signoff sim signoff/jalrectune.toml limiter_transient --corner CORNER -j 2`, the margins from `signoff sim signoff/jalrectune.toml limiter_loop --corner CORNER -j 2` and the standby row from `signoff sim signoff/jalrectune.toml standby --corner tt -j 2`, all on 1b80d3b, each with an `--out` folder of its own. The onset, clamp, ramp and idle rows come from `signoff sim signoff/jalrectune.toml limiter --corner CORNER -j 2` (30 samples) on cd70b9c, whose circuit is that of 1b80d3b.

The fall after RF is removed at ff_hot grew from 559 to 692 mV. It is a reported figure with no row.

## Open

The feed step from just below onset to 100 uA within 20 us still peaks above 1.95 V, for the reason given in the note on the third cut. The new sizes do not bear on it.

The wells of the four divider diodes also have a capacitance to the substrate that the pfet model leaves out. It loads `n3`, `half` and `tap` as the plates did, probably by a few tens of femtofarads a node, and it is not in the estimate yet.
