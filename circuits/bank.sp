* jalrectune 6-bit tuning bank

.subckt bank rf_p rf_n b0 b1 b2 b3 b4 b5 vstore vss

* bit drivers from storage
* buf_2 keeps each bit edge under 2 ns into up to 32 unit gates, well inside the 25 ns before the start sample.
xdrv0 b0 vss vss vstore vstore d0 sky130_fd_sc_hd__buf_2
xdrv1 b1 vss vss vstore vstore d1 sky130_fd_sc_hd__buf_2
xdrv2 b2 vss vss vstore vstore d2 sky130_fd_sc_hd__buf_2
xdrv3 b3 vss vss vstore vstore d3 sky130_fd_sc_hd__buf_2
xdrv4 b4 vss vss vstore vstore d4 sky130_fd_sc_hd__buf_2
xdrv5 b5 vss vss vstore vstore d5 sky130_fd_sc_hd__buf_2

* fixed part of C(0)
* About 130 fF puts resonance near code 25 at nominal inductance and -15 dBm.
xcfix rf_p rf_n sky130_fd_pr__cap_mim_m3_1 w=7.95 l=7.95

* bit 0, 1 unit
xu0_0 rf_p rf_n d0 vss bank_unit

* bit 1, 2 units
xu1_0 rf_p rf_n d1 vss bank_unit
xu1_1 rf_p rf_n d1 vss bank_unit

* bit 2, 4 units
xu2_0 rf_p rf_n d2 vss bank_unit
xu2_1 rf_p rf_n d2 vss bank_unit
xu2_2 rf_p rf_n d2 vss bank_unit
xu2_3 rf_p rf_n d2 vss bank_unit

* bit 3, 8 units
xu3_0 rf_p rf_n d3 vss bank_unit
xu3_1 rf_p rf_n d3 vss bank_unit
xu3_2 rf_p rf_n d3 vss bank_unit
xu3_3 rf_p rf_n d3 vss bank_unit
xu3_4 rf_p rf_n d3 vss bank_unit
xu3_5 rf_p rf_n d3 vss bank_unit
xu3_6 rf_p rf_n d3 vss bank_unit
xu3_7 rf_p rf_n d3 vss bank_unit

* bit 4, 16 units
xu4_0 rf_p rf_n d4 vss bank_unit
xu4_1 rf_p rf_n d4 vss bank_unit
xu4_2 rf_p rf_n d4 vss bank_unit
xu4_3 rf_p rf_n d4 vss bank_unit
xu4_4 rf_p rf_n d4 vss bank_unit
xu4_5 rf_p rf_n d4 vss bank_unit
xu4_6 rf_p rf_n d4 vss bank_unit
xu4_7 rf_p rf_n d4 vss bank_unit
xu4_8 rf_p rf_n d4 vss bank_unit
xu4_9 rf_p rf_n d4 vss bank_unit
xu4_10 rf_p rf_n d4 vss bank_unit
xu4_11 rf_p rf_n d4 vss bank_unit
xu4_12 rf_p rf_n d4 vss bank_unit
xu4_13 rf_p rf_n d4 vss bank_unit
xu4_14 rf_p rf_n d4 vss bank_unit
xu4_15 rf_p rf_n d4 vss bank_unit

* bit 5, 32 units
xu5_0 rf_p rf_n d5 vss bank_unit
xu5_1 rf_p rf_n d5 vss bank_unit
xu5_2 rf_p rf_n d5 vss bank_unit
xu5_3 rf_p rf_n d5 vss bank_unit
xu5_4 rf_p rf_n d5 vss bank_unit
xu5_5 rf_p rf_n d5 vss bank_unit
xu5_6 rf_p rf_n d5 vss bank_unit
xu5_7 rf_p rf_n d5 vss bank_unit
xu5_8 rf_p rf_n d5 vss bank_unit
xu5_9 rf_p rf_n d5 vss bank_unit
xu5_10 rf_p rf_n d5 vss bank_unit
xu5_11 rf_p rf_n d5 vss bank_unit
xu5_12 rf_p rf_n d5 vss bank_unit
xu5_13 rf_p rf_n d5 vss bank_unit
xu5_14 rf_p rf_n d5 vss bank_unit
xu5_15 rf_p rf_n d5 vss bank_unit
xu5_16 rf_p rf_n d5 vss bank_unit
xu5_17 rf_p rf_n d5 vss bank_unit
xu5_18 rf_p rf_n d5 vss bank_unit
xu5_19 rf_p rf_n d5 vss bank_unit
xu5_20 rf_p rf_n d5 vss bank_unit
xu5_21 rf_p rf_n d5 vss bank_unit
xu5_22 rf_p rf_n d5 vss bank_unit
xu5_23 rf_p rf_n d5 vss bank_unit
xu5_24 rf_p rf_n d5 vss bank_unit
xu5_25 rf_p rf_n d5 vss bank_unit
xu5_26 rf_p rf_n d5 vss bank_unit
xu5_27 rf_p rf_n d5 vss bank_unit
xu5_28 rf_p rf_n d5 vss bank_unit
xu5_29 rf_p rf_n d5 vss bank_unit
xu5_30 rf_p rf_n d5 vss bank_unit
xu5_31 rf_p rf_n d5 vss bank_unit

* wire loads
cw_rfp rf_p vss 40f
cw_rfn rf_n vss 40f
cw_d0 d0 vss 1f
cw_d1 d1 vss 2f
cw_d2 d2 vss 3f
cw_d3 d3 vss 4f
cw_d4 d4 vss 5f
cw_d5 d5 vss 6f
.ends bank
