# jalrectune

jalrectune is an 868 MHz RF energy-harvester macro in SKY130 for a battery-free wake-up radio tag. A high-Q loop
antenna drives a five-stage cross-connected differential rectifier that charges the storage node `vstore`, which is
also the macro's only supply. A 6-bit switched-MIM bank across the RF port keeps the antenna and rectifier at
resonance. The bank code is set by a search that compares the rise of storage over successive clock steps and reverses
direction when the rise falls. A storage monitor holds the search in reset until storage is high enough to run it, and
a shunt limiter keeps storage below 1.95 V.

```
            rf_p  +-------------+         +-------------+
 antenna ---------+ bank 6 bit  +---------+ rectifier   +------+----------------- vstore
 V_A, 10 ohm,     | 63 units    |         | 5 stages    |      |     |      |
 73 nH      rf_n  +------^------+         +-------------+      |     |      |
 ----------------------- | bank code                     +-----+--+  |  +---+-----+
                   +-----+-----+                         | slope  |  |  | limiter |
     start_code -->| code mux  |<-- ready                | detect |  |  | OTA and |
                   +-----^-----+                         +--+--+--+  |  | shunt   |
                         | code[5:0]           grew, rise_ok |  |     |  +----+----+
                   +-----+-----+<-------------------------------+     |       | clamp
     clk --------->| search    |<-------------------------------------)-------+
                   | logic     |<--- ready --+                        |
                   +-----------+             |                        |
                                   +---------+---------+              |
     vref, ibias, opt_hi --------->| storage monitor   |<-------------+
                                   +-------------------+
```

From storage precharged above about 0.7 V the macro harvests at every corner, and its search settles within two
codes in six steps at tt and ss_cold. Three things limit it today. It cannot start from empty storage, because the
cold-start rail that drives the bank below about 0.6 V is not built yet, so a user must precharge storage. Its slope
detector has no autozero: on a real die the comparator's offset (tens of millivolts against signals of 0.15 to
2.2 mV) would fix every decision, and even without mismatch its offset at ff_hot turns three falls into growth, so the
search there does not settle within ten steps. And a feed that steps to 100 uA within 20 us lifts storage past
1.95 V before the limiter follows. Each stands in `signoff/pending` with its figures; the third-cut detector that was
tried is in the note on it.

## Results

Every figure is from the schematic (hand-written SPICE with estimated wire loads) in ngspice 45 on the kit's models.
None is from an extracted layout, and the envelope model is not built yet. "CI" is the clean-clone `.ci/run` on
ee5be00, whose folders under `build/signoff/` keep each bench's decks and logs; the bench is named in the row, and
`signoff sim signoff/jalrectune.toml BENCH --corner CORNER` runs it alone. Rows marked "own" are the project's own;
the others are the specification's.

