* slope_detector: rise sampler with an autozeroed charge amplifier and two latching decisions

* inverter
.subckt slope_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slope_inv

* slow inverter, for RC nodes; the long channels hold the crowbar current of a slow edge down
.subckt slope_slow_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slope_slow_inv

* keeper inverter, overpowered by any pass gate
.subckt slope_weak a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slope_weak

.subckt slope_gate in out on on_bar vdd vss
xn in on out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp in on_bar out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slope_gate

.subckt slope_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_mid mid vss 0.5f
.ends slope_nor2

.subckt slope_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_mid mid vss 0.5f
.ends slope_nand2

.subckt slope_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnc low c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_mid mid vss 0.5f
cw_low low vss 0.5f
.ends slope_nand3

* Compare tap: RC from the clock or an earlier tap, read by a slow inverter
.subckt slope_tap in node node_bar vdd vss length=200 side=4
xres in node vss sky130_fd_pr__res_high_po w=0.35 l={length}
xcap node vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xinv node node_bar vdd vss slope_slow_inv
cw_node node vss 1f
.ends slope_tap

* Hold node: MIM from storage, about 9.8 pF
.subckt slope_hold node vdd
xc node vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
cw node 0 5f
.ends slope_hold

* Reset chains of the hold nodes: the bank switch sits on the node, so the
* inner nodes meet a held rise only once its bank is free
.subckt slope_reset_start node free idle ready time vss
xfree node free mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xidle mid idle low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready low ready base vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtime base time vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_mid mid vss 0.5f
cw_low low vss 0.5f
cw_base base vss 0.5f
.ends slope_reset_start

* An end node is reset only in the low phase, when no compare runs.
.subckt slope_reset_end node free ready time vss
xfree node free mid vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready mid ready low vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtime low time vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_mid mid vss 0.5f
cw_low low vss 0.5f
.ends slope_reset_end

* Charge amplifier: pmos common source on storage with a sampled sink, so its
* input follows storage as the hold nodes do. Its input is shorted to its
* output while run is high and the release tap low.
.subckt slope_amp in out sink run run_bar release release_bar vdd vss
xin out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink out sink vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb out in sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xaz_run in run_bar az vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz_release az release out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the nfet pair passes the autozero level where the pfets lose it at low storage
xaz_run_n in run az_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz_release_n az_n release_bar out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_az az vss 0.3f
cw_az_n az_n vss 0.3f
cw_out out vss 1f
.ends slope_amp

* The second stage is the same amplifier without the run switches: its input
* meets no hold node, so it may follow its output while idle.
.subckt slope_amp_inner in out sink release release_bar vdd vss
xin out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink out sink vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfb out in sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xaz_release in release out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xaz_release_n in release_bar out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_out out vss 1f
.ends slope_amp_inner

* Decision latch: an inverter autozeroed while zero_a and zero_b are high,
* which then amplifies its input step and is closed into a latch by hold
.subckt slope_latch in out zero_a zero_b hold vdd vss
xp inner in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xn inner in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_a in zero_a mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xzero_b mid zero_b inner vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xout inner out vdd vss slope_inv
xhold out hold in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_mid mid vss 0.3f
cw_inner inner vss 1f
.ends slope_latch

.subckt slope_detector vstore clk ready grew rise_ok vss

* Clock, ready and the start tap
xclk_inv clk clk_bar vstore vss slope_inv
* The start nodes let go as tap falls through the threshold of their reset
* switch, at least 25 ns after the falling edge.
xtap_res clk tap vss sky130_fd_pr__res_high_po w=0.35 l=160
xtap_cap tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Compare taps
xtap1 clk tap1 tap1_bar vstore vss slope_tap length=650 side=4
xtap2 clk tap2 tap2_bar vstore vss slope_tap length=600 side=6
xtap3 clk tap3 tap3_bar vstore vss slope_tap length=1100 side=6
* tap4 clocks the bank, so its reader is a fast inverter: a slow edge would
* leave both halves of the bank latch open and let it toggle twice
xtap4_res clk tap4 vss sky130_fd_pr__res_high_po w=0.35 l=450
xtap4_cap tap4 vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9
xtap4_read tap4 tap4_bar vstore vss slope_inv
xtap4_inv tap4_bar tap4_sharp vstore vss slope_inv
* tap5 closes the grew latch, whose hold switch passes a mid-level input, so
* it is read by a fast inverter
xtap5_res tap4 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=250
xtap5_cap tap5 vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xtap5_read tap5 tap5_bar vstore vss slope_inv
xtap6 tap5 tap6 tap6_bar vstore vss slope_tap length=400 side=3
xtap7 tap6 tap7 tap7_bar vstore vss slope_tap length=900 side=3
* the ladder behind tap4 would not empty within the low phase
xtap_clear tap7 clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Phases: run from the rising edge to tap7, and only after ready
xrun_nand clk tap7_bar ready run_bar vstore vss slope_nand3
xrun_inv run_bar run vstore vss slope_inv
* ok from tap6 to the end of run; run, not tap7, ends it, since tap7 empties
* faster than tap6 after the falling edge
xok tap6_bar run_bar ok vstore vss slope_nor2

