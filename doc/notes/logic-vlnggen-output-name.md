# Search logic: vlnggen wrote a library called .so

`ngspice vlnggen` names its shared library after the first `.v` argument. Our sources are `.sv`, so it wrote a hidden
file `.so` in the build folder, and Verilator's `-Wall` then stopped on a register that was reset both with and without
`ready` in the first RTL.

Fix: the Makefile checks for that file and renames it to `build/cosim/search_cosim.so`. Every register of
`rtl/search.sv` now loads on the clock while `ready` is low, since the code mux already holds the bank without a clock.