| row | limit | tt | ss_cold | ff_hot | source | run | state |
|---|---|---|---|---|---|---|---|
| harvest | >= 1.2 uA | 6.117 | 5.596 | 6.922 | schematic | CI, harvest | met |
| main_typical | >= 1.2 uA | 6.117 | - | - | schematic | CI, harvest | met |
| pce | >= 15 % | 18.9 | 18.01 | 20.11 | schematic | CI, pce | met |
| tuning_low_end | >= 2 codes | 16 | 8 | 30 | schematic | CI, tuning_range | met |
| tuning_high_end | >= 2 codes | 29 | 41 | 13 | schematic | CI, tuning_range | met |
| search | <= 10 steps | 6 | 6 | 13 | schematic | CI, search | unmet, pending |
| whole_typical | <= 10 steps | 6 | - | - | schematic | CI, search | met |
| startup_release | >= 1 | 0 | 0 | 0 | schematic | CI, startup | unmet, pending |
| startup_quiet | <= 0 steps | 0 | 0 | 0 | schematic | CI, startup | met |
| monitor_rise_1v4 | -50 to 50 mV, 3sigma of 30 samples | -19.46 to 1.094 | -15.02 to 5.62 | -24.58 to -3.953 | schematic | CI, monitor | met |
| monitor_fall_1v1 | -50 to 50 mV, 3sigma of 30 samples | -11.01 to 5.813 | -7.46 to 9.027 | -14.84 to 2.305 | schematic | CI, monitor | met |
| monitor_rise_1v7 | -50 to 50 mV, 3sigma of 30 samples | -23.72 to 0.8572 | -18.5 to 6.234 | -29.68 to -5.358 | schematic | CI, monitor | met |
| monitor_fall_1v3 | -50 to 50 mV, 3sigma of 30 samples | -17.19 to 2.355 | -12.75 to 6.55 | -21.66 to -2.076 | schematic | CI, monitor | met |
| limiter_onset | 1.8 to 1.9 V, 3sigma of 30 samples | 1.834 to 1.869 | 1.833 to 1.867 | 1.845 to 1.88 | schematic | CI, limiter | met |
| limiter_clamp | <= 1.95 V, 3sigma of 30 samples | 1.861 to 1.895 | 1.828 to 1.921 | 1.879 to 1.914 | schematic | CI, limiter | met |
| limiter_stability | >= 45 deg, worst over 100 nA to 100 uA and 20 pF to 450 nF, storage unloaded and under 1 Mohm | 53.08 | 52.4 | 52.54 | schematic | CI, limiter_loop | met |
| standby_power | <= 100 nW | 22.39 | - | - | schematic | CI, standby | met |
| model_agreement | <= 10 % | - | - | - | no figure | CI, model | no figure, pending |
| logic_bench | <= 0 | - | - | - | no figure | CI, logic_bench | no figure, pending |
| logic_reset | <= 0 | - | - | - | no figure | CI, logic_reset | no figure, pending |
| logic_routed | <= 0 | - | - | - | no figure | CI, logic_flow | no figure, pending |
| logic_setup_slow | >= 0 ns | - | - | - | no figure | CI, logic_flow | no figure, pending |
| logic_hold_slow | >= 0 ns | - | - | - | no figure | CI, logic_flow | no figure, pending |
| logic_setup_fast | >= 0 ns | - | - | - | no figure | CI, logic_flow | no figure, pending |
| logic_hold_fast | >= 0 ns | - | - | - | no figure | CI, logic_flow | no figure, pending |
| logic_leakage | printed | - | - | - | no figure | CI, logic_flow | no figure, stretch |
| reverse_leakage | <= 2 nA | 2.092 | 0.5069 | 8.403 | schematic | CI, leakage | unmet, stretch |
| low_power | >= 1 uA | 1.221 | - | - | schematic | CI, low_power | met, stretch |
| limiter_fast_charge_20p (own) | <= 1.95 V | 1.878 | 1.915 | 1.838 | schematic | CI, limiter_transient | met |
| limiter_fast_charge_250p (own) | <= 1.95 V | 1.888 | 1.902 | 1.838 | schematic | CI, limiter_transient | met |
| limiter_below_onset (own) | <= 50 nA | 14.06 | 7.293 | 15.65 | schematic | CI, limiter_transient | met |
| limiter_feed_step (own) | <= 1.95 V | 2.185 | 2.158 | 2.295 | schematic | CI, limiter_transient | unmet, pending |
| limiter_sweep_vs_ramp (own) | <= 3 mV, every one of 30 samples | 1.167 to 1.478 | 1.3 to 65.8 | 1.001 to 1.244 | schematic | CI, limiter | unmet, pending |
| monitor_ramp_one_release (own) | 1 to 1 | 1 | 1 | 1 | schematic | CI, monitor_ramp | met |
| monitor_ramp_no_early_release (own) | <= 0 | 0 | 0 | 0 | schematic | CI, monitor_ramp | met |
| monitor_draw (own) | <= 1 uA | 0.5948 | 0.6501 | 0.5815 | schematic | CI, monitor_draw | met |
| monitor_draw_before_release (own) | <= 0.1 uA | 0.00201 | 0.0003091 | 0.01384 | schematic | CI, monitor_draw | met |
| monitor_idle_before_release (own) | <= 20 mV | -1.823e-05 | 0.001688 | 2.912e-06 | schematic | CI, monitor_draw | met |
| monitor_window_charge (own) | <= 12 fC | 0.3115 | 0.2871 | 1.145 | schematic | CI, monitor_draw | met |
| carry_apparent_rise (own) | <= 50 uV | 118.2 | 56.78 | 18.99 | schematic | CI, carry | unmet, pending |
| startup_no_early_release (own) | <= 0 | 0 | 0 | 0 | schematic | CI, startup | met |
| slope_decisions (own) | <= 0 | 3 | 2 | 6 | schematic | CI, slope_detector | unmet, pending |
| slope_droop (own) | <= 100 uV | 44.63 | 63.68 | 936.7 | schematic | CI, slope_slow | unmet, pending |
| slope_noise (own) | <= 150 uV | 1.44e+04 | 1.44e+04 | 1.439e+04 | schematic, included by the deck | CI, slope_noise | unmet, pending |
| slope_noise_rise_ok (own) | <= 150 uV | 6002 | 6002 | 6003 | schematic, included by the deck | CI, slope_noise | unmet, pending |
| slope_offset (own) | -50 to 50 uV, 3sigma of 30 samples | -2211 to 2991 | - | - | schematic | CI, slope_offset | unmet, pending |
| slope_offset_systematic (own) | -50 to 50 uV | -155 | 18.75 | -1000 | schematic | CI, slope_offset | unmet, pending |
| slope_climb_error (own) | <= 100 uV | 298.5 | 70 | 1000 | schematic | CI, slope_offset | unmet, pending |
| slope_climb_error_mismatch (own) | <= 100 uV, every one of 30 samples | 128.5 to 1000 | - | - | schematic | CI, slope_offset | unmet, pending |
| slope_draw (own) | <= 1 uA | 2.219 | 2.314 | 2.317 | schematic | CI, slope_detector | unmet, pending |
| slope_start_delay (own) | >= 25 ns | 30.81 | 37.32 | 24.91 | schematic | CI, slope_detector | unmet, pending |
| slope_ready_capacitance (own) | <= 1 pF | 34.51 | 37.37 | 30.97 | schematic | CI, slope_ready | unmet, pending |

