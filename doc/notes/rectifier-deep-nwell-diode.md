# Rectifier: deep n-well diode stalls Newton

The first rectifier netlist gave each upper stage its isolated p-well to deep n-well junction as the kit's
`sky130_fd_pr__model__parasitic__diode_pw2dn`. A 100 ns run of the rectifier with a plain tuning capacitor then took
about ten Newton iterations for each time point, against three without the diode, and the whole RF path with the bank
ran eight times slower than its device count predicts.

Cause: the junction is always reverse-biased by storage, and the diode card's tiny series resistance and area scaling
under the kit's `scale=1u` make its companion model stiff at every step.

Fix: the junction is kept as its estimated capacitance (5 fF a stage, `cdw` in `circuits/rectifier.sp`). Its leakage is
not simulated, so the reverse-leakage row does not yet include the deep n-well junctions, which is stated with that row.
