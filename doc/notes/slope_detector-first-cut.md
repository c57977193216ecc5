# Slope detector, first cut

## Design

The detector measures the rise of `vstore` over each step and compares it with the rise of the step before. Four hold nodes do the sampling. Each is the top plate of a 14.8 pF MIM whose bottom plate sits on `vstore`, with a reset switch to `vss`. While the switch is on, the node is held at `vss`. When it opens, the node follows storage from then on, so two nodes released at different instants differ by exactly the storage change between those instants. A rise is therefore held as the difference between a start node and an end node, and the hold capacitors never see more than a few tens of millivolts. Two banks (A and B), each a start node and an end node, take turns. One bank holds the previous rise while the other samples the current one.

The start node is released on a copy of the falling clock edge delayed by an RC tap (36 ns at tt), and the end node on the rising edge. During the high phase a pfet preamplifier with resistor loads and output offset storage, a second resistor-loaded stage and a pfet-input StrongARM make two decisions:

1. Autozero with the positive gate on the previous start node and the negative gate on the current start node.
2. `grew`: both gates move to the end nodes. The change in the gate difference since autozero is (this rise) minus (previous rise), so the preamplifier's offset cancels.
3. `rise_ok`: the positive gate goes back to the previous start node. The change is now the current rise, less a 2.0 mV step coupled onto the negative gate by a 21 fF MIM at 1.45 V.

Each gate is grounded before it is connected to a hold node and is connected only while the preamplifier is fully on. The 100 fF or so of gate capacitance then takes the same fraction of every hold node's voltage, which only scales the rises. The previous bank is reset after the last decision, and the bank select flips on the falling clock edge. The decisions sit in set-reset latches and stay valid until the next high phase, well after the falling edge where the logic reads them.

| phase (from the rising edge, tt) | event |
|---|---|
| 0 ns | end node released, preamplifier on, autozero on |
| 10 ns | gates connected to the two start nodes |
| 80 ns | autozero off |
| 110 ns | gates move to the end nodes |
| 130 ns | `grew` decided |
| 145 ns | positive gate back to the previous start node, threshold step on |
| 165 ns | `rise_ok` decided |
| 180 ns | gates released, previous bank reset, preamplifier off |

## Results

All figures come from the schematic with estimated wire loads. The fast run feeds storage with a current into 250 pF and the 1 Mohm user load, climbing about 25 mV a step from 1.45 V. Each decision is judged against the rise actually simulated between the two release instants, so the 0.02 mV that the user load takes from each new rise is part of the test. The slow run holds storage at the corner's voltage between 1 kHz windows, and the standby draw is the average current of that copy. Every figure below is from `signoff sim signoff/jalrectune.toml slope_detector --corner CORNER` (and `slope_noise` for the noise).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| wrong decisions, fast mode (of 19) | 2 | 0 | 9 |
| smallest rise difference resolved | 101 uV | 87 uV | 118 uV |
| wrong decisions, slow mode (of 7) | 1 | 1 | 4 |
| droop of a held rise over 1 ms | 4.2 uV | 2.1 uV | 135 uV |
| start-sample delay | 36.2 ns | 47.3 ns | 27.1 ns |
| standby draw, 1 kHz | 17.6 nA (21.3 nW at 1.21 V) | 9.6 nA (10.6 nW at 1.11 V) | 1495 nA (2.7 uW at 1.81 V) |
| sampled noise, 3 sigma (estimate from .noise) | 743 uV | 879 uV | 7936 uV |

The wrong decisions at tt and ss_cold are all differences of about 0.1 mV, read with the wrong sign. The systematic error is therefore close to 0.1 mV, and its sign changes between the two banks and between the modes. At ff_hot the first stage has almost no gain (see below), and half the decisions are wrong.

## Problems met on the way

**Late compare taps reset the previous bank.** The RC taps are squared up by a long-channel inverter that first switched near 0.38 of storage, so a falling edge took twice as long as a rising one. The seven taps together took 280 ns to fall, longer than the 250 ns low phase. The reset of the previous bank, gated by the last tap, therefore fired at the next rising edge and wiped the rise it was holding. The compare taps are now cleared on the falling clock edge, and only the start tap times a falling edge.

