# Storage monitor: recharge inside the rise window

**Failure.** In the whole-circuit search run at tt the rise of every step was about 7 mV at a code where the
rectifier alone gives about 15 mV into 250 pF, and the detector read most rises as too small. The monitor
tied its divider back to storage about 40 ns after the falling edge of the clock, once its delayed clock had
fallen, and charged its 0.6 pF delay capacitor through the whole low phase. Both fall inside the rise window,
which opens about 35 ns after the falling edge and closes on the rising edge: about 1.85 pC a step, 7.4 mV on
250 pF, taken from every rise (design review, finding 15).

**Fix.** The monitor now runs on the inverted clock: its first inverter gives the internal `ck` directly,
so `ck` is high while `clk` is low. It samples the divider at the falling edge of `clk` and decides in the low
phase, and the divider and the delay capacitor are recharged in the high phase of `clk`, after the detector
has taken the end of the rise and before it takes the start of the next. What stays in the window is the
StrongARM's evaluation and its gate drives, a few tens of femtocoulombs a step, the same in every step while
the state does not change. The block's sizes did not change.

**Bench.** The threshold bench stepped storage at 0.6 us, which with the new phases falls in the monitor's
sample phase. The power-on detector then let go while a decision taken on a divider that had not been reset
since the operating point was still held, and `ready` rose at every trial of the two rising thresholds (999,
no threshold found in the window, in all 30 samples at tt). The step now comes at 0.85 us, in the high phase of
the clock while the divider is tied to storage, and `ready` is read at 1.85 us, after the decisions that follow
the samples at 1.0 and 1.5 us. With that, `signoff sim signoff/jalrectune.toml monitor --corner tt` gave the
four thresholds within -23.0 to +8.97 mV at 3 sigma of 30 mismatch samples (schematic).

**Still open.** The monitor still draws about 6 uA in fast mode against the 1.0 uA of finding 15, and one
decision taken on a divider that was never reset can still reach the latch when the power-on detector lets go
during the monitor's sample phase straight from an operating point. In a start-up from zero the divider is
reset every period long before the power-on detector lets go.

**Closed.** Both open points were closed by the change in the note "Storage monitor: decision rate". The monitor
now decides once in 16 periods while `ready` is high, with its phase registered on the rising edge of `clk`, and
it holds the divider tied to storage until the power-on detector lets go.
