* start-up at -10 dBm, 20 pF charged from zero, released by the monitor alone
.include ../circuits/bank.sp
.include ../circuits/jalrectune.sp

* antenna, -10 dBm
va ant_p rf_n sin(0 0.08 868meg)
ra ant_p ant_x 10
la ant_x rf_p 73n

* harvester, start code 25 tied by the user
xdut rf_p rf_n vstore 0 clk vref ibias 0 vstore 0 0 vstore vstore 0 c0 c1 c2 c3 c4 c5 ready jalrectune

* storage from zero
cstore vstore 0 20p

* bench clock at 2 MHz from the corner's supply, buffered on storage so it grows with it
vclk_src clk_src 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclk clk_src clk_in 1k
xclk clk_in 0 0 vstore vstore clk sky130_fd_sc_hd__buf_4

* bench reference and bias
vref_src vref_src 0 0.4625
rref vref_src vref 10k
ibias 0 ibias 5n

.option klu
.tran 20p 5u 0 20p uic
.control
set num_threads=1
save v(vstore) v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
run
wrdata startup.txt v(vstore) v(ready) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
meas tran storage_end find v(vstore) at=5u
.endc
.end
