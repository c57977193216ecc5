# Whole circuit: run cost and the trtol override

**Failure.** The clean-clone CI run on 465f279 did not end within 120 minutes. The start-up bench ran its four
whole-circuit runs two at a time, so its length was two of its long runs back to back: at tt the 5 us run from zero
took over 40 minutes of analysis time (elapsed time, see the end of this note), each 3.5 us run from 0.6 V 31 to 32, and the code-0 runs about 17 (seven storage
voltages, each a harvest run and a held run of the whole circuit). With a dozen other runs on the eight cores, each run
also takes far more CPU than on an idle core: the search bench's twelve steps took 60.8 minutes of CPU at tt with five
to seven runs beside it (with trtol kept at 7, the trial below), against 22 to 28 minutes on a quieter machine.

**Fix.** The four runs now go at once, and the code-0 runs climb the storage voltages in turn and stop at the first
voltage past the lowest whose net current is not positive. At tt that is 0.4 V, two voltages instead of seven, and the
plateau is the same figure (`signoff sim signoff/jalrectune.toml startup --corner tt`, schematic).

**The trtol override, first tried and not kept.** In any deck with an XSPICE device ngspice cuts trtol from 7 to 1
(its log says "Reducing trtol to 1 for xspice 'A' devices"); `set xtrtol=7` keeps 7. Over the first 150 ns of the
search run at tt it took the storage current from 6.159 to 6.143 uA (0.26%), the rejected time points from 823 to 7
and ngspice's analysis time from 90.7 to 67.7 s. A 25 ps step with trtol 1 or 7 moved the storage current by 1.3% and 2.5% and
was not faster. But the start-up run from 0.6 V with the latch preset clear stopped at 1.007 us with "Timestep too
small" on the logic's output bridge with xtrtol at 7 and at 3, and on the bench clock with `method=gear`. A 1 kohm
resistor after each bridge output let it pass that point, but the first trial of it measured only a tenth off the run
time, and the runs kept trtol at 1.

**Second failure.** The clean-clone CI on 0629c62 took 119.7 minutes, at CI's limit, with 790 minutes of CPU; the
whole-circuit runs' logs add up to 714 minutes of analysis time, which is elapsed time on a shared machine. Its bench folders show two more causes. The search runs ended at 88 minutes, and
the slope detector's bench, whose rows come last in the configuration, only found a free core at 83 minutes and ran
for 35, with five cores idle: its 5.6 ms slow-mode run carried all four detectors of the fast run.

**Fix, kept.** `set xtrtol=7` in every run folder's .spiceinit (jalrectune/spice.py), with the 1 kohm after each of
the logic's output bridges in the top level, where it stands for the output resistance of the flop stage of a kit
cell. Measured on copies of the start-up decks of that CI run, cut to 1.3 us, at tt, side by side with three to eight other
ngspice runs on the eight cores: from 0.6 V with the latch preset clear, 400.3 s of analysis time against 524.0 s with trtol at 1
(195,855 against 220,856 Newton iterations, 2 against 6,128 rejected time points), and storage at 1.3 us 0.9654 V
against 0.9637 V, 0.5% of its climb from 0.6 V. The runs from zero and with the latch preset set passed 1.3 us as
well.

The slope detector's bench is now two decks, fast mode and slow mode, each with only its own detectors, and they run
side by side. Run at tt on a copy of the old deck, its 5.6 ms slow-mode run took 1869 s of analysis time for 408,281 time
points after 458 s for the fast run: the fast clock's source went on putting edges every 250 ns into the slow run, and
all four detectors were evaluated at each. The slow deck alone, with a 20 ns maximum step, takes 4 to 5 minutes. Run
directly in ngspice at tt, without the sign-off command's hsa compatibility mode, it read three and four of its seven
slow-mode decisions wrongly with a 20 us and a 100 ns step, none with 20 ns, and the droop over 1 ms was 28.9 uV
(the same in a repeat); under the sign-off command (`signoff sim signoff/jalrectune.toml slope_slow --corner tt`) the
20 ns deck read one wrongly and 44.6 uV. The old deck, run directly, read four wrongly and 14.7 uV, and one wrongly and
14.6 uV in the CI run on 0629c62. So the slow-mode readings move with the simulator's settings by more than their
margins; that is not traced yet and stands with the droop row in the pending list. Every droop at tt is within the
100 uV row.