The state is the one the sign-off run gave the row; "pending" rows stand in `signoff/pending` with their reasons, and
"stretch" rows gate nothing. Mismatch rows give the range of 3 sigma about the mean, or of every sample where each
must hold; the flip-point bench (slope_offset) prints a flip point beyond its 400 uV ladder as 1000 uV. The
slope_noise figures add to the hold nodes' `.noise` the share network's kT/C and a hand estimate of the StrongARM's
first phase (2 mV rms at its input), as the bench's comments give them. The stability figure is the worst of 64 cases
(100 nA, 150 nA, 300 nA, 1, 3, 10, 30 and 100 uA of shunt current against 20 pF, 250 pF, 10 nF and 450 nF, each with
storage unloaded and under a 1 Mohm load), and it falls with storage unloaded and 450 nF at every corner (1 uA at tt,
100 nA at ss_cold, 1 uA at ff_hot); under the load the worst are 56.51, 56.78 and 55.46 degrees. The clamp's range at
ss_cold takes in two samples whose DC sweep reached its first point only through ngspice's transient fallback and read
the clamp 66 mV high and 15 mV low against a slow ramp (limiter_sweep_vs_ramp). A search that has not settled within
the twelve steps it runs reads 13. The table was written by
`python3 -m jalrectune.results build/signoff/jalrectune CI` from that run's figures and the states its report gives,
and pasted in.

## Getting started

Two commands set the project up on a machine with the tools installed (ngspice 45, Verilator, the kit under
`$PDK_ROOT`): the first builds the search logic for ngspice's d_cosim, the second runs the tests.

```
make cosim
make test
```

The main job is a whole-circuit search run: the antenna, every analog block as transistors and the search logic
through d_cosim, started five codes off resonance.

```
make search SPEED=fast PAV=-10 START=+5 CORNER=tt
```

It finds the best static code by transistor runs, settles the whole circuit with RF off at the 1.45 V precharge, and
runs twelve steps of 500 ns from there. It prints, for each step, the code, the rise over the detector's own window
(start sample to rising clock edge), the change over the whole step, the start sample's delay, storage, the macro's
current and the limiter's shunt gate. A run takes about 30 minutes of one core with few runs beside it (CI on
be22a94) and about 70 with eight or more (CI on 145dda1). `ERROR=+0.25` adds that many mV of rise difference to every
`grew` decision through a bench charge step on the detector's sum node, and `python -m jalrectune.inject --corner tt`
checks that step against the detector's own bench.

