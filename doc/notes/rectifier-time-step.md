# Rectifier and bank: the result moved with the time step

Early harvest runs used the gear method with a 60 ps maximum step, about 19 points an RF cycle. At code 22 they gave
113 nA where a 30 ps step gave 3.3 nA, and near the peak a 15 ps step still moved the current by 15% against 30 ps.

Cause: the tank has a loaded Q of 10 to 20, and gear integration adds numerical damping that grows with the step, so the
swing and with it the rectified current depend on the step as much as on the circuit.

Fix: every RF bench uses the trapezoidal default with a 20 ps maximum step (58 points a cycle) and reltol=1e-4, which
the sign-off configuration sets for every run. The harvest bench also prints `settle_change_pct`, the change of the
storage current between the last two 150 ns windows, so that an unsettled run shows.
