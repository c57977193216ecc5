# Shunt limiter, first cut

This note records the first cut. The present loop, its results and the record of attempts are in the note on the second cut.

## Design

The limiter keeps storage below 1.95 V. Four diode-connected pfet_01v8, each in its own well with bulk to source, divide `sense` by four. A five-transistor OTA with a pfet input pair compares the bottom tap with `vref` (0.4625 V) and drives the gate of a 40/0.5 nfet_01v8 shunt from `vstore` to `vss`. The OTA tail is a 1:1 copy of the 5 nA bench bias, so the block draws about 10 nA in standby.

At 0.46 V a pfet_01v8 diode carries only picoamps (about 60 pA at tt, 3 pA at ss_cold and 2 nA at ff_hot for 60/0.5), so the divider on its own has a time constant of milliseconds. We therefore put a 1 pF MIM across each diode. For anything faster than about 1 kHz the tap is a capacitive divider. The bottom capacitor is made 40 fF smaller than the others because the input pair and the bottom well load the tap by about that much. Without that correction the tap sat at 0.2356 of storage instead of 0.25 above 1 kHz, which moves the onset in a fast ramp from 1.85 V to about 1.96 V.

The flag is a replica nfet (0.42/0.5, about 1/95 of the shunt) on the OTA output, pulled up by a 5 nA copy of the bias and followed by a long-channel inverter. `clamp` rises when the shunt carries about 0.5 uA.

A rising-storage boost adds tail current only while storage climbs. A pfet diode charges a 0.5 pF MIM to `vss`, and a 12 times copy feeds the tail through a pfet gated by `half`, so it gives nothing in standby and little below about 1.4 V.

| port | use |
|---|---|
| vstore | storage, supply of the block and drain of the shunt |
| sense | top of the divider, tied to `vstore` at the top level |
| vref | bench reference, 0.4625 V through 10 kohm |
| ibias | 5 nA into the pin, sunk by a 2/4 diode nfet |
| clamp | high while the shunt carries more than about 0.5 uA |
| half | divider midpoint, about `vstore`/2, stiffened by the MIM chain |
| vss | ground and substrate |

## How the benches measure

The onset bench forces storage with a voltage source and meters the `vstore` pin apart from `sense`. Shunt current is the pin current less its value at 1.70 V, where the shunt is off and only the mirrored bias flows. The divider current never enters the figure. Idle currents come from a 20 us transient of two extra copies held at 1.2 V and at the corner voltage.

The loop bench breaks the loop at `sense` with a voltage source between `vstore` and `sense` and takes T = -v(vstore)/v(sense). Storage is fed by the rectifier stand-in (2.6 V behind a resistance chosen for 100 nA, 10 uA or 100 uA of shunt current) with the 1 Mohm user load. With an ideal current source in place of the stand-in the margins are worse. An exploratory run at tt, outside the sign-off command and with the earlier 0.5 pF speed-up capacitors, gave a worst case of 3.8 degrees (100 uA, 450 nF).

## Results (schematic)

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| onset_v, 3 sigma of 30 samples | 1.8335 to 1.8684 V | 1.8335 to 1.8686 V | 1.8333 to 1.8681 V | 1.80 to 1.90 V |
| clamp_v, mean + 3 sigma of 30 samples | 1.8756 V | 1.8754 V | 1.8767 V | 1.95 V |
| idle current at 1.2 V | 9.1 to 10.8 nA | 8.8 to 10.6 nA | 9.6 to 11.1 nA | 20 nA at ff_hot |
| standby power at 1.2 V | 10.9 to 12.9 nW | | | 35 nW at tt |
| phase_margin_deg, worst of 12 | 8.0 | 8.7 | 7.8 | 45 |
| peak_v_20p | 2.184 V | 2.274 V | 2.144 V | 1.95 V |
| peak_v_250p | 1.998 V | 2.105 V | 2.017 V | 1.95 V |
| droop_v after RF off | 0 V (from 0.42 V) | 0 V (from 0.59 V) | 0 V (from 1.66 V) | reported |

The onset and clamp rows come from `signoff sim signoff/jalrectune.toml limiter --corner CORNER --samples 30 -j 2`, the other figures from the nominal runs of `limiter_loop` and `limiter_transient` at each corner. Nominal idle current at 1.2 V is 9.9 nA at tt (11.9 nW) and 10.3 nA at ff_hot, and 13.7 nA at 1.8 V ff_hot. In the RF-off run storage never settles at the clamp before the feed is removed (it is already oscillating or held low), so the droop figure says little yet.

The onset sigma is 5.8 mV at storage (1.45 mV at the OTA input), within the 5 mV and 3 mV allocations for OTA and divider.

## Failures met

**Loop stability.** The first cut, with a 1 pF compensation capacitor straight at the OTA output and an ideal current source feeding storage, had 0 to 10 degrees in most of the twelve cases. The loop has two integrators whose poles both move a long way: the storage pole with capacitance (22,500 times) and with shunt current, and the OTA output pole. For any single set of compensation values the crossover of some case falls between them. Feeding storage from the rectifier stand-in instead of an ideal source damps the small-capacitor cases. A 9.3 Mohm res_high_po in series with the 1 pF lifts the small and medium cases to 60 to 100 degrees, but 10 nF and 450 nF at 10 uA and 100 uA stay between 8 and 35 degrees. A sweep of the series resistor and capacitor (0.93 to 93 Mohm, 0.2 to 5 pF) never raised the worst case above about 27 degrees, and the largest values are not practical. This is still open. The next step is a loop whose OTA bandwidth follows the shunt current, or a lower OTA gain with a fixed gate pole.

**Slew at onset.** With the 5 nA tail the OTA output moves about 5 mV/us into 1 pF, so a 20 pF storage rising at 0.6 V/us passes 1.95 V long before the shunt turns on. The rising-storage boost was added for this, but storage into 20 pF still peaks at 2.18 V and rings between 1.7 and 2.2 V for tens of microseconds. Part of the lag was the capacitive tap ratio, corrected above. This is still open.

**Gate held after a collapse.** When storage is pulled low while the shunt is on, the gate keeps its charge on the compensation capacitor and the OTA, which has no supply left, cannot discharge it. The shunt then holds storage near 0 V against a 100 uA feed. The RF-off run ends in this state, so droop_v is 0 V. A gate discharge path that works with storage near zero is needed.