* Bank toggle on tap4. bank high: bank A holds the rise being compared.
xmaster_gate bank_bar master tap4_bar tap4_sharp vstore vss slope_gate
xmaster_inv master master_bar vstore vss slope_inv
xmaster_keep master_bar master vstore vss slope_weak
xslave_gate master_bar slave tap4_sharp tap4_bar vstore vss slope_gate
xslave_inv slave bank vstore vss slope_inv
xslave_keep bank slave vstore vss slope_weak
xbank_inv bank bank_bar vstore vss slope_inv

* Hold nodes, one pair for each bank; the names are those of the kept copies
* of the second cut, which the carry bench reads
xa2s a2s vstore slope_hold
xa2e a2e vstore slope_hold
xb2s b2s vstore slope_hold
xb2e b2e vstore slope_hold

* Resets
* A bank is free from the end of the compare that read it as the previous
* rise until its own samples: start nodes until tap falls, end nodes until
* the rising edge.
xreset_a2s a2s bank_bar run_bar ready tap vss slope_reset_start
xreset_a2e a2e bank_bar ready clk_bar vss slope_reset_end
xreset_b2s b2s bank run_bar ready tap vss slope_reset_start
xreset_b2e b2e bank ready clk_bar vss slope_reset_end

* Plates
* Each bank has a plate into the summing node. Its plate moves from the end
* node to the start node when the bank toggles to it, and from the start to
* the end node when the bank toggles away, so the sum moves by this rise less
* the previous one. From tap6 (ok) the old plate goes back to its start node
* and both plates are kicked down, which leaves this rise less the threshold.
xplate_a_s plate_a bank a2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_a_sok plate_a ok a2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_a_e plate_a bank_bar plate_a_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_a_eok plate_a_mid tap6_bar a2e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_b_s plate_b bank_bar b2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_b_sok plate_b ok b2s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_b_e plate_b bank plate_b_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xplate_b_eok plate_b_mid tap6_bar b2e vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcouple_a plate_a sum sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcouple_b plate_b sum sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* The kick follows storage, so the threshold does: about 2 mV of rise at 1.45 V.
xkick_a tap6_bar plate_a sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
xkick_b tap6_bar plate_b sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

* Preamplifier
* The bias source runs with the compare. Both sinks take the bias until tap1
* and keep it; each stage is then released in turn, so the charge that a
* release leaves is taken up by the next stage while it is still shorted.
xbias_source bias run_bar vstore vstore sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbias_diode bias bias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtake sink tap1_bar bias vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink_off sink run_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsink_cap sink vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xamp1 sum amp1 sink run run_bar tap2 tap2_bar vstore vss slope_amp
xcouple_12 amp1 sum2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xamp2 sum2 amp2 sink tap3 tap3_bar vstore vss slope_amp_inner

* Decisions: grew latches at tap5 and holds until the next rising edge;
* rise_ok latches at the end of run and holds until the next run
xcouple_grew amp2 grew_in sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xgrew grew_in grew run tap4_bar grew_hold vstore vss slope_latch
xgrew_hold tap5_bar clk grew_hold vstore vss slope_nand2
xcouple_ok amp2 ok_in sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrise_ok ok_in rise_ok run tap4_bar run_bar vstore vss slope_latch

* Wire loads
cw_clk clk vss 3f
cw_clk_bar clk_bar vss 5f
cw_tap tap vss 2f
cw_tap1_bar tap1_bar vss 2f
cw_sink sink vss 1f
cw_tap2_bar tap2_bar vss 2f
cw_tap3_bar tap3_bar vss 2f
cw_tap4 tap4 vss 1f
cw_tap4_bar tap4_bar vss 3f
cw_tap5_bar tap5_bar vss 3f
cw_tap6_bar tap6_bar vss 3f
cw_tap7_bar tap7_bar vss 2f
cw_tap5 tap5 vss 1f
cw_grew_hold grew_hold vss 1f
cw_tap4_sharp tap4_sharp vss 2f
cw_run run vss 3f
cw_run_bar run_bar vss 4f
cw_ok ok vss 2f
cw_master master vss 1f
cw_master_bar master_bar vss 1f
cw_slave slave vss 1f
cw_bank bank vss 4f
cw_bank_bar bank_bar vss 4f
cw_plate_a plate_a vss 1f
cw_plate_b plate_b vss 1f
cw_plate_a_mid plate_a_mid vss 0.3f
cw_plate_b_mid plate_b_mid vss 0.3f
cw_sum sum vss 1f
cw_amp1 amp1 vss 1f
cw_sum2 sum2 vss 1f
cw_amp2 amp2 vss 1f
cw_bias bias vss 1f
cw_grew_in grew_in vss 0.5f
cw_ok_in ok_in vss 0.5f
cw_grew grew vss 2f
cw_rise_ok rise_ok vss 2f
.ends slope_detector
