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

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire loads), simulated in ngspice 45 on the
kit's models. None is from an extracted layout yet, and the envelope model does not exist yet. The run that made each
figure is named beside it: `signoff sim signoff/jalrectune.toml BENCH --corner CORNER` (or the whole `signoff run`),
and its folder under `build/signoff/` keeps the decks and logs.

RESULTS_TABLE

Rows still open, with their best figures and reasons, are listed in `signoff/pending`, which CI prints.

## Getting started

The main job is a whole-circuit search run: the antenna, every analog block as transistors and the search logic
through ngspice's d_cosim, started five codes off resonance.

```
make search SPEED=fast PAV=-10 START=+5
```

The tests (the logic in ngspice, the measurement code and the command-line tools) run with

```
make test
```

Other targets: `make sweep CORNER=tt TEMP=27 PAV=-15` prints the storage current at 1.2 V for every code, and
`python -m jalrectune.gmid --dev nfet_01v8_lvt --L 0.15` prints the gm/ID and delay tables that sized the devices.
`make fit`, `make charge` and `make datasheet` belong to the model, which is not built yet.

## Sign-off

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off: it runs the
benches of `signoff/jalrectune.toml` at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.1 V and 0 C, ff_hot at
1.8 V and 70 C) and holds each figure to the locked limits in `signoff/jalrectune.limits.toml`. Only `SIGNOFF PASS`,
its last line, is signed off. Until then it ends with `SIGNOFF OPEN`, and every open item stands in `signoff/pending`.
CI (`.ci/run`) builds the logic from source, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and fails on `SIGNOFF FAIL`.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block, and the top level `jalrectune.sp` |
| rtl/ | the search logic in SystemVerilog and its d_cosim wrapper |
| benches/ | plain ngspice decks of the sign-off configuration |
| jalrectune/ | Python: command benches, measurements, `gmid`, `sweep` and `search` |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; `tests/cases/` holds the test inputs written here |
| doc/ | the design review table and notes on each design failure met so far |
