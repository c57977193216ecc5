# Search logic: d_cosim reverses vector bits

The first d_cosim run of the search logic held start code 5 and showed code 44 on the bank.

Cause: d_cosim puts the first node of an input or output vector on the highest bit of the Verilog port, so the listed
order `[clk ready grew ...]` arrived in reverse.

Fix: the wrapper `rtl/search_cosim.sv` reverses both vectors with streaming operators, so the netlist lists nodes in
their natural order. `tests/test_cosim.py` runs the logic in ngspice and checks the start-code bits one by one.
