# Slope detector, third cut

The third cut was built and is not in the macro. It decides correctly at the typical corner with storage near
1.45 V, to within about 0.15 mV of rise difference, but it fails at the slow and fast corners and at low storage,
and it draws about 9.5 uA, more than the harvest five codes off. A whole-circuit run with it would lose storage in
every step, so the macro keeps the second cut, whose figures stand in the pending list. The third cut's circuit and
benches are kept in the project's history (commit fdaa010). This note gives its design, its figures, each attempt,
and the two limits that the work ran into, so that the next cut starts from them.

## Design

We keep the hold nodes of the second cut, one pair for each bank, and drop the copies. Each hold node is a 70 x 70 um
MIM (9.84 pF at tt) from storage to a node that a reset chain holds at `vss`, so a start node released by the start
tap and an end node released on the rising edge hold one rise. The names `a2s`, `a2e`, `b2s` and `b2e` are kept
because the carry bench reads them.

The rise difference is formed by charge, not by gain. Each bank has a plate, a node joined to one of its hold nodes
through nfet switches and coupled to the summing node `sum` by a 3 x 3 um MIM. When the bank toggles to the bank that
took the new rise, its plate moves from the end node to the start node, and the other plate moves from the start node
of the previous rise to its end node. The charge that reaches `sum` is then proportional to this rise less the
previous one, through one and the same node, so no gain difference between the rises enters it. Because only the
final voltage of a plate counts and each plate ends on a 9.84 pF node, the switches' own charge is taken up there.

`sum` is the virtual ground of a charge amplifier: a pmos common source on storage with a sampled nmos sink and a
1 x 1 um feedback MIM. Its input follows storage as the hold nodes do, so a climbing storage moves no charge onto the
plates. A second charge amplifier follows through a 2 x 2 um MIM, and each decision is an inverter latch behind a
3 x 3 um MIM. Every stage is shorted, input to output, before the compare, and the stages are released in turn, so
the charge that one release leaves is taken up by the next stage while it is still shorted.

`rise_ok` uses the same chain. After `grew` is latched, the old plate goes back to its start node, which leaves this
rise alone on `sum`, and both plates are kicked down by two 1.8 x 1.8 um MIMs from `tap6_bar`. The kick follows
storage: the threshold is 2 x C(kick) x V / C(hold), about 2 mV of rise at 1.45 V.

Before `ready` the reset chains and the amplifiers are off, so the hold nodes and `sum` float with storage.

| port | direction | description |
|---|---|---|
| vstore | supply | storage |
| clk | input | bench clock, 0 to storage |
| ready | input | high while the logic runs; the monitor drives it |
| grew | output | this rise exceeds the previous one; valid from tap5 to the next rising edge |
| rise_ok | output | this rise exceeds about 2 mV; valid from the end of run to the next run |
| vss | ground | |

## Timing

The phases come from RC taps on poly lines from the clock. Tap4 and tap5 are read by fast inverters, since tap4
clocks the bank and tap5 closes the `grew` latch, whose hold switch passes a mid-level input.

| instant after the rising edge (tt, 1.45 V) | event |
|---|---|
| 0 | end nodes released, `run` rises, bias on, all stages shorted |
| about 20 ns (tap1) | the shared sink gate is sampled |
| about 31 ns (tap2) | first stage released |
| about 49 ns (tap3) | second stage released |
| about 73 ns (tap4) | latch inputs released, bank toggles, plates move |
| about 101 ns (tap5) | `grew` latched |
| about 124 ns (tap6) | ok: old plate back to its start node, kick |
| about 150 ns (tap7) | `run` falls, `rise_ok` latched, stages off |

At ss_cold the taps are about 1.6 times later and the stages slower, and the run ends after the falling edge.

### Sample instants

The start sample is the instant at which `tap` falls through the threshold of the bottom switch of a start reset
chain, about 0.45 V, after the falling clock edge (node `xdut.xdet.tap`). The end sample is the instant at which
`clk_bar` falls through half of storage after the rising edge (node `xdut.xdet.clk_bar`). The benches take each rise
between these two instants, and the search record should take the same ones.

## Results

All figures are from the schematic with estimated wire loads, on commit fdaa010.
The noise figures are estimates from .noise, since devices are silent in transient.

