# Search logic: a release before the first falling edge skipped the start code

With storage precharged to 1.45 V, the monitor releases on the first rising clock edge, before any falling edge. The
logic loaded `start_code` only on a falling edge that found `ready` low, so the counter kept its power-up value. The
code mux hands the bank to the logic as soon as `ready` rises, and the bank went to that value. In ngspice with the
logic alone, start code 29 with `ready` rising at 242 ns and the first rising clock edge at 250 ns gave code 0 at
400 ns and 1, 2, 3 at the following steps. Verilator powers the counter up at zero, and silicon can power it up at
anything.

Cause: the load of the start code was tied to a falling edge seen with `ready` low, and nothing guaranteed such an
edge.

Fix: a flag `loaded` is cleared asynchronously while `ready` is low and set by the first falling edge that finds
`ready` high. That edge loads the start code into the counter, and until then the logic's own output is the start
code, so the bank sees the start code from power-on through the first step, whatever the registers held. The step
that begins on the loading edge already runs at the start code, so the search probes on the next edge, with the same
step count as before. `tests/test_cosim.py` keeps the sequence above (start code 29, `ready` at 242 ns, first falling
edge at 500 ns), which gave 0, 0, 1, 2, 3 with the old logic and gives 29, 29, 30, 31, 32 now. The search bench prints
the code of its first step against the start code as a row of the project's own.