**No headroom for pfet_01v8 inputs.** At ss_cold the pfet_01v8 threshold is about 0.98 V at 0.5 um length, which leaves nothing of a 1.1 V supply for the tail. The input pairs and the bias use pfet_01v8_lvt. Diode-connected nfet loads then put the output common mode above the input pair's source, so the loads are poly resistors, sized for an output near 0.25 V at 1.45 V storage.

**Autozero did not settle.** With diode loads boosted by a cross-coupled pair, the differential output time constant during autozero was 33 ns, because the offset-storage capacitors load the output to `vss`. The unsettled part appeared as a 1.5 mV offset after autozero. The resistor loads give 8 ns with 0.35 pF, and the autozero phase was lengthened to about 70 ns.

**Gate charge moved the held rises.** The first version equalized the two gates to each other before each connection. The equalized voltage swung by hundreds of millivolts with the preamplifier's turn-off kick and the threshold step, and the share that each hold node took was carried into the next comparison as an error of up to 0.6 mV. The gates are now grounded before every connection.

**Preamplifier turn-on kick.** The gates were first connected at the same instant as the preamplifier was enabled. The tail rising by 0.5 V coupled about 0.5 mV onto the current bank's start node, which then reappeared in the next step as an offset of the previous rise. The gates are now connected 10 ns after enable (tap0) and released before the preamplifier turns off.

**Latch kickback on floating nodes.** With the StrongARM driven straight from the offset-storage nodes, its kickback (220 mV of common mode on 0.35 pF) reversed a 1.5 mV input. A second resistor-loaded stage with 50 fF on each output now drives the latch, and the latch input pair is small.

**Latch memory through its loads.** The StrongARM always repeated its last decision in circuit, while the same latch alone was correct. The gating NANDs that capture the result have a floating stack node that holds the previous decision and kicks the next one towards it. Each latch output now sees a single inverter.

**Storage model.** A voltage source through 1 kohm refilled the detector's draw from the high phase during the next window, which added a decaying ramp to the measured rise. The fast bench now feeds storage with a current. The slow bench keeps the source, because the refill ends within a microsecond, long before the window opens.

## Open items

**The allowed error exceeds the signal.** Adjacent rises near the peak differ by about 0.1 mV, while the budget allows 0.15 mV of error. The fast run shows that this case holds in the first cut. The hold capacitors were raised from the budgeted 5 to 7 pF to 14.8 pF, which brings the kT/C of the four samples in each comparison down to 31 uV, but the systematic error of the comparison is still about 0.1 mV and the comparator chain is far noisier than the hold nodes. The fix is not finished.

**Comparator noise.** The sampled noise estimate is 743 uV at 3 sigma at tt, against the 150 uV limit. The first-stage gain is only 2.0 at 1.2 V, so the kT/C of the offset-storage capacitors (144 uV referred to the input) and the wideband noise of the drive into the latch (199 uV) are barely divided. A preamplifier with more gain and a band-limited output is needed, and its current is bounded by the draw in fast mode.

**Gain at 1.8 V.** At ff_hot the tail current and the resistor loads push the output common mode up to the input pair's source, and the first-stage gain falls to 0.5. The loads need a common-mode bias that does not scale with storage.

**Fast-mode draw.** The two stages draw about 35 uA for 180 ns of every 500 ns step, about 12 uA on average. That is close to the net harvest at -10 dBm and would slow the storage climb in the search run.

**Leakage at ff_hot.** The detector draws 1.5 uA at ff_hot between compares, mostly through the low-threshold pfets of the short delay cells and the tap inverters, and the held rise droops by 135 uV over 1 ms through the short-channel hold switches. Both need standard-threshold or longer devices, checked again at ss_cold for speed.

**Standby.** The typical standby draw is 21.3 nW at 1.21 V, just over the 20 nW allocation. About 8 nA is static leakage of the logic and the hold switches, and the rest is the switching charge of one compare (about 10 pC).

**Hold switches.** The hold switches are single short-channel nfets, not T-switches. The held nodes sit within tens of millivolts of `vss`, which is the reset rail, so the off switch sees only the storage change since release. A T-switch guard would have to follow the held voltage and needs a buffer. The droop stays under 5 uV over 1 ms at tt and ss_cold but not at ff_hot.

**Mismatch.** No mismatch run has been made. The offset of the second stage and of the latch is divided only by the first-stage gain.
