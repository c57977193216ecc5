# Limiter loop: margin between the points of the stability grid

**Failure.** The loop bench judged the stability row at 100 nA, 10 uA and 100 uA only. With shunt currents of 100 nA,
150 nA, 300 nA, 1 uA, 3 uA, 10 uA, 30 uA and 100 uA against 20 pF, 250 pF, 10 nF and 450 nF, the circuit of 8ed358d
gave 36.6 degrees at tt (1 uA, 450 nF), 35.8 at ss_cold (300 nA, 450 nF) and 35.8 at ff_hot (1 uA, 250 pF), against
45 (`signoff sim signoff/jalrectune.toml limiter_loop --corner CORNER` with the new grid, schematic).

**Cause.** There were two. From storage to the shunt gate the gain fell from 12.4 at DC to 0.97 above about 100 Hz in
one step, a lag of up to 59 degrees between about 4 and 50 Hz. With 450 nF the storage pole lies near 1 to 2 Hz from
150 nA to 3 uA, so there the loop crossed over inside that lag with storage already integrating.

The ff_hot case at 250 pF was the clamp flag. Its operating point had `fn` resting at 0.92 V with `clamp` low, just
short of the flag's upper level, and the flag's inverter drew 179 nA from storage. `fn` follows the gate through
`xrep` with a gain of about 100 (by hand), so that inverter was a second shunt with the pole of `fn` in it, and the
loop crossed at 42.5 kHz. Transients from such operating points showed the state at rest, with the inverter taking
up to 0.5 uA at tt. On a slow ramp of the feed through the flag's levels into 20 pF (2.2 to 4.4 uA and back over
4 ms, with the 1 Mohm load) the flag rose at tt only when the shunt and the inverter together took about 2 uA, and at
ff_hot it toggled on its own with storage dips of 286 mV.

**Fix.** `xcz` (10 pF) and `xrz` put a shelf of 2 to 3 into the fall of the gain between about 5 and 30 Hz, which holds
the controller's lag to 41 to 48 degrees. `xrz` is a 5/20 pfet at zero drain bias whose gate comes from the 80/2 diode
`xpz` on a 1.5 nA copy of the bias. It reads 1.8, 1.5 and 2.4 Gohm at tt, ss_cold and ff_hot, and it follows the
OTA's gm. `xcz` sits over a met2 plate on `sense`. With its bottom-plate estimate (3%) to `vss` the gate's share of a
storage step fell from 0.97 to about 0.92 by hand, and the 20 pF charge peaked at 1.948 V at ss_cold. With the plate
on `sense` it peaks at 1.918 V.

The flag is now three stages. The first, on `fn`, is starved to 5 nA, so the current that `fn` steers while it rests
is at most 5 nA. The second is starved to about 60 nA, and the hysteresis switch `xfs` is driven from the first
stage's output, so the flag snaps over before the second stage conducts. The third drives `clamp` with 10 to 20 ns
edges. On the same ramp it now rises once and falls once at every corner, at 1.09 and 0.57 uA of shunt current at
tt, 2.16 and 1.07 uA at ss_cold and 0.67 and 0.34 uA at ff_hot, and storage moves by 3 to 26 mV at the edges.

The loop bench now runs the whole grid. Each operating point is solved with `fn` tied low and then again with it
released, because nodesets alone left the flag mid-level with the next stage's crowbar current taking the feed in
some cases, and a case that still ends mid-level fails the row. The onset bench's slow ramp runs at 10 mV/s instead
of 25 mV/s. The OTA now integrates onto `xcf` and `xcz` together, so it lags a ramp by about 100 ms, and at 25 mV/s
the ramp read 2.2 to 3.1 mV above the sweep in every sample. At 10 mV/s it reads 0.9 to 1.3 mV above.

**Attempts.** These ran on copies of the decks with the run folder's model header, outside the command. The figures
are the worst margin of the grid at tt, ss_cold and ff_hot.

| # | change | worst margin |
|---|---|---|
| 1 | ideal 1.47 Gohm and 15 pF from the gate to `sense` | 65.2, 61.4, 35.6 |
| 2 | as 1, flag inverter starved to 5 nA | 62.3, 61.4, 65.9 |
| 3 | ideal resistor from 0.35 to 6 Gohm with 5, 10 and 15 pF | with 10 pF at least 48.9 from 0.5 to 4 Gohm, best 57.4 at 2 Gohm |
| 4 | `xrz` as four 0.42/20 pfets on a 26/20 diode | 0.1 Gohm, since a 0.42 um pfet carries 7 to 32 times the current per square of a wide one, by corner |
| 5 | one 5/20 pfet on a 60/2 diode, 10 pF, the flag of attempt 2 | 57.8, 55.5, 59.3 |
| 6 | as 5 on an 80/2 diode | 57.9, 58.0, 56.4, but on the feed ramp the flag toggled, with storage dips to 1.68 V at tt and 1.42 V at ff_hot |
| 7 | as 6 with the three-stage flag, output stage 0.84/0.5 and 0.42/0.5 | on the ramp one rise and one fall, dips of 4 to 19 mV |
| 8 | as 7 with a 0.84/2 and 0.42/2 output stage and `xcz`'s plate on `sense` (the present design) | 58.9, 58.0, 57.7 |

In attempt 6 the starved inverter lifted `clamp` over a few microseconds, and the next stage's crowbar current in that
time pulled storage below the flag's lower level, so the flag fell and rose again every 20 to 30 us.

**Run.** The clean-clone CI on be22a94 reads 58.93, 58.00 and 57.73 degrees at tt, ss_cold and ff_hot, worst at 1 uA,
150 nA and 3 uA with 450 nF, with no case ending on a mid-level flag (bench limiter_loop, schematic). In the same run
the fast-charge peaks are 1.879, 1.918 and 1.844 V into 20 pF and 1.888, 1.902 and 1.839 V into 250 pF, the shunt
below onset at most 13.9, 7.0 and 15.6 nA, and the onset and clamp rows with 30 samples are met as before. The feed
ramp through the flag's levels ran outside the command, on a copy of the loop bench's circuit with an ideal current
feed, at every corner.
