# Slope detector, second cut

## Design

The second cut keeps the hold nodes of the first and forms the rise difference by charge sharing, so that no
amplifier gain enters the decision. Each hold node is a 2.5 pF MIM from `vstore` to a node that a reset chain holds at
`vss`. Two nodes released at different instants differ by exactly the storage change between them, so a start node
released about 35 ns after the falling edge and an end node released on the rising edge hold one rise. Every rise is
taken twice, on copy 1 and copy 2 of its bank, by nodes released by the same edges. Bank A and bank B take turns.

In the compare that follows a rise, copy 1 of this rise is shared with copy 2 of the previous rise. The start node of
the new rise and the end node of the old one are joined on `pos`, and the other two on `neg`, so that

    pos - neg = C / (2 C + C_sum) x [(this rise) - (previous rise)]

with C the hold capacitance and C_sum the 1 pF on each sum node. A StrongARM on `pos` and `neg` then gives `grew` and
holds it until the next rising edge. Copy 2 of the new rise is untouched by the sharing and keeps the rise for the next
compare. A second StrongARM reads it directly for `rise_ok`, with its positive input 6% wider to ask for about 2 mV,
and sets a NOR latch. It is reset again before its bank changes, with every inner node cleared, so the charge it kicked
into the copy comes back.

Three RC taps on the rising edge time the compare, and each is cleared on the falling edge:

| time after the rising edge (tt, 1.45 V) | event |
|---|---|
| 0 | end nodes released, bank toggles, `idle` falls |
| about 10 ns | `connect`: the four nodes join `pos` and `neg` |
| about 70 ns | both StrongARMs fire |
| about 135 ns | `connect` falls, `rise_ok`'s StrongARM resets into its latch, `idle` rises and the bank that is now free is cleared |

A bank is free once it holds neither the rise being compared nor the kept copy, which is from the end of the compare
in which its copy 2 was used until its next samples. Each hold node has a reset chain of two switches of its own: the
bank's `free` signal next to the node, and the start tap or `clk_bar` at `vss`. A chain therefore meets its node
again only when the bank is free, so the charge that the bank and clock edges leave inside a chain never reaches a rise
that is still held, and the start and end node of a copy meet their chains at the same instants.

The block has 137 MOSFETs: 16 in the reset chains, 12 in the two `free` gates, 16 in the share paths, 2 clearing the
sum nodes, 24 in the two StrongARMs, 14 in the bank toggle, 12 in the `rise_ok` latch and its two output inverters, 4 in the `rise_ok` switches, 6
in the `grew` output, 13 in the taps, 16 in the control gates and 2 in the clock inverter. No kit standard cells are
used.

## Main sizes

| device | size | reason |
|---|---|---|
| hold MIM | 35 x 35 um, about 2.5 pF | eight nodes at 2.5 pF load storage as much as the four 5 pF nodes of the plan |
| reset switches | nfet_01v8 2/0.15, two in series | clears a start node within the 135 ns between the end of a compare and the start sample |
| share switches | nfet_01v8 1/0.15, two in series | the sum settles within about 30 ns |
| sum capacitors | MIM 22 x 22 um, about 1 pF, to `vstore` | holds `pos` and `neg` against the StrongARM's kickback, which otherwise lands on the node between the path resistances |
| StrongARM inputs | pfet_01v8_lvt 1/0.35 | held nodes sit near `vss` |
| `rise_ok` input pair | 1.06 and 1 um wide | about 2 mV of rise needed, set by the width ratio |
| compare taps | res_high_po 0.35 x 250, 1700 and 1400 um into 4 x 4 um MIMs | about 10, 70 and 135 ns; the third tap follows the second, because a long poly line is slower than its length |
| start tap | res_high_po 0.35 x 140 into a 10 x 10 um MIM | about 35 ns to the threshold of the start reset switch |

## Results

