# Limiter loop: margin with storage unloaded

**Failure.** The stability row names no load on storage, but the loop bench ran its grid only with a 1 Mohm user
load. With storage unloaded and fed by the rectifier's stand-in alone, the circuit of be22a94 read 45.54, 43.34 and
49.75 degrees at tt, ss_cold and ff_hot, each at 100 nA into 450 nF, against 45 (`signoff sim
signoff/jalrectune.toml limiter_loop --corner CORNER` on 14ab9a1, schematic). The loaded cases read 58.9, 58.0 and
57.7 degrees.

**Cause.** At 100 nA into 450 nF the loop crosses over near 4 Hz. The shelf that `xcz` (10 pF) and `xrz` (1.5 Gohm at
ss_cold) put into the fall of the gain from storage to the gate began near 10 Hz, so at the crossover the controller
still lagged by about 48 degrees, its peak, near 3 Hz (from an AC run outside the command of the gate against `sense`
at that operating point). The 1 Mohm load, with the 380 kohm stand-in that it needs at 100 nA, put a pole near 1.3 Hz
on storage that lifted the phase at the crossover by about 16 degrees (59.68 against 43.34 at ss_cold, same run).
Unloaded, storage is a pure integrator there.

**Fix (ee5be00).** `xcz` goes to 15 pF (87 by 87 um; its bottom-plate estimate on `sense` to 650 fF) and `xbz` to
1.5/20, so the bias of `xrz` falls from 1.5 to 1.1 nA and `xrz` reads 2.4, 2.0 and 3.2 Gohm at tt, ss_cold and ff_hot.
The shelf lies between about 3 and 20 Hz, and at 100 nA the controller's lag peaks at 39.4, 42.0 and 40.3 degrees
(45.5, 48.1 and 41.5 before). The OTA, divider, shunt and flag are unchanged. The bench keeps both grids, unloaded and
with 1 Mohm.

**Attempts.** Worst margin of both grids at tt, ss_cold and ff_hot (`signoff sim` on copies of the repository with
the change).

| # | change | worst margin |
|---|---|---|
| 1 | `xbz` 1/20 (0.75 nA), `xcz` 10 pF | 47.06, 46.87, 47.54, all at 1 uA into 450 nF |
| 2 | `xrz` 2.5/20 | 46.01, 44.28, 49.80 |
| 3 | `xcz` 15 pF | 49.95, 48.20, 52.87 |
| 4 | `xcz` 20 pF (100 by 100 um) | 53.58, 52.13, 55.69 |
| 5 | `xcz` 12.5 pF, `xbz` 1.5/20 | 51.47, 49.67, 52.25 |
| 6 | `xcz` 15 pF, `xbz` 1.5/20 (kept) | 53.08, 52.40, 52.54 |

Moving the shelf down alone (1) trades the 100 nA case for the 1 uA case, whose crossover near 20 Hz then lies above
it; a wider shelf (more `xcz`) serves both. The second attempt changed the margin by about one degree, less than its
halved width should give.

**Run.** The clean-clone CI on ee5be00 reads 53.08, 52.40 and 52.54 degrees at tt, ss_cold and ff_hot, worst at
1 uA, 100 nA and 1 uA into 450 nF with storage unloaded; with the 1 Mohm load the worst are 56.51, 56.78 and 55.46
(bench limiter_loop, schematic). The OTA now integrates onto 20 pF, so on the onset bench's 10 mV/s ramp it reads
1.0 to 1.7 mV above the sweep (0.76 to 1.25 before). A feed ramp through the flag's levels into 20 pF (2.2 to 4.4 uA
and back over 4 ms, 1 Mohm load), run outside the command on the loop bench's circuit, gives one rise and one fall
at each corner, with storage moving by at most 10, 5 and 19 mV at the edges at tt, ss_cold and ff_hot.