| figure | tt | ss_cold | ff_hot | limit | run |
|---|---|---|---|---|---|
| MOSFETs | 99 | | | 100 | count of the netlist |
| wrong decisions of 52, fast sequence and climb | 22 | 31 | 14 | 0 | `signoff sim signoff/jalrectune.toml slope_detector --corner CORNER` |
| draw in fast mode, storage held at 1.45 V | 9.55 uA | 9.18 uA | 12.57 uA | 1.0 uA | as above |
| earliest start sample after the falling edge | 33.2 ns | 42.4 ns | 26.7 ns | at least 25 ns | as above |
| run end after the rising edge | 214 ns | 255 ns | 154 ns | before 250 ns | as above |
| flip point of grew, steady climb of 10 mV a step, mean of the banks | 38 uV | 554 uV | beyond 400 uV | within 50 uV | `signoff sim signoff/jalrectune.toml slope_offset --corner CORNER` (`--samples 0` at ss_cold and ff_hot) |
| largest flip point of either bank on that climb (finding 16) | 39 uV | beyond 400 uV | beyond 400 uV | at most 100 uV | as above |
| the same, 30 mismatch samples | -1938 to 2319 uV (3 sigma) | | | within 50 uV | as above at tt, with its 30 samples |
| sampled noise of grew, 3 sigma | 223 uV | 197 uV | 300 uV | 150 uV | `signoff sim signoff/jalrectune.toml slope_noise --corner CORNER` |
| sampled noise of rise_ok, 3 sigma | 208 uV | 183 uV | 287 uV | 150 uV | as above |
| capacitance seen by storage before ready | 1.15 pF | 1.04 pF | 2.52 pF | 1 pF | `signoff sim signoff/jalrectune.toml slope_ready --corner CORNER` |
| droop of a held rise over 1 ms, slow mode | 1786 uV | 977 uV | no value | 100 uV | `signoff sim signoff/jalrectune.toml slope_slow --corner CORNER` |
| wrong decisions of 7 in slow mode | 4 | 3 | 6 | | as above |

A flip point beyond the bench's ladder of plus and minus 400 uV is printed as 1000 uV of its sign. In 20 of the 30
mismatch samples at least one bank read the whole ladder one way, so the autozero leaves offsets of several hundred
microvolts: about a hundredth of the second cut's 60 mV, and ten to forty times the budget.

In the noise estimate the hold nodes give 19 uV rms each at tt, the two amplifier stages about 3 uV of rise
difference in the 30 ns window of `grew`, and the latch's first phase, by hand (2 kT/C on its 22 fF input, through a
chain gain of 8.9), 64 uV. The latch term dominates because the chain gain is low.

## Finding 12 injection on this cut

A 1 x 1 um MIM from a bench source onto `plate_a`, stepped by 0.933 V between the plate move and the `grew` decision,
moved the flip point by -605 and +590 uV instead of 250 uV at tt (the injection bench of commit fdaa010). The step
ramped at 0.16 V/ns, which lifted the plate by a few millivolts through its switches. The injection that the search
bench uses now is made for the second cut and is described in the design review table.

## Attempts

**Single-ended inverter chain.** Three autozeroed lvt inverters behind the plates, released in turn. The stages
settled too slowly for the high phase, and storage climbing during the decision moved the input and the inverter's
trip point by different amounts (the input follows storage almost fully, the trip point by about 0.44), which gave
about 0.4 mV of error for 1 mV of climb. Prototype runs at tt, outside the benches.

**pmos common source with a sampled sink, open loop.** The input then follows storage as the trip point does, but the
release of the input switch left 9 to 16 mV on the small summing node, and the open-loop stage took 25 ns or more to
settle the resulting output step. Prototype runs at tt.

**Charge amplifiers.** The same stage with a feedback MIM, twice, which settles in closed loop. With parasitic
feedback only, the gain was high but the second stage ramped for more than 50 ns after its release. With 1 x 1 um
MIMs the chain gain is about 9 and each stage settles within about 20 ns at tt, 1.45 V. This is the cut as it stands.

**Bias and sampled sink.** A long pfet source into an lvt diode, sampled onto the sink gates. With a long source the
bias rose too slowly after the rising edge; with L = 2 um it rises within 10 ns but sets about 7 uA in each stage,
which is the draw above. Sampling through an nfet left the sink gate 50 to 90 mV short of the bias below about
1.3 V of storage; a pfet beside it, wide sinks and a header on the stages were tried and made 1.45 V worse, so they
are not in.