Every figure is from the schematic with estimated wire loads. The detector bench runs three copies from zero: storage
fed by a current into 250 pF with the 1 Mohm load, climbing 25 mV a step from 1.4 V; a steady climb from 1.2 V with
rise differences of 20 to 120 uV in both banks; and storage held at 1.45 V for the detector's own draw. Its slow run
holds a rise at 1 kHz. The noise figure is an estimate from .noise, because transient devices are silent.

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| MOSFETs | 137, against 100 in the plan | | | count of the netlist |
| wrong decisions of 52 (fast copy and steady climb, grew and rise_ok) | 3 | 2 | 6 | `signoff sim signoff/jalrectune.toml slope_detector --corner CORNER` |
| wrong decisions of 4 in slow mode | 1 | 2 | 2 | as above |
| draw in fast mode, storage held at 1.45 V | 2.22 uA | 2.31 uA | 2.32 uA | as above |
| draw in fast mode, storage climbing, hold capacitors included | 2.98 uA | 3.13 uA | 3.05 uA | as above |
| start sample after the falling edge, mean and earliest | 36.0 and 30.8 ns | 43.6 and 37.3 ns | 29.1 and 24.9 ns | as above |
| droop of a held rise over 1 ms, slow mode | 14.6 uV | 1.2 uV | 891 uV | as above |
| standby at 1 kHz | 4.0 nW | 2.5 nW | 464 nW | as above |
| 3 sigma of the four hold samples, rise difference | 227 uV | 205 uV | 251 uV | `signoff run`, bench slope_noise (estimate from .noise) |

These are the figures of the cut with the charge-step `rise_ok` threshold (see below). At ff_hot `grew` read high in
25 of the 27 steps, falls included, so its StrongARM leans towards a rise there.

## Attempts that failed

**Integrating preamplifier (first attempt at the second plan).** A minimum pfet_01v8_lvt pair in weak inversion,
whose drains charged two 55 fF capacitors straight in one phase and crossed in the next, so its offset integrated with
both signs, ahead of a StrongARM, with phases timed by a replica ramp. It met 100 MOSFETs and drew 1.1 uA with storage
held, but it gave a gain of about 1.1 a phase at tt and 0.26 at ff_hot, so the latch's load balance decided. The
second phase gained 16% more than the first because its outputs started charged, and each phase carried the 21 mV step
of the climb between start nodes, so a small gain difference became millivolts. The second phase never started at
ss_cold. Fix: form the difference passively, so that no gain enters it.

**A step of 1 ns.** At a 1 ns maximum step the StrongARM decided against a 2 mV input about half the time. The bench
holds the step to 0.1 ns, and the whole-circuit runs use 20 ps.

**Tap on a long poly line.** The 130 ns tap was first a 3600 um resistor from the clock. The line's own capacitance
made it several times slower than its RC, and the compare never ended within the high phase. The third tap now
follows the second.

**Copies joined through a shared chain node.** The start nodes of a bank first shared the lower part of their reset
chains. The two copies were then joined while one was still in use, and the bank toggle's edges reached them
unequally. Each node now has a chain of its own.

**Start reset open during the compare.** `idle` first followed `connect`, so for the 10 ns before `connect` the start
chains of the previous bank conducted as the start tap rose, and cleared part of the rise about to be compared. `idle`
now falls on the rising edge itself.

**Kickback on the sum nodes.** With the StrongARM straight on `pos` and `neg`, its kickback landed on the node between
the path resistances. The 1 pF on each sum node holds them.

**Isolating `rise_ok`'s copy.** Letting go of copy 2 before the `rise_ok` StrongARM fired, with 0.2 pF on its inputs,
left the kickback on those inputs, and reconnecting them on the next edge moved the held rise by several millivolts.
The StrongARM now stays on its copy and is reset, with its common and side nodes cleared, before the bank changes.

**Chains that met a held copy.** With the chains cut off by `idle` alone, every chain met its node again after each
compare, and the charge that the clock edge had left on the node inside an end chain went into the end node of the
copy still held, about 0.35 mV more rise than its twin had had. The chains now meet their nodes only when the bank is
free.

**`rise_ok` switches wired gate for source.** The four switches that put copy 2 on the `rise_ok` StrongARM were
written with the gate and source pins swapped, so the StrongARM's inputs floated near 0.45 V and their kick turned
those devices on between the kept copy and the bank lines. In the whole circuit the kept copy then rose by about
45 mV in common mode and several millivolts in its rise during each compare, which is the copy that moved and much of
the drift of the sum. The four switches now have the bank signal on their gates.