`make sweep CORNER=ss TEMP=0 PAV=-15` prints the storage current at 1.2 V for every code, with the difference between
adjacent codes, and `python -m jalrectune.gmid --dev nfet_01v8_lvt --L 0.15` prints the gm/ID and delay tables that
sized the devices. Outside the sign-off command, `make sweep` and `make search` take the resistors and capacitors of
the sign-off corner with the same process (ss with both high, ff with both low). `make fit`, `make charge` and
`make datasheet` belong to the model and stop with a message until it is built.

## Ports

| port | direction | description |
|---|---|---|
| rf_p, rf_n | input | antenna terminals, differential |
| vstore | supply | storage node and supply of every block, 0 to 1.95 V |
| vss | ground | substrate and ground |
| clk | input | bench clock, 2 MHz to acquire and 1 kHz to track, swinging 0 to `vstore` |
| vref | input | bench reference, 0.4625 V, through 10 kohm |
| ibias | input | bench bias, 5 nA into the macro |
| opt_hi | input | threshold option, 0 for 1.1/1.4 V and 1 for 1.3/1.7 V |
| sc0 to sc5 | trim links | `start_code`, held on the bank while `ready` is low (from power-on, and again after a monitor reset) and until the first falling clock edge that finds it high; the die's resonance code at -10 dBm within three codes, tied to `vstore` or `vss` |
| c0 to c5 | output | present bank code |
| ready | output | monitor release, high while the logic runs |

## Modes

The mode is only the clock rate. At 2 MHz (fast mode) the search acquires: a step is one clock period, the code
changes on the falling edge, the detector takes the start of the rise 25 to 42 ns later and the end on the rising
edge, and the logic keeps its direction while the rise grows and reverses it when the rise falls. At 1 kHz (slow mode)
it tracks with the same steps. The code holds while `rise_ok` is low (RF off, or too little power to resolve a rise)
and while the limiter's `clamp` flag is high.

`opt_hi` selects the monitor's thresholds. With `opt_hi` low the monitor raises `ready` when storage passes 1.4 V and
drops it below 1.1 V; with `opt_hi` high at 1.7 V and 1.3 V. Below its power-on trip (about 0.9 V) the monitor holds
`ready` low whatever its comparator says, and its clocked divider stays idle. While `ready` is high it decides once
in 16 clock periods, so that it draws under 1 uA in fast mode. The limiter works in continuous time and starts to
conduct at 1.80 to 1.90 V. Its `clamp` flag rises at about 1.1 uA of shunt current and falls at about 0.57 uA (tt).

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off. It runs the
benches of `signoff/jalrectune.toml` at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.1 V and 0 C, ff_hot at
1.8 V and 70 C), with 30 fixed-seed mismatch samples where matching matters, and holds each figure to the locked
limits in `signoff/jalrectune.limits.toml`. Only `SIGNOFF PASS`, its last line, is signed off; until then it ends with
`SIGNOFF OPEN`, and every open item stands in `signoff/pending`, which CI prints. CI (`.ci/run`) builds the logic,
runs `make test`, then `signoff run` on every configuration in `signoff/`, prints the wall and CPU time of each, and
fails on `SIGNOFF FAIL`. On an 8-core machine the clean-clone CI on f092239 took 85.7 minutes of wall time, and its
sign-off run 84.8 minutes and 666.0 minutes of user CPU (the same circuits on ee5be00 took 67.2, 66.6 and 520.5 on an
earlier machine of the same kind), over the 60 minutes and 400 minutes of CPU that the architecture's Simulation cost
section aims at; the run-cost row of `signoff/pending` says why.
`signoff/rectifier.limits.toml` and `signoff/bank_unit.limits.toml` are the locked rows of the drawn blocks, whose
configurations come with the layout.

## Repository

| folder | contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block, and the top level `jalrectune.sp` |
| rtl/ | the search logic in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice decks of the sign-off configuration |
| jalrectune/ | Python: command benches, measurements, `gmid`, `sweep`, `search`, `inject` and `results` (the table above) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; `tests/cases/` holds the test inputs written here |
| doc/ | the design review table and a note on each design failure |
