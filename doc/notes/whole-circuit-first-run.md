# Whole circuit: storage fell and the monitor never released

The first twelve-step search run at tt (antenna at -10 dBm, 250 pF precharged to 1.45 V with 1 Mohm, start code 29,
run outside the sign-off command with `jalrectune.search.whole_run`) never raised `ready`. Storage dropped to 1.18 V in
the first 0.5 us and then fell by about 20 mV/us to 0.95 V at 7 us, so the monitor rightly held the logic in reset.
The run took about 100 minutes of CPU for 7 us.

Cause: two things. The run starts from `uic` with only storage and the rectifier's stage nodes given, because the
operating point of the whole circuit does not converge. Every capacitor between storage and an internal node at 0 V
(the limiter's 5 pF gate capacitor, the monitor's 6 pF on `vref`, the detector's hold and offset-storage capacitors)
then charges from storage at once and takes about 70 pC from the 250 pF. After that, the first-cut slope detector
draws about 12 uA on average in fast mode, which is more than the rectifier delivers five codes off resonance less the
1 Mohm load, so storage can only fall. The detector's 491 MOSFETs are also why the run is so slow: the rest of the
circuit has about 310.

Fix: the detector was rebuilt (see the note on its second cut), and the whole-circuit run now starts from a settled
state (see the note on the settled start).
