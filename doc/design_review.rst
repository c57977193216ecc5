Design review
=============

The plan was read against the specification before design work, and each fault found is kept here with its failing
case, how bad it is, what was changed, and the test or run that covers it. Findings 1 to 10 came from the first
reading. Findings 11 and 12 came from a second reading of the plan and were worked through by the shortest simulation
that shows them. "Not run yet" means the test exists only as a plan, usually because it belongs to the corner work.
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
     - The carry bench (RF off, every carry, apparent rise under 0.05 mV) and the forced 30, 31, 32, 31 run are not built yet, listed.
   * - 3
     - Limiter loop stability: a plain two-pole loop falls to 5 degrees between 20 pF and 450 nF, and RF off at 100 uA with 20 pF can drop storage by 0.8 V.
     - blocking
     - The R-C compensation of the plan reached 27 degrees at best. The gate now follows storage through 5 pF, so storage is the only integrator at crossover, and a slow OTA sets the DC onset.
     - limiter_loop bench, worst of 12 cases: 54.6, 49.3 and 61.2 degrees at tt, ss_cold and ff_hot. RF-off transient: storage falls 481 mV at tt and recovers.
   * - 4
     - PCE ceiling: a clamping rectifier at -10 dBm into 1.2 V is bounded near 24% less 7.6 points a volt of conduction swing, so 18% was out of reach at ss_cold.
     - major
     - Allocation set to 17% with lvt nfets in deep n-well and pfets in weak inversion.
     - pce bench prints the swing, the bank dissipation and the ceiling formula: 18.9% at tt with 0.97 V of swing and 5.8% bank loss. ss_cold and ff_hot run in CI.
   * - 5
     - Bank loss and MIM corners: unit Q of 100 took 11 to 19% of the power, and the step moves by up to 24% with the capacitor corners.
     - major
     - Step of about 4.4 fF with a 14 fF unit MIM, C(0) set by a fixed MIM, switch W = 7 um for Q 166 at 1.2 V.
     - Harvest bench at -15 dBm: bank loss 12.4% (tt), 12.2% (ss_cold), 11.6% (ff_hot), above the 7% allocation, listed. Tuning bench: 16 and 29 codes spare at tt. Extracted unit values wait for the layout.
   * - 6
     - Start-up at code 0: the tank resonates near 1.03 GHz and storage stalls below the 1.4 V release.
     - major
     - A code mux of kit mux2_1 cells on storage holds start_code while ready is low.
     - Start-up bench (whole circuit, -10 dBm, 20 pF from zero); the run held at code 0 and the randomised logic state are not built yet, listed.
   * - 7
     - Monitor state while storage rises slowly: the hysteresis latch can power up set and release the logic early.
     - major
     - Unclocked power-on detector on the limiter's half tap holds the state reset and ready low.
     - monitor_ramp bench, from zero and from 0.5 V with the latch preset both ways by .ic: ready rises once and never before the upper threshold at tt, ss_cold and ff_hot; the detector releases between 0.87 and 0.94 V. Rows of our own.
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
     - One fall of 0.10 mV read as a rise in 19 decisions at tt, and the .noise estimate is 0.73 mV. Open, listed.
