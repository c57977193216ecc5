* slope_detector: rise sampler with charge-shared rise difference and StrongARM decisions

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
xn in on out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp in on_bar out vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends slope_gate

.subckt slope_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_mid mid vss 0.5f
.ends slope_nor2

.subckt slope_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cw_mid mid vss 0.5f
.ends slope_nand2

* Compare tap: RC from the clock, cleared on the falling edge so that every
* tap is low again long before the next rising edge
* the input is the clock or an earlier tap
.subckt slope_tap in clk_bar tap_bar vdd vss length=200
xres in node vss sky130_fd_pr__res_high_po w=0.35 l={length}
xcap node vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xclear node clk_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv node tap_bar vdd vss slope_slow_inv
cw_node node vss 1f
.ends slope_tap

* StrongARM with pfet inputs for held nodes near vss; outputs held low while
* fire_bar is high. out_n wins when in_p is the lower input.
.subckt slope_arm in_p in_n out_p out_n fire_bar vdd vss wp=1 wn=1
xtail common fire_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p side_p in_p common vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_n side_n in_n common vdd sky130_fd_pr__pfet_01v8_lvt w={wn} l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcp_p out_n out_p side_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcp_n out_p out_n side_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn_p out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcn_n out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_p out_n fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_n out_p fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* The side and common nodes are cleared too, or they carry the last decision
* into the next and the charge kicked into the inputs does not all come back.
xrs_c common fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_sp side_p fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrs_sn side_n fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_common common vss 1f
cw_side_p side_p vss 1f
cw_side_n side_n vss 1f
cw_out_p out_p vss 1f
cw_out_n out_n vss 1f
.ends slope_arm

* Hold node: MIM from storage; about 2.5 pF
.subckt slope_hold node vdd
xc node vdd sky130_fd_pr__cap_mim_m3_1 w=35 l=35
cw node 0 2f
.ends slope_hold

* Share path from a hold node to a comparator node. The phase switch sits on
* the hold node, so every path meets its hold node from a node that was last
* reset with the comparator node.
.subckt slope_path node sum phase select vss
xphase node phase mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselect mid select sum vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw mid vss 0.5f
.ends slope_path

.subckt slope_detector vstore clk grew rise_ok vss

* Clock and start tap
xclk_inv clk clk_bar vstore vss slope_inv
* The start nodes let go as tap falls through the threshold of their reset
* switch, about 35 ns after the falling edge at tt.
xtap_res clk tap vss sky130_fd_pr__res_high_po w=0.35 l=140
xtap_cap tap vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Bank toggle, on the rising edge, one gate after clk_bar has released the
* end nodes of the bank that takes the new rise. bank high: bank A holds the
* rise being compared.
xmaster_gate bank_bar master clk_bar clk vstore vss slope_gate
xmaster_inv master master_bar vstore vss slope_inv
xmaster_keep master_bar master vstore vss slope_weak
xslave_gate master_bar slave clk clk_bar vstore vss slope_gate
xslave_inv slave bank vstore vss slope_inv
xslave_keep bank slave vstore vss slope_weak
xbank_inv bank bank_bar vstore vss slope_inv

* Compare taps, about 10, 70 and 130 ns after the rising edge at tt; the
* third follows the second, since a long poly line is slower than its length
xtap1 clk clk_bar tap1_bar vstore vss slope_tap length=250
xtap2 clk clk_bar tap2_bar vstore vss slope_tap length=1700
xtap3 tap2 clk_bar tap3_bar vstore vss slope_tap length=1400
xtap2_inv tap2_bar tap2 vstore vss slope_inv
xtap3_inv tap3_bar tap3 vstore vss slope_inv

* connect from tap1 to tap3, idle outside the compare; grew evaluates from
* tap2 until the next rising edge; rise_ok evaluates from tap2 to tap3 and
* its latch holds the answer
xconnect tap1_bar tap3 connect vstore vss slope_nor2
* idle falls on the rising edge itself, before the start tap can turn the
* resets of the previous bank on
xidle clk tap3_bar idle vstore vss slope_nand2
xgrew_fire clk_bar tap2 grew_fire_bar vstore vss slope_nor2
xok_fire tap2 tap3_bar ok_fire_bar vstore vss slope_nand2

* Hold nodes, two copies of each rise: copy 1 is shared with the previous
* rise's copy 2 in this compare, copy 2 keeps the rise for the next one
xa1s a1s vstore slope_hold
xa1e a1e vstore slope_hold
xa2s a2s vstore slope_hold
xa2e a2e vstore slope_hold
xb1s b1s vstore slope_hold
xb1e b1e vstore slope_hold
xb2s b2s vstore slope_hold
xb2e b2e vstore slope_hold

