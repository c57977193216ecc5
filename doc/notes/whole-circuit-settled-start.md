# Whole circuit: starting the search run from a settled state

The first whole-circuit run started from `uic` with only storage and the rectifier's stage nodes given, and every
capacitor between storage and an internal node charged from storage at once. The search bench now settles the whole
circuit first, in a run with RF off and storage held at the 1.45 V precharge, and writes every node voltage at its end
with `wrnodev`. The run proper starts from those voltages, with storage on its 250 pF, RF switched on at zero and the
first falling clock edge 0.25 us later. A check in between starts from the same state with RF off and prints the
storage change over 0.25 us (`storage_change_rf_off_mv`).

Three things went wrong on the way.

**Hold nodes that floated through the settling run.** With the clock held low for the whole settling run, the
detector's hold nodes floated for tens of microseconds and leaked up to several hundred millivolts. Their first reset
in the run proper then took about 35 pC from storage, 140 mV in 50 ns. The clock now runs for the last six periods of
the settling run, and the run ends just before a rising edge, where the run proper begins.

**Clamp flag high after settling.** After a 20 us settling run the limiter's `clamp` was high at 1.45 V, so the logic
held its code through the whole run. The limiter's 5 nA bias mirror starts from zero in the settling run and takes
about 20 us to settle, and until it does the flag's pull-up is off. The settling run is now 60 us long, with a 5 ns
maximum step.

**A clocked load on storage.** The check with the clock running shows what the macro draws in fast mode: at tt with
storage held at 1.45 V, the settling run's last two periods took 9.85 uA, of which 1.45 uA is the 1 Mohm load. Metered
block by block in a copy of the top level, the monitor took 5.97 uA and the detector most of the rest. The monitor's
draw belongs to its own open item.

Results at tt, schematic, from `signoff sim signoff/jalrectune.toml search --corner tt`: storage moves by -8.0 mV over
the 0.25 us check, and the twelve steps take 22 minutes of CPU with KLU and a 20 ps step. A 25 ps step was tried on
the rectifier and bank at -10 dBm and 1.6 V: the storage current at codes 23, 24 and 25 moved by less than 0.4%, but
the difference between codes 23 and 24 moved from 0.127 to 0.087 uA, so the runs keep 20 ps.

## The limiter's gate at ff_hot

**Failure.** In the search run at ff_hot the code held its start code 43 for all twelve steps. The limiter's shunt gate
left the settling run near 0.50 V and stayed there, so the shunt took the harvest and every rise was under 0.26 mV,
below `rise_ok`. At tt and ss_cold the gate left the settling run at 0.07 and 0 V. The OTA moves the gate at about
0.1 mV/us through its 0.57 nA tail, so the 60 us from `uic` cannot bring it down from where the first microseconds
leave it.

**Trial.** The settling run was given the divider's levels below onset and a gate at 0 V as initial conditions. That made
it worse: at tt the gate left the settling run near 0.65 V and storage fell from 1.45 to 0.93 V during the steps, and at
ff_hot to 1.13 V (`signoff sim signoff/jalrectune.toml search --corner tt` and `--corner ff_hot`). The trial was
dropped. A settling run that lets the limiter reach its state below onset, as a climb from zero does, is still open.