**Latch memory.** The StrongARM's side nodes and common node were not cleared, so each decision leaned towards the
previous one and the kicked charge did not all return. All inner nodes are now cleared.

## In the whole circuit

In the search run at tt of the commit that brought this cut in (`signoff run`, bench search), `grew` read low in all
twelve steps, so the code alternated between 29 and 30. A shorter rerun of the same deck with the detector's nodes
saved showed two causes. The four `rise_ok` switches were wired gate for source (see below), which moved the kept copy
during every compare. And the monitor recharges its divider about 40 ns after the falling edge, just after the start
sample, taking about 7.4 mV from storage inside every rise window, so the rises the hold nodes held in the first two
steps were about 0 and -1.3 mV.

## The `rise_ok` threshold

**A width ratio asked for about 20 mV.** The `rise_ok` StrongARM had a 6% wider positive input to ask for about 2 mV.
Its inputs sit near `vss` with their sources near storage, so they work in strong inversion with about 1 V of
overdrive, and 6% of width is worth about 20 mV there. In the search run at tt every rise (about 7 mV) read as too
small and the code held at its start code; the detector bench gave 27 wrong decisions of 52 at tt, nearly all `rise_ok`.

**Attempt 2: a charge step from tap1.** Equal inputs, and a 1.3 by 1.3 um MIM from `tap1` onto `ok_end`, which lifts the
end copy while it is on the StrongARM. The wrong decisions at tt fell to 3 of 52, but `tap1` stays high until the
falling edge, so in slow mode the held copy carried the step for half its hold and the droop bench, which reads the
held rise before and after the falling edge, read the step as a droop of 2117 uV.

**Attempt 3: the step from `connect`, with a twin and buffered outputs.** `connect` is high from tap1 to tap3, around the
`rise_ok` compare, so the step has left the copy before any later reading or sharing. A probe with storage driven
by an ideal ramp (rises of 0 to 4 mV in one run, tt) showed two faults. The StrongARM's outputs drove the NOR latch
directly, whose state loaded one side more than the other, and the step MIM added about 3 fF to `ok_end` only, so the
kickback in the first nanosecond of a decision moved `ok_start` more than `ok_end`; rises of 1.0 and 1.25 mV read high
and 1.5 and 1.75 mV read low. Each output now drives one inverter and a NAND latch follows them, and a twin MIM to
`vss` sits on `ok_start`. After that the probe read monotonically at 1.2, 1.47 and 1.75 V. Without the step the
threshold is between -0.25 and +0.25 mV of held rise; the step adds 1.27 mV per volt of storage with 1.1 by 1.1 um. It
is now 1 by 1 um: the threshold in held rise is about 1.1 mV at 1.2 V, 1.4 mV at 1.47 V and 2.0 mV at 1.75 V at tt.
The step follows storage, so the threshold does too; the architecture's "about 2 mV" is met at the top of the range
and is about 1.4 mV at the 1.45 V precharge.

With that, `signoff sim signoff/jalrectune.toml slope_detector --corner tt` gave 3 wrong decisions of 52 in fast mode
and 1 of 4 in slow mode, droop 14.6 uV (schematic). The wrong ones: `grew` high for differences of -198 and -138 uV,
and `rise_ok` low on the first compare after the `uic` start in the climb run (9.6 mV) and in the slow run (26 mV).
The search at tt (`signoff sim signoff/jalrectune.toml search --corner tt`, together with the monitor's recharge moved
out of the rise window) settled in 6 steps: 29, 30, 29, 28, 27, 26, 25, 24, 23, 24, 25, 26 against the best static
code 24.

## Open items

These are open: the few wrong `grew` decisions within 200 uV, the wrong `rise_ok` on the first compare after a `uic`
start, the earliest start sample at ff_hot (24.9 ns against at least
25 ns), the 137 MOSFETs against 100, the draw against the 1.0 uA budget, the hold noise (227 uV against 100 uV), the
droop at ff_hot through the short reset switches, and mismatch, since without an autozero the StrongARM's offset enters `grew`
undivided. The rows they touch are listed in `signoff/pending`.