**Result.** The clean-clone CI on 9684e93 ended `SIGNOFF OPEN` after 89.4 minutes of wall time and 681 minutes of
CPU, against 119.7 and 790 on 0629c62; the search runs took 43.3 to 43.7 minutes of CPU each, still over the Simulation
cost section's 40, and the whole circuit still has 648 MOSFETs against its 550, so the run-cost row stays open. In
that run the fast-mode detector row was not judged: its deck no longer used the corner's supply `{vdd}` and the row
gave no reason. The row gives it now.

**A mislabelled figure.** ngspice's "Total analysis time" is elapsed time, not CPU time: on a quiet machine the two
agree, but in the clean-clone CI on 9684e93 the search run at tt logged 3776 s there while the bench's own CPU count
from the operating system (`whole_cpu_minutes`) was 43.7 minutes. The start-up bench takes that line as its
`cpu_minutes`, so its figures under load are wall time, and so are the CI figures above that came from it (63 to 64
and 54 to 57 minutes on 0629c62) and the analysis times of the trials in this note. Samples of the start-up processes'
CPU time in the CI run on 9684e93 put the runs from zero near 36 minutes and those from 0.6 V near 27. The bench's
label is not mended yet and stands in the pending list.

**`.option bypass=1`, tried and not kept.** The search bench at tt was run twice side by side on commit 087c251, once
as it is and once with `bypass=1` beside `klu` in every whole-circuit deck (`signoff sim signoff/jalrectune.toml search
--corner tt`, two to five other runs on the machine). The twelve steps took 50.9 minutes of CPU without bypass and 47.2
with it, 7% less, and both settled in 6 steps along the same codes. But every step's rise moved, by 15 to 62 uV
(6.417 against 6.366 mV at step 1, 5.971 against 5.909 mV at step 3), and storage at the end by 0.5 mV. That is a
quarter of the detector's 0.25 mV error budget for a saving of a few minutes, against the 20 uV that a faster setting
must hold to be used, so the runs keep bypass off.

**Start-up runs that look at their progress.** Until the cold start exists, no start-up run can release: from zero
storage stalls near 10 mV, and from 0.6 V at ss_cold it stays at 0.60 V, yet each run went on to its full 5 or 3.5 us.
Each run now stops once at a check (ngspice's `stop when` and `resume`): the run from zero at 1.5 us if storage is
still below 0.1 V, where the Cold start section plans 0.6 V, and the runs from 0.6 V at 1 us if storage has gained
less than 50 mV; it then prints `stalled = 1`. The runs from 0.6 V also stop when storage passes 1.3 V, since they ask
only whether the latch preset either way raises `ready` early, and past the power-on trip and two of the monitor's
decisions they are a start-up like any other. At ss_cold (`signoff sim signoff/jalrectune.toml startup --corner
ss_cold` on 173d371) the run from zero took 7.9 minutes of CPU and those from 0.6 V 5.6 minutes, where the clean-clone
CI on 9684e93 spent about 36 and 27 minutes on them, with the same figures (no release, no early step or release).
The bench's `cpu_minutes` and the search and carry benches' CPU figures now come from the operating system's account
of each ngspice process (`os.wait4`), not from ngspice's analysis time.

**Result on 145dda1.** The clean-clone CI on 145dda1 ended `SIGNOFF OPEN` after 110.9 minutes of wall time and
870.7 minutes of CPU on this machine. The whole circuit now has 731 MOSFETs with the frugal monitor back. The search
bench set the length: its three 6.25 us runs started 12 to 21 minutes in and took 68.6, 69.7 and 71.1 minutes of CPU,
where the run at tt took 42.4 with fewer runs beside it (`signoff sim signoff/jalrectune.toml search --corner
tt` on d35cc01); the start-up runs from 0.6 V took 39.8 and 39.6 minutes at tt
(3.5 us to 1.266 V), 28.9 and 29.3 at ff_hot (stopped at 1.3 V after 2.57 us) and 10.9 and 10.6 at ss_cold (stalled at
1 us), and those from zero 15.5 to 15.7 (stalled at 1.5 us). The project's CI record gives 66.3 minutes of wall time for
4c387d0, whose benches are the same, on its own machine. Both are over the aim of 60 minutes and 400 minutes of CPU,
so the run-cost row stays in the pending list after the three attempts above (trtol kept at 7 with the slow mode in
its own deck, start-up runs that stop once they stall, and bypass, not kept). The clean-clone CI on 5afbe4a, whose
circuits and benches are those of 145dda1, gave the same figures in 115.8 minutes and 908.2 minutes of CPU; its
search bench ended about 10 minutes before the time-out of 60 minutes with patience 2, so the bench now has 90.

**Result on be22a94.** The clean-clone CI on be22a94, with the limiter's compensation shelf and three-stage flag (740
MOSFETs), ended `SIGNOFF OPEN` after 61.9 minutes of wall time and 482.7 minutes of CPU, with three short limiter
runs beside it for a few minutes and nothing else. Its search runs took 29.5, 27.9 and 30.2 minutes of CPU at tt, ss_cold and ff_hot, the start-up runs from
0.6 V 17.5 and 17.5 at tt, 6.0 and 6.1 at ss_cold and 13.2 and 12.7 at ff_hot, and those from zero 8.0 to 8.4. The
search and start-up figures are those of 145dda1, with less than half the CPU time, so on this machine a run's CPU time
depends on how many runs share the cores, and a CPU figure holds only for the load it was taken under. Both totals
are still over the aim.

