* jalrectune bank code multiplexer

.subckt code_mux s0 s1 s2 s3 s4 s5 l0 l1 l2 l3 l4 l5 ready b0 b1 b2 b3 b4 b5 vstore vss

* start code while ready is low, logic code after
* mux2_1 cells on storage need no clock, so the bank holds the start code from the first volt.
xm0 s0 l0 ready vss vss vstore vstore b0 sky130_fd_sc_hd__mux2_1
xm1 s1 l1 ready vss vss vstore vstore b1 sky130_fd_sc_hd__mux2_1
xm2 s2 l2 ready vss vss vstore vstore b2 sky130_fd_sc_hd__mux2_1
xm3 s3 l3 ready vss vss vstore vstore b3 sky130_fd_sc_hd__mux2_1
xm4 s4 l4 ready vss vss vstore vstore b4 sky130_fd_sc_hd__mux2_1
xm5 s5 l5 ready vss vss vstore vstore b5 sky130_fd_sc_hd__mux2_1

* wire loads
cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_b4 b4 vss 2f
cw_b5 b5 vss 2f
cw_ready ready vss 3f
.ends code_mux
