Design review
=============

The plan was read against the specification before design work, and each fault found is kept here with its failing
case, how bad it is, what was changed, and the test or run that covers it. Findings 1 to 10 came from the first
reading. Findings 11 and 12 came from a second reading of the plan and were worked through by the shortest simulation
that shows them. Findings 13 to 21 came from a reading of the first whole circuit, its netlists, benches and
waveforms at tt, and from its first sign-off runs with the mismatch rows judged. Findings 22 to 25 came from sign-off runs at the corners, 26 to 31 from a reading of the cold-start plan, 32 to 40 from a reading of the landed whole circuit on a mismatched die, 41 and 42 from building the third-cut detector, and 43 and 44 from the limiter loop's stability runs. "Not run yet" means the test exists only as a plan, usually because it belongs to the corner work.
Results are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and its result
   * - 1
     - Slope resolution: at -10 dBm into 1.45 V the stages clamp the swing and load the tank to a Q of 6 to 9, so adjacent codes differ by 1 to 3% of a 10 mV rise, below the first 0.5 mV error budget.
     - blocking
     - Detector budgeted for 0.15 mV total error with 5 to 7 pF hold capacitors.
     - Static runs at tt, 1.6 V: codes 23, 24, 25 give 15.52, 15.65 and 15.41 uA (about 1%, 0.1 mV of a 12.6 mV rise). Detector bench: 1 wrong decision of 19 at 0.1 mV; .noise estimate 0.73 mV at 3 sigma, over budget. Open, listed. The sweep at every corner and the search started at -5 codes are not run yet.
   * - 2
     - Code change inside the rise window: the bank's switching charge at the 31/32 carry (about 1 pC, 3.9 mV on 250 pF) fell inside the measured rise.
     - blocking
     - Start sample on a copy of the code edge delayed by at least 25 ns (36 ns at tt in the detector's RC tap).
     - Carry bench (whole macro but the logic, whose outputs are forced; RF off; storage on 250 pF from 1.45 V; each rise read from the sampler's hold nodes against quiet steps in the same bank): at tt every code change of one is within 14 uV except the 31/32 carry, 122 uV (83 uV on the storage waveform from 25 ns), from a tail of some hundreds of nanoseconds after the drivers are done (see the note on the 31/32 carry). ss_cold reads 68 uV at the same carry, and ff_hot 313 uV at the borrow back, where the limiter's shunt conducts at 1.45 V. Unmet, listed. The forced 30, 31, 32, 31 run with RF on is not built yet, listed.
   * - 3
     - Limiter loop stability: a plain two-pole loop falls to 5 degrees between 20 pF and 450 nF, and RF off at 100 uA with 20 pF can drop storage by 0.8 V.
     - blocking
     - The R-C compensation of the plan reached 27 degrees at best. The gate now follows storage through 5 pF, so storage is the only integrator at crossover, and a slow OTA sets the DC onset.
     - limiter_loop bench, worst of 12 cases: 54.6, 49.3 and 61.2 degrees at tt, ss_cold and ff_hot. RF-off transient: storage falls 481 mV at tt and recovers.
   * - 4
     - PCE ceiling: a clamping rectifier at -10 dBm into 1.2 V is bounded near 24% less 7.6 points a volt of conduction swing, so 18% was out of reach at ss_cold.
     - major
     - Allocation set to 17% with lvt nfets in deep n-well and pfets in weak inversion.
     - pce bench prints the swing and the bank dissipation: 18.9% at tt with 0.97 V of swing and 5.8% bank loss. ss_cold and ff_hot run in CI. The ceiling formula is no longer printed (finding 20).
   * - 5
     - Bank loss and MIM corners: unit Q of 100 took 11 to 19% of the power, and the step moves by up to 24% with the capacitor corners.
     - major
     - Step of about 4.4 fF with a 14 fF unit MIM, C(0) set by a fixed MIM, switch W = 7 um for Q 166 at 1.2 V.
     - Harvest bench at -15 dBm: bank loss 12.4% (tt), 12.2% (ss_cold), 11.6% (ff_hot), above the 7% allocation, listed. Tuning bench: 16 and 29 codes spare at tt. Extracted unit values wait for the layout.
   * - 6
     - Start-up at code 0: the tank resonates near 1.03 GHz and storage stalls below the 1.4 V release.
     - major
     - A code mux of kit mux2_1 cells on storage holds start_code while ready is low.
     - Start-up bench at tt (whole circuit, -10 dBm, 20 pF), each whole-circuit run with the logic's registers powered up in a state drawn from a seed: from zero, storage reaches 2.0 mV in 5 us and nothing releases. Held at code 0 with storage held, the rectifier and bank give 1.02 nA at 0.2 V, falling to -0.24 nA at 1.4 V, while the macro's own draw with RF off is 1.18 nA at 0.2 V and 0.84 uA at 0.8 V, so with the bank at code 0 storage stalls at or below 0.2 V (the plateau). Both threshold options and the other corners belong to the corner work.
   * - 7
     - Monitor state while storage rises slowly: the hysteresis latch can power up set and release the logic early.
     - major
     - Unclocked power-on detector on the limiter's half tap holds the state reset and ready low.
     - monitor_ramp bench, from zero and from 0.5 V with the latch preset both ways by .ic: ready rises once and never before the upper threshold at tt, ss_cold and ff_hot; the detector releases between 0.87 and 0.94 V. Rows of our own. Start-up bench at tt, from 0.6 V (a settled RF-off state) with the latch preset set and clear and the logic in two drawn power-up states: storage climbs to 1.09 V in 3.5 us, ready stays low, and the bank code does not change before release in either run (row startup_no_early_release and the locked startup_quiet). Before the logic's output cells were put on storage, the clear run counted three early steps, from a mux left at half rail (see the note on the bridge level).
   * - 8
     - The search run reaches the limiter near step 12, after which every rise collapses and the code wanders.
     - major
     - The logic holds its code while clamp is high, and the best static code is taken at the run's midway voltage.
     - Search bench logs storage, macro current and code at each step and takes the static code at the midway voltage. Its whole-circuit run does not finish within CI's limit yet; a run outside CI at tt never released the logic, because the first-cut detector draws more than the harvest. The ff_hot run with the limiter at its low 3 sigma onset is not run yet.
   * - 9
     - Tracking at 1 kHz: 1.3 mV rises at -15 dBm into 450 nF are below resolution, and hold-switch leakage at 70 C droops a held rise by several mV over 1 ms.
     - major
     - rise_ok holds the code below about 2 mV. T-switches with a driven middle node were planned.
     - The detector's hold switches are single nfets held near the reset rail, not T-switches. The 450 nF model record is not built yet, listed.
   * - 10
     - No DC path on the RF port: the operating point was singular or set by gmin.
     - minor
     - A long off nfet from each RF port to vss, far under 0.5 uS.
     - Every harvest bench runs its operating point with no bench resistor on the RF port. The RF common mode is logged at each step of the search run.
   * - 11
     - Limiter too slow at onset: storage climbing 50 mV/us passes 1.95 V before a 5 nA OTA can lift the shunt gate.
     - major
     - The 5 pF gate capacitor from storage moves the shunt gate with storage, with a slew boost in the OTA tail.
     - limiter_transient bench: peak 1.838 V into 20 pF and 1.776 V into 250 pF at tt, 1.911 and 1.829 V at ss_cold. A feed stepping to 100 uA within 20 us from just below onset still peaks at 2.17 V, a row of our own, listed.
   * - 12
     - Detector error against its signal: 0.15 mV of allowed error exceeds the 0.1 mV between rises two codes from the peak, so the code can alternate between 2 and 3 codes off.
     - blocking
     - The detector bench judges every decision against the rise actually simulated, with storage climbing 25 mV a step.
     - The search at tt with 0.25 mV of rise difference added to every grew decision by a bench charge step on the sum node, once in each sign (`make search SPEED=fast PAV=-10 START=+5 CORNER=tt ERROR=+0.25` and `ERROR=-0.25` on cc58c72, outside CI, about 39 minutes of CPU each): both settle in 6 steps, along 29 30 29 28 27 26 25 24 23 24 25 26 with +0.25 mV and 29 30 29 28 27 26 25 26 25 26 25 26 with -0.25 mV, against the best static code 24. The step itself, checked on the detector's flip-point bench (`python -m jalrectune.inject --corner tt`), adds +245.8 and -245.8 uV. These runs are without mismatch, whose offset is far larger (finding 32).
   * - 13
     - Slope detector draw and size: the first cut drew about 12 uA in fast mode, more than the net harvest five codes off, and its 491 MOSFETs made up two thirds of the whole circuit's run time. In the first whole run storage fell from 1.45 to 0.95 V and the monitor never released.
     - blocking
     - Second cut: chopped integrating comparators on the same hold nodes, self-timed phases, a handful of gates (see the note on the second cut).
     - Second cut (137 MOSFETs, 2.2 uA with storage held at 1.45 V in fast mode, detector bench at tt) lets the whole-circuit run finish in 22 to 28 minutes of CPU at tt, where the first cut needed about 100. With the charge-step `rise_ok` threshold the detector bench at tt gives 3 wrong decisions of 52 (two grew within 200 uV, one rise_ok on the first compare after the uic start), and the tt search run settles in 6 steps. The MOSFET count, the draw against 1.0 uA and the other corners stay open, listed.
   * - 14
     - Start code never loaded: with storage precharged the monitor releases on the first rising clock edge, before any falling edge, and the counter kept its power-up value.
     - blocking
     - A flag cleared while ready is low and set by the first falling edge after release loads the start code; until then the logic's output is the start code.
     - Logic test in ngspice: start code 29, ready at 242 ns, first falling edge at 500 ns gives 29, 29, 30, 31, 32 (0, 0, 1, 2, 3 before the fix). The search bench prints the code of its first step against the start code as a row of our own: 29 at tt in the search run, met.
   * - 15
     - Monitor draw in fast mode: the first-cut monitor recharges about 2.5 pC every period, about 5 uA at 2 MHz.
     - major
     - The monitor still runs on the inverted clock, so its divider and delay capacitor recharge in the high phase, outside the rise window (see the note on the monitor's recharge). A version that decides once in 16 periods while ready is high, every other period while it is low and not at all before power-on was built and taken out again (see the note on the decision rate).
     - That version's draw bench, storage held at 1.45 V with ready high, worst 20-period average: 0.630, 0.677 and 0.908 uA at tt, ss_cold and ff_hot against 1.0 uA (5.95, 6.51 and 6.01 uA for the monitor in the macro). It had 258 MOSFETs, where the macro's monitor has 129, and with it the whole-circuit start-up runs took 46 minutes of CPU and more each and could not end within the bench's limit in the clean-clone run. Open, listed.
   * - 16
     - Error in proportion to the climb: the preamplifier compares quantities of 12 to 25 mV taken in different phases, so a gain difference of 1% between phases gives 0.12 to 0.25 mV.
     - major
     - The second-cut comparator integrates the start nodes with one sign and the end nodes with the other through the same pair and capacitors, with the phase length set by a charge count rather than a delay.
     - The detector bench's steady climb from 1.2 V with rise differences of 20 to 120 uV in both banks: the sum drifts by up to a few hundred microvolts over the run. Open, listed.
   * - 17
     - Whole-circuit run cost and start: a uic start took about 70 pC from 250 pF before the first step, and twelve steps cost 90 to 120 minutes a corner.
     - major
     - The search bench settles the whole circuit with RF off at the precharge voltage (60 us, the clock running for its last six periods), checks the settled state over 0.25 us, and starts the run from it with KLU and 0.25 us of RF settling.
     - Search bench at tt: storage moves by -8.0 mV over the first 0.25 us of the settled state with the clock running and RF off (the 1 Mohm load and the macro's fast-mode draw), where the uic start took about 280 mV; the twelve steps took 22 minutes of CPU. With the monitor's recharge moved into the high phase the check reads -17.6 mV, since its 0.25 us now holds that recharge, and the steps took 27.7 minutes. Keeping trtol at 7 in the runs with the logic (ngspice cuts it to 1 for XSPICE devices), with 1 kohm after the logic's output bridges, cut a start-up run's analysis time by about a quarter; in the clean-clone CI on 9684e93 the search runs took 43.3 to 43.7 minutes of CPU (648 MOSFETs, still over the 40 and the 550), and CI 89.4 minutes of wall time and 681 of CPU. Open, listed as run_cost.
   * - 18
     - Limiter below onset: the gate follows storage through 5 pF, so a fast charge turns the shunt on below onset.
     - major
     - A footer nfet under the shunt, opened by a level detector on the OTA pair from about 1.78 V at tt, keeps the shunt off below onset whatever charge its gate holds; the pair's wells moved to sense (see the limiter's third-cut note).
     - The fast-charge runs print the shunt drain current as storage passes 1.6 and 1.75 V, as the row limiter_below_onset: at most 12.9, 4.8 and 13.9 nA at tt, ss_cold and ff_hot against 50 nA (15,183 nA at ff_hot before), met, with the onset, clamp, stability and fast-charge rows still met. The whole-circuit search run at ff_hot with the new limiter is in the README's results.
   * - 19
     - Locked rows without a reason: the monitor rows and the limiter stability row were refused by the sign-off command.
     - major
     - Reasons added to the locked rows, and their 'tool:' rows removed from the pending list.
     - The four monitor rows and the stability row are judged by the sign-off run at every corner.
   * - 20
     - The printed PCE ceiling is not a ceiling: the formula gives 16.6% at tt against 18.9% measured.
     - minor
     - The formula is dropped from the benches.
     - None needed.
   * - 21
     - Monitor falling thresholds at ss_cold: with 30 samples several found no 1.1 V threshold within the bench's window, and the 1.3 V threshold failed once, because the comparator near 1.1 V at 0 C on the slow corner can decide later than the 250 ns high phase.
     - major
     - None in the macro yet. The decimated version (see the note on the decision rate) gives each decision the whole high phase and met all four ss_cold rows within 18.5 mV at 3 sigma of 30 samples, but it is not in the macro.
     - The monitor rows at ss_cold with 30 samples, listed as unmet.
   * - 22
     - Start-up from zero stalls: the bit drivers on storage hold no code below about 0.55 V (tt) to 0.65 V (ss_cold), so the bank sits at code 0 and storage takes 0.3 to 12 nA.
     - blocking
     - The drive rail of the Cold start section is not in the macro yet. Nine trial circuits are in the note on the cold-start trials; the ninth gave 10.8, 9.05 and 13.4 uA into 0.2 V of storage at tt, ss_cold and ff_hot, against 8 uA, but the capacitance it adds in normal operation moves the trimmed codes away from those that start the tank.
     - Start-up bench from zero at every corner: storage reaches 2.0, 2.0 and 3.5 mV in 5 us (tt, ss_cold, ff_hot), no release. Unmet, listed.
   * - 23
     - One start code cannot start every corner: the best codes at -10 dBm and 1.6 V are 14, 24 and 38 at ss_cold, tt and ff_hot, and no single code gives more than about 0.25 uA at both extremes.
     - major
     - The start code is the die's trim. The start-up bench ties the corner's own best code (24, 14 and 38).
     - The start-up bench at every corner. The static run of the window of untrimmed start codes is not built yet, listed.
   * - 24
     - A lost band is never recovered: seven codes off at ss_cold the rise is +0.2 mV, below rise_ok, so the logic holds outside the band.
     - major
     - Not made yet. Re-acquisition needs a sign of RF, which the drive rail would give.
     - Not run yet, listed with the logic bench.
   * - 25
     - Runs outside the sign-off command took nominal resistors and capacitors with ss and ff devices.
     - minor
     - make sweep and make search take the passives of the sign-off corner with the same process and print them.
     - make sweep at ss, 0 C, -10 dBm gives 14.936, 15.005 and 14.489 uA at codes 13, 14 and 15, the pce bench's ss_cold figures exactly.
   * - 26
     - A trim tied to storage reads as zero to a mux on a rail of its own at cold start.
     - blocking
     - The start code's ones are to be tied to the drive rail, with the rail. Not built yet.
     - The cold-start row is not built yet, listed.
   * - 27
     - A rail fed only by RF loses the code in an RF gap, and unclamped it would pass 2 V at high power.
     - major
     - The rail is to be the higher of storage and its RF part, which is clamped. In the trials a cross-coupled pfet pair passed nothing until the RF part stood a threshold above storage (see the trials note). Not built yet.
     - Not run yet, listed.
   * - 28
     - The 2 uA start-up target does not fit a 40-minute run, and the monitor's clocked divider draws up to 1.4 uA before power-on.
     - major
     - At least 8 uA net into 0.2 and 0.4 V, and the monitor's divider idle until its power-on detector trips, which the decimated version did (0.0003 to 0.034 uA at 0.4 V) but the macro's monitor does not yet.
     - The cold-start row is not built yet, listed.
   * - 29
     - The sign of the rise cannot drive re-acquisition: with RF off the rise is -3.6 mV a step into 250 pF with 1 Mohm.
     - major
     - Not made yet; it needs the drive rail's sign of RF.
     - Not run yet, listed with the logic bench.
   * - 30
     - A monitor reset reloads a trim made for the nominal antenna, 5 to 11 codes off at ss_cold with the inductance at -8%.
     - major
     - Not made yet: the logic still loads the start code whenever ready is low.
     - Not run yet, listed with the logic bench.
   * - 31
     - The rail's own rectifier cannot start from the detuned swing (0.157 V a side).
     - blocking
     - Trials in the note: nfet_03v3_nvt at 0.9 um makes 0.48 to 0.58 V from 0.157 V a side at every corner, where 0.5 um makes 0.27 V at tt and 0.19 V at ff_hot from 0.3 V. A start capacitor raises the swing at code 0 to 0.65 to 0.78 V, and native varactors behind an enable latch with a 1 pF reservoir hand over from it to the trimmed code (ninth trial).
     - Not run yet on a cold-start circuit, listed.
   * - 32
     - The slope detector has no autozero: its StrongARMs on the share nodes carry about 26 mV of offset at 1 sigma, about 60 mV of rise difference, against signals of 0.15 to 2.2 mV, so on a mismatched die every grew decision is fixed.
     - blocking
     - A third cut with an autozeroed two-stage charge amplifier ahead of two latches was built (see the third-cut note). It decides within about 0.15 mV at tt near 1.45 V, but fails at ss_cold, ff_hot and below 1.3 V and draws about 9.5 uA, more than the harvest five codes off, so the macro keeps the second cut.
     - Flip-point bench (slope_offset, storage climbing 10 mV a step from 1.45 V, rise differences to plus and minus 400 uV in both banks). Second cut: -155 uV at tt, 18.8 uV at ss_cold, beyond -400 uV at ff_hot; with 30 mismatch samples at tt 27 put a bank beyond the ladder. Third cut: 38 uV at tt, 554 uV at ss_cold, 3 sigma of 30 samples -1.94 to +2.32 mV. Open, listed.
   * - 33
     - The detector's noise figure leaves out the share network still connected when the latch fires and the StrongARM's own first phase.
     - blocking
     - The noise bench now counts both. The third cut's chain gain of 9 brought the estimate to 223 uV. The third-cut note shows that 150 uV at 3 sigma and the 1.0 uA draw cannot both be met with four hold samples on storage a decision (finding 42).
     - slope_noise on the second cut: hold nodes 38 uV rms each (.noise), share network 201 uV rms of rise difference, StrongARM 2 mV rms at its input by hand: 14.4 mV at 3 sigma for grew and 6.0 mV for rise_ok at every corner. Open, listed.
   * - 34
     - The detector's ten MIMs put about 22 pF on storage during a start-up.
     - major
     - The third cut lets its hold nodes float with storage before ready, but then needs about 56 pC at the release (finding 41). Not in the macro.
     - slope_ready bench, 0.4 to 1.4 V climb with the clock running: 34.5, 37.4 and 31.0 pF on the second cut at tt, ss_cold and ff_hot; 1.04 to 2.52 pF on the third cut. Open, listed.
   * - 35
     - The limiter's fast-charge benches loaded its divider more lightly than the macro does, so the 1.934 V peak at ss_cold would land near 2.0 V.
     - major
     - Bottom-plate capacitance beside each divider MIM, a copy of the monitor's power-on sense device and its mirror on half in every limiter bench, two MIMs turned and two resized so the fast-charge shares are those of the third cut (see the note on the macro's loads).
     - limiter_transient: peaks 1.879, 1.924 and 1.848 V into 20 pF and 1.888, 1.902 and 1.840 V into 250 pF; below onset at most 13.6, 6.3 and 14.3 nA; onset and clamp met with 30 samples; stability 52.6, 47.3 and 61.6 degrees. The onset from a slow ramp agrees with the DC sweep within 1.06 mV in every sample; one ss_cold sample's clamp differs by 18.6 mV where the sweep needed ngspice's transient fallback, listed. The feed step stays unmet, listed.
   * - 36
     - The frugal monitor was taken out for run cost, so the macro's monitor drew about 6 uA in fast mode.
     - major
     - The decimated monitor is back, with a toggle and a 3-bit counter in place of its phase register, 4-bit counter and decode (212 MOSFETs), its divider tied to storage until power-on, and longer logic and reset pfets against leakage into the rise window at ff_hot.
     - monitor_draw: 0.595, 0.650 and 0.582 uA at tt, ss_cold and ff_hot, 0.002, 0.0003 and 0.014 uA at 0.4 V before power-on, rise-window spread 0.31, 0.29 and 1.14 fC. The four threshold rows with 30 samples at every corner: worst 3 sigma -30.8 mV (1.7 V rising, ff_hot). Met.
   * - 37
     - Run cost leaves no room in CI: clean-clone runs took 89 to 130 minutes of wall time and 681 to 935 minutes of CPU.
     - major
     - Each whole-circuit run takes its CPU time from the operating system. Start-up runs stop once they have shown that they stall, and the runs from 0.6 V stop at 1.3 V. bypass=1 was tried and not kept (7% less CPU, rises moved by up to 62 uV). See the note on the run cost.
     - The clean-clone CI, which prints its wall and CPU time; its figures are in the README's sign-off paragraph and, while over the Simulation cost section's aim, in the run-cost row of the pending list.
   * - 38
     - The bench clock was locked to the RF source, so the ripple at twice the carrier cancelled in every rise.
     - minor
     - The clock period of the search, start-up and carry benches is 500 ns plus 0.382 of an RF period.
     - The search, start-up and carry benches in CI.
   * - 39
     - The README read as a run diary.
     - minor
     - The README is a product page; the history of CI runs is in the note on the run cost.
     - None (style).
   * - 40
     - The search record printed a rise over the whole step, which the detector never judged.
     - minor
     - The record prints the rise from the detector's start sample (its start tap crossing 0.45 V, read off the run) to the rising clock edge, beside the whole-step change and the start sample's delay.
     - Search bench at tt (`signoff sim signoff/jalrectune.toml search --corner tt` on d35cc01): 9.23 mV over the detector's window in step 1 against 17.72 mV over the step, start sample 38.4 to 42.2 ns after the falling edge.
   * - 41
     - A hold node that floats with storage before ready must take C times the storage voltage at the first reset after it: 56 pC for the third cut's four 9.84 pF nodes at 1.4 V, which would pull a 20 pF storage to about 0.5 V, below the monitor's lower threshold.
     - major
     - None yet. The charge must come either during the climb (finding 34) or slowly after the release while the logic holds.
     - By hand, in the third-cut note. Open with the capacitance row.
   * - 42
     - With four hold samples a decision, the hold nodes take 41 uV rms of rise difference at 10 pF, and the amplifier that brings the rest under the 150 uV row needs about 9 pC a decision, 18 uA at 2 MHz, against the 1.0 uA draw row.
     - major
     - None yet: the noise row, the draw row or the hold scheme has to change.
     - By hand, in the third-cut note. Open with the noise and draw rows.

   * - 43
     - Grid missed the limiter's dip, 36 degrees at 1 uA and 450 nF; at ff_hot the flag inverter was a second shunt.
     - major
     - Gain shelf, starved three-stage flag (loop-margin note).
     - Full-grid limiter_loop on be22a94: 58.9, 58.0, 57.7 degrees.
   * - 44
     - Unloaded, 100 nA into 450 nF crossed over below the limiter's shelf: 43.3 degrees at ss_cold.
     - major
     - 15 pF `xcz`, 1.1 nA `xrz` bias (unloaded-loop note).
     - limiter_loop, both grids, on ee5be00: 53.1, 52.4, 52.5 degrees.