## CI runs

| commit | wall | CPU | what set it |
|---|---|---|---|
| 584ac87 | 66.6 min (sign-off) | 418 min | first carry bench left out at 45 CPU-minutes |
| 7c76d0e | 97 min | | search and start-up benches stopped at their limits, sharing the cores with a dozen runs |
| dae7f72 | 82 min | about 515 min | patience 2, start-up runs two at a time |
| 33d0e32 | stopped at 68 min | | decimated monitor: 3.5 us start-up runs took about 46 minutes each, so it was taken out |
| 465f279 | over 120 min | | start-up runs two at a time, back to back |
| 0629c62 | 119.7 min | 790 min | SIGNOFF FAIL on the monitor ramp's second pulse (see the note on that latch flip) |
| 9684e93 | 89.4 min | 681 min | trtol kept at 7; the fast-mode detector row not judged |
| 0dfaa76 | 102.9 min | 798 min | the same circuits on a slower machine |
| 4c387d0 | 66.3 min (the project's CI record) | not in the part of its log kept | frugal monitor, start-up runs that stop once stalled; SIGNOFF FAIL on a pending row with nothing under it (see the note on the limiter under the macro's loads) |
| 145dda1 | 110.9 min (sign-off 110.3) | 870.7 min | SIGNOFF OPEN; search runs 68.6 to 71.1 CPU-minutes each with eight to seventeen runs on the cores, the search bench the last to end |
| 5afbe4a | 115.8 min (sign-off 114.7) | 908.2 min | SIGNOFF OPEN with the same figures; the search bench ended about 10 minutes before its 120-minute time-out, which is now 180 |
| be22a94 | 61.9 min (sign-off 61.1) | 482.7 min | SIGNOFF OPEN; limiter shelf and three-stage flag; little else running on the machine |
| ee5be00 | 67.2 min (sign-off 66.6) | 520.5 min (sign-off) | SIGNOFF OPEN; limiter shelf widened; search runs 40.2 to 41.3 CPU-minutes each, with no other run started on the machine |
| f092239 | 63.6 min (sign-off 62.9) | 495.6 min (sign-off) | SIGNOFF OPEN; the circuits of ee5be00, documents only |
| f092239 | 85.7 min (sign-off 84.8) | 666.0 min (sign-off, user) | the same commit on a new machine of the same kind, with no other run started on it; load average 10 to 11; search runs 62.2 to 66.5 minutes of ngspice's total analysis time each |