* Resets
* A start node is cleared from the end of the compare that used its bank's
* copy 2 until the start sample, an end node through the low phase before it
* takes the rise. Each node has a chain of its own, so the copies of a rise
* are never joined. The bank's free signal sits next to the node: a chain
* meets its node again only once the bank is free, so the charge that the
* bank and clock edges leave inside a chain never reaches a rise still held.
* a bank is free once it holds neither the compared rise nor the kept copy
xfree_a_bar idle bank_bar free_a_bar vstore vss slope_nand2
xfree_a free_a_bar free_a vstore vss slope_inv
xfree_b_bar idle bank free_b_bar vstore vss slope_nand2
xfree_b free_b_bar free_b vstore vss slope_inv
xr_a1s a1s free_a r_a1s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_a1s r_a1s tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_a2s a2s free_a r_a2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_a2s r_a2s tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_b1s b1s free_b r_b1s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_b1s r_b1s tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_b2s b2s free_b r_b2s vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_b2s r_b2s tap vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_a1e a1e free_a r_a1e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_a1e r_a1e clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_a2e a2e free_a r_a2e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_a2e r_a2e clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_b1e b1e free_b r_b1e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_b1e r_b1e clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr_b2e b2e free_b r_b2e vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrt_b2e r_b2e clk_bar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Rise difference by charge sharing
* With bank A current, pos takes a1s and b2e and neg takes a1e and b2s, so
* pos - neg is half of (this rise - previous rise), whatever the comparator's
* gain. The two nodes are cleared while idle.
xp_a1s a1s pos connect bank vss slope_path
xp_b2e b2e pos connect bank vss slope_path
xn_a1e a1e neg connect bank vss slope_path
xn_b2s b2s neg connect bank vss slope_path
xp_b1s b1s pos connect bank_bar vss slope_path
xp_a2e a2e pos connect bank_bar vss slope_path
xn_b1e b1e neg connect bank_bar vss slope_path
xn_a2s a2s neg connect bank_bar vss slope_path
* 1 pF on each sum node holds it against the comparator's kickback, which
* would otherwise land on the node between the path resistances
xcap_pos pos vstore sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcap_neg neg vstore sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xclear_pos pos idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xclear_neg neg idle vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* grew, held in the StrongARM until the next rising edge
xgrew_arm pos neg grew_p grew_n grew_fire_bar vstore vss slope_arm
* Both latch outputs see one internal inverter, and only one of those drives
* the output stage, so the load outside the block never reaches the latch.
xgrew_n_inv grew_n grew_n_bar vstore vss slope_inv
xgrew_p_inv grew_p grew_p_bar vstore vss slope_inv
xgrew_out grew_p_bar grew vstore vss slope_inv

* rise_ok on copy 2 of the current rise
* The StrongARM is reset again at tap3 while it still sits on the same copy,
* with every inner node cleared, so the charge it kicked into the copy comes
* back before the copy is shared. The threshold is a charge step: connect
* lifts the end copy through the small MIM from tap1 to tap3, around the
* compare, while the copy sits on ok_end, so the held rise must exceed
* C(kick) / 2.45 pF of storage: with 1 x 1 um about 1.1, 1.4 and 2.0 mV at
* 1.2, 1.47 and 1.75 V at tt. The charge leaves again at tap3, long before
* the copy is shared in the next compare.
xok_sa a2s bank ok_start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_sb b2s bank_bar ok_start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_ea a2e bank ok_end vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_eb b2e bank_bar ok_end vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xok_kick ok_end connect sky130_fd_pr__cap_mim_m3_1 w=1 l=1
* Its twin on ok_start, to vss, gives both inputs the same small node, so the
* StrongARM's kickback moves both alike before the hold copies take it up.
xok_kick_twin ok_start vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xok_arm ok_start ok_end ok_p ok_n ok_fire_bar vstore vss slope_arm
* Each output sees one inverter, so the latch's state never loads one side
* of the StrongARM more than the other; the NAND latch is set by the
* inverted outputs.
xok_p_inv ok_p ok_p_bar vstore vss slope_inv
xok_n_inv ok_n ok_n_bar vstore vss slope_inv
xok_set ok_p_bar ok_q_bar rise_ok vstore vss slope_nand2
xok_reset ok_n_bar rise_ok ok_q_bar vstore vss slope_nand2

* Wire loads
cw_clk clk vss 2f
cw_clk_bar clk_bar vss 4f
cw_tap tap vss 2f
cw_master master vss 2f
cw_master_bar master_bar vss 2f
cw_slave slave vss 3f
cw_bank bank vss 5f
cw_bank_bar bank_bar vss 5f
cw_tap1_bar tap1_bar vss 1f
cw_tap2_bar tap2_bar vss 1f
cw_tap3_bar tap3_bar vss 1f
cw_tap2 tap2 vss 1f
cw_tap3 tap3 vss 1f
cw_connect connect vss 5f
cw_idle idle vss 4f
cw_free_a free_a vss 3f
cw_free_b free_b vss 3f
cw_free_a_bar free_a_bar vss 1f
cw_free_b_bar free_b_bar vss 1f
cw_grew_fire_bar grew_fire_bar vss 1f
cw_grew_p_bar grew_p_bar vss 1f
cw_grew_n_bar grew_n_bar vss 1f
cw_ok_fire_bar ok_fire_bar vss 1f
cw_pos pos vss 2f
cw_neg neg vss 2f
cw_ok_start ok_start vss 1f
cw_ok_end ok_end vss 1f
cw_ok_q_bar ok_q_bar vss 1f
cw_ok_p_bar ok_p_bar vss 1f
cw_ok_n_bar ok_n_bar vss 1f
cw_grew grew vss 2f
cw_rise_ok rise_ok vss 2f
.ends slope_detector
