* rectifier reverse leakage, RF off
* the rectifier comes from the configuration's cells

* antenna with no signal
vap ant_p rf_n 0
ra ant_p ant_x 10
la ant_x rf_p 73n

* storage pinned at 1.5 V
xrect rf_p rf_n vstore 0 rectifier
vs vstore 0 1.5

* the same at the corner's storage voltage
vaq antq_p rfq_n 0
raq antq_p antq_x 10
laq antq_x rfq_p 73n
xrectq rfq_p rfq_n vstoreq 0 rectifier
vsq vstoreq 0 {vdd}

.control
set num_threads=1
op
let reverse_na = -i(vs) * 1e9
let reverse_at_corner_na = -i(vsq) * 1e9
print reverse_na reverse_at_corner_na
.endc
.end