**Latch timing.** `grew` was at first latched by an nfet hold switch on a slow tap, which could not pass the latch's
mid-level input before ok moved the plates. Tap5 now has a fast reader and a NAND, and ok comes from tap6. `rise_ok`
then read correctly at tt.

**Bank toggle.** With a slow reader on the tap that clocks the bank, both halves of the bank latch were open together
for a moment and the bank toggled twice. Tap4 has a fast reader.

## Failures met

| failure | cause | fix | run |
|---|---|---|---|
| hold nodes never reset | three 0.42 um switches in series against 9.84 pF | 4 um switches | scratch run at tt |
| the grew latch held nothing | its output inverter was wired backwards, so both inverters drove one node | rewired | scratch run at tt |
| ok pulsed in the low phase | tap5 emptied faster than tap4 after the falling edge | ok ends with run | scratch run at tt |
| bias node kicked to -0.4 V at the rising edge | gate charge of the switched bias source | recovers within 5 ns with L = 2 um | scratch run at tt |
| sink gate dropped 85 mV at its sampling | charge of the take switch on a 1 fF gate | 3 x 3 um MIM on the sink gate | scratch run at tt |

## Open items

The rows that this cut misses, and why:

- Draw: each stage carries about 7 uA during a run of 150 ns or more. The chain needs a gain of about 10 and must
  settle twice within the high phase at ss_cold, and at the currents that meet 1.0 uA it takes several times longer.
- Offset and decisions away from tt at 1.45 V: the chain gain of about 9 leaves the latch's release charge and the
  last stage's settling at a few hundred microvolts of rise difference, with a sign and size that move with storage
  and corner. Below about 1.3 V the switches that short the stages conduct too little to settle them in time.
- Noise: the latch's first phase through a chain gain of 9. A gain of 30 before the latch would bring the estimate
  near 150 uV, at the cost in draw and settling above.
- Droop and slow mode: the held rise moves by about 1.8 mV over 1 ms at tt and the nodes are not reset at ff_hot
  in the slow run, which is not traced yet.
- Timing at ss_cold: the run ends about 255 ns after the rising edge, after the falling edge.
- Capacitance before ready: 1.04 to 2.52 pF, from the clocked logic that keeps switching before ready.

Before `ready` the detector draws little, but at `ready` the first reset returns four 9.84 pF hold nodes from storage
to `vss`, about 56 pC at 1.4 V. On the start-up bench's 20 pF that would take storage to about 0.5 V. This follows
from any hold node that floats with storage before `ready`, and the start-up plan should count it.

## Two limits of the plan

**Noise against draw.** With four hold samples in each decision the hold nodes alone take 2 sqrt(kT/C) of rise
difference, 41 uV rms at 10 pF, so the rest of the 150 uV row (50 uV rms) leaves about 29 uV rms for the
amplifier. An integrating pair's input noise is about sqrt(4 kT gamma / (gm T)), which at 12 uV rms on the share
nodes (29 uV of rise difference through the sharing ratio of 0.42) needs gm T of about 1.2e-10 s S. In weak
inversion (gm/ID of 25) the pair's tail then carries 2 ID T, about 9 pC a decision, or 18 uA at 2 MHz, against the
1.0 uA draw row. A charge-domain difference with a ratio near 1 and a current-reuse stage bring it to about 1.6 uA,
still over the row before the taps and latches are counted. So the noise row and the draw row cannot both be met with hold capacitors on
storage sampled four times a decision, and one of them, or the hold scheme, has to change.

**Charge at the release.** A hold node that floats with storage before `ready` holds no charge, but the first reset
after `ready` must put C times the storage voltage on it: four 9.84 pF nodes at 1.4 V take 56 pC, which on the
start-up bench's 20 pF would pull storage from the 1.4 V release to about 0.5 V, below the monitor's lower
threshold. With the second cut's 22 pF of hold and sum capacitors it would be 31 pC. The charge has to come from
storage either during the climb (the capacitance of finding 34) or at the release, so the 1 pF row and a release on
20 pF conflict unless the hold capacitance is charged slowly after the release while the logic holds.
