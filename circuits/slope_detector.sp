* slope_detector: switched-MIM rise sampler with autozeroed StrongARM

* Logic cells, all powered from storage

.subckt slope_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire y vss 1f
.ends slope_inv

* slow inverter for small gap delays
.subckt slope_delay a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire1 mid vss 3f
cwire2 y vss 3f
.ends slope_delay

.subckt slope_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
cwire y vss 1f
cstack mid vss 0.5f
.ends slope_nand2

.subckt slope_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
cwire y vss 1f
cstack1 mid1 vss 0.5f
cstack2 mid2 vss 0.5f
.ends slope_nand3

.subckt slope_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwire y vss 1f
cstack mid vss 0.5f
.ends slope_nor2

.subckt slope_and2 a b y vdd vss
xnand a b yb vdd vss slope_nand2
xinv yb y vdd vss slope_inv
.ends slope_and2

.subckt slope_and3 a b c y vdd vss
xnand a b c yb vdd vss slope_nand3
xinv yb y vdd vss slope_inv
.ends slope_and3

* set-reset latch, both inputs low holds
.subckt slope_latch set reset q qb vdd vss
xnq reset qb q vdd vss slope_nor2
xnqb set q qb vdd vss slope_nor2
.ends slope_latch

* static master-slave flip-flop, rising edge
.subckt slope_flop d clock q qb vdd vss
xckb clock clock_bar vdd vss slope_inv
xtm_n d clock_bar master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtm_p d clock master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xim master master_bar vdd vss slope_inv
xifm master_bar master_fb vdd vss slope_inv
xfm_n master_fb clock master vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfm_p master_fb clock_bar master vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts_n master_bar clock slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xts_p master_bar clock_bar slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xis slave q vdd vss slope_inv
xifs q slave_fb vdd vss slope_inv
xfs_n slave_fb clock_bar slave vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfs_p slave_fb clock slave vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xiq q qb vdd vss slope_inv
cw_master master vss 1f
cw_mfb master_fb vss 0.5f
cw_slave slave vss 1f
cw_sfb slave_fb vss 0.5f
.ends slope_flop

* RC delay tap: poly resistor into a MIM, squared up by a long-channel inverter.
* The long channel keeps the crowbar charge of the slow edge near 0.1 pC.
* The compare taps are cleared on the falling clock edge so that they are all
* low again long before the next rising edge; only the start tap times a
* falling edge.
.subckt slope_tap a y clear vdd vss length=150
xres a node vss sky130_fd_pr__res_high_po w=0.35 l={length}
xclear node clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xcap node vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xp1 mid node vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1 mid node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv mid y vdd vss slope_inv
cwire_node node vss 2f
cwire_mid mid vss 1f
.ends slope_tap

* Rise sampler node: hold MIM from storage to the node, reset switch to vss
.subckt slope_hold node reset vdd vss
xc1 node vdd sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc2 node vdd sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc3 node vdd sky130_fd_pr__cap_mim_m3_1 w=43 l=43
xc4 node vdd sky130_fd_pr__cap_mim_m3_1 w=43 l=43
* short channel for a 6 ns reset; when off it sees only the storage change since release
xsw node reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire node vss 3f
.ends slope_hold

* Preamplifier with output offset storage
.subckt slope_preamp gate_p gate_n latch_p latch_n enable autozero vdd vss
xen enable enable_bar vdd vss slope_inv

* The low-threshold devices leak about 100 nA at tt when merely biased off,
* so a standard-threshold header cuts their supply between compares.
xheader supply enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias, on only while enabled; about 20 uA of tail at 1.45 V
xbias bias bias supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias bias bias_low vss sky130_fd_pr__res_high_po w=0.35 l=110
xbias_on bias_low enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_off bias enable supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail tail bias supply supply sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair in its own well, low threshold because the held nodes sit at vss
xin_p pre_n gate_p tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_n pre_p gate_n tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Resistor loads hold the output near 0.25 V at 1.45 V storage,
* below the input pair's source; the gain is about 2 at 1.2 V.
xload_p pre_p vss vss sky130_fd_pr__res_high_po w=0.35 l=22
xload_n pre_n vss vss sky130_fd_pr__res_high_po w=0.35 l=22

* offset storage; its size trades kT/C against settling during autozero
xoos_p latch_p pre_p sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xoos_n latch_n pre_n sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xaz_p latch_p autozero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xaz_n latch_n autozero vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_supply supply vss 2f
cw_bias bias vss 2f
cw_bias_low bias_low vss 1f
cw_tail tail vss 2f
cw_pre_p pre_p vss 3f
cw_pre_n pre_n vss 3f
cw_latch_p latch_p vss 2f
cw_latch_n latch_n vss 2f
.ends slope_preamp

* Second gain stage; it gives the latch a low-impedance drive, because latch
* kickback on the floating offset-storage nodes flips millivolt decisions.
.subckt slope_gain in_p in_n out_p out_n enable vdd vss
xen enable enable_bar vdd vss slope_inv
xheader supply enable_bar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbias bias bias supply supply sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbias bias bias_low vss sky130_fd_pr__res_high_po w=0.35 l=220
xbias_on bias_low enable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off bias enable supply supply sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtail tail bias supply supply sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_p out_n in_p tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin_n out_p in_n tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xload_p out_p vss vss sky130_fd_pr__res_high_po w=0.35 l=75
xload_n out_n vss vss sky130_fd_pr__res_high_po w=0.35 l=75
* 50 fF on each output soaks up the latch kickback
xkick_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xkick_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cw_supply supply vss 2f
cw_bias bias vss 2f
cw_bias_low bias_low vss 1f
cw_tail tail vss 2f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
.ends slope_gain

* StrongARM with pfet inputs, outputs reset low
.subckt slope_strongarm in_p in_n out_p out_n fire_bar vdd vss
* small input pair and a soft tail keep the kickback into the drive nodes low
xtail common fire_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_p side_p in_p common vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_n side_n in_n common vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_p out_p out_n side_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcp_n out_n out_p side_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcn_p out_p out_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_n out_n out_p vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs_op out_p fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs_on out_n fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs_sp side_p fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrs_sn side_n fire_bar vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_common common vss 2f
cw_side_p side_p vss 1f
cw_side_n side_n vss 1f
cw_out_p out_p vss 2f
cw_out_n out_n vss 2f
.ends slope_strongarm

* Input mux switch from a hold node to a preamp gate, minimum size to keep its kick small
.subckt slope_mux node gate control vss
xsw node control gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slope_mux


.subckt slope_detector vstore clk grew rise_ok vss

* Clock buffer and delay taps
xck_in clk clk_bar vstore vss slope_inv
xck_buf clk_bar clk_buf vstore vss slope_inv
* start-sample tap, at least 25 ns at ff_hot
xtap1 clk_buf tap1 vss vstore vss slope_tap length=220
* autozero gets the longest phase, since the preamplifier settles it through the storage capacitors
xtap2 tap1 tap2 clk_bar vstore vss slope_tap length=300
xtap3 tap2 tap3 clk_bar vstore vss slope_tap length=125
xtap4 tap3 tap4 clk_bar vstore vss slope_tap length=125
xtap5 tap4 tap5 clk_bar vstore vss slope_tap length=60
xtap6 tap5 tap6 clk_bar vstore vss slope_tap length=125
xtap7 tap6 tap7 clk_bar vstore vss slope_tap length=60
xtap1_inv tap1 tap1_bar vstore vss slope_inv
xtap2_inv tap2 tap2_bar vstore vss slope_inv
xtap5_inv tap5 tap5_bar vstore vss slope_inv
xtap7_inv tap7 tap7_bar vstore vss slope_inv

* Short delays that order the switch edges inside a phase
xdly3a tap3 tap3_a vstore vss slope_delay
xdly3b tap3_a tap3_b vstore vss slope_delay
xdly3c tap3_b tap3_c vstore vss slope_delay
xdly5a tap5 tap5_a vstore vss slope_delay
xdly5b tap5_a tap5_b vstore vss slope_delay
xdly5c tap5_b tap5_c vstore vss slope_delay
xdly5d tap5_c tap5_d vstore vss slope_delay
xdly5e tap5_d tap5_e vstore vss slope_delay
xdly7a tap7 tap7_a vstore vss slope_delay
xdly7b tap7_a tap7_b vstore vss slope_delay
xdly7c tap7_b tap7_c vstore vss slope_delay
xdly7d tap7_c tap7_d vstore vss slope_delay
xtap3c_inv tap3_c tap3_c_bar vstore vss slope_inv
xtap5b_inv tap5_b tap5_b_bar vstore vss slope_inv
xtap5c_inv tap5_c tap5_c_bar vstore vss slope_inv
xtap7b_inv tap7_b tap7_b_bar vstore vss slope_inv
xtap7d_inv tap7_d tap7_d_bar vstore vss slope_inv

* Compare phases
* The gates connect only after the preamplifier is on and disconnect before
* it turns off, so that its turn-on kick never lands on a hold node.
xen clk_buf tap7_d_bar enable vstore vss slope_and2
xtap0 clk_buf tap0 clk_bar vstore vss slope_tap length=60
xbase tap0 tap7_b_bar base vstore vss slope_and2
xaz clk_buf tap2_bar autozero vstore vss slope_and2
xgap3 tap3_a tap3_c_bar gap3 vstore vss slope_nand2
xgap5 tap5_a tap5_c_bar gap5 vstore vss slope_nand2
xreq_p base gap3 gap5 request_p vstore vss slope_and3
xreq_n base gap3 request_n vstore vss slope_and2
xsel_p tap3_b tap5_b_bar sel_p vstore vss slope_and2
xsel_p_inv sel_p sel_p_bar vstore vss slope_inv
xsel_n_inv tap3_b sel_n_bar vstore vss slope_inv
xthr tap5_e tap7_bar threshold vstore vss slope_and2
xfire_grew tap4 tap5_bar fire_grew vstore vss slope_and2
xfire_ok tap6 tap7_bar fire_ok vstore vss slope_and2
xfire fire_ok fire_grew fire_bar vstore vss slope_nor2

* Non-overlap between each gate's input switches and its ground switch
xreq_p_inv request_p request_p_bar vstore vss slope_inv
xmux_on_p request_p_bar ground_p_late mux_on_p vstore vss slope_nor2
xground_p request_p mux_on_p_late ground_p vstore vss slope_nor2
xmux_p_late mux_on_p mux_on_p_late vstore vss slope_delay
xground_p_late ground_p ground_p_late vstore vss slope_delay
xreq_n_inv request_n request_n_bar vstore vss slope_inv
xmux_on_n request_n_bar ground_n_late mux_on_n vstore vss slope_nor2
xground_n request_n mux_on_n_late ground_n vstore vss slope_nor2
xmux_n_late mux_on_n mux_on_n_late vstore vss slope_delay
xground_n_late ground_n ground_n_late vstore vss slope_delay

* Bank select, toggles on the falling clock edge
xbank bank_bar clk_bar bank bank_bar vstore vss slope_flop

* Reset latches of the four hold nodes
xset_as bank clk_buf tap7_d set_a_start vstore vss slope_and3
xset_bs bank_bar clk_buf tap7_d set_b_start vstore vss slope_and3
xclr_as bank_bar clk_bar tap1_bar clear_a_start vstore vss slope_and3
xclr_bs bank clk_bar tap1_bar clear_b_start vstore vss slope_and3
xset_ae bank clk_buf tap7_d set_a_end vstore vss slope_and3
xset_be bank_bar clk_buf tap7_d set_b_end vstore vss slope_and3
xclr_ae bank_bar clk_buf tap1_bar clear_a_end vstore vss slope_and3
xclr_be bank clk_buf tap1_bar clear_b_end vstore vss slope_and3
xrl_as set_a_start clear_a_start reset_a_start reset_a_start_bar vstore vss slope_latch
xrl_bs set_b_start clear_b_start reset_b_start reset_b_start_bar vstore vss slope_latch
xrl_ae set_a_end clear_a_end reset_a_end reset_a_end_bar vstore vss slope_latch
xrl_be set_b_end clear_b_end reset_b_end reset_b_end_bar vstore vss slope_latch

* Hold nodes
xhold_as hold_a_start reset_a_start vstore vss slope_hold
xhold_ae hold_a_end reset_a_end vstore vss slope_hold
xhold_bs hold_b_start reset_b_start vstore vss slope_hold
xhold_be hold_b_end reset_b_end vstore vss slope_hold

* Input switch controls
* Bank A holds the previous rise while bank is high. The positive gate sees the
* previous start, then the previous end for grew, then the start again for rise_ok.
xgp_as mux_on_p sel_p_bar bank gp_a_start vstore vss slope_and3
xgp_bs mux_on_p sel_p_bar bank_bar gp_b_start vstore vss slope_and3
xgp_ae mux_on_p sel_p bank gp_a_end vstore vss slope_and3
xgp_be mux_on_p sel_p bank_bar gp_b_end vstore vss slope_and3
xgn_as mux_on_n sel_n_bar bank_bar gn_a_start vstore vss slope_and3
xgn_bs mux_on_n sel_n_bar bank gn_b_start vstore vss slope_and3
xgn_ae mux_on_n tap3_b bank_bar gn_a_end vstore vss slope_and3
xgn_be mux_on_n tap3_b bank gn_b_end vstore vss slope_and3

* Input switches; every hold node carries one switch to each gate
xmp_as hold_a_start gate_p gp_a_start vss slope_mux
xmp_bs hold_b_start gate_p gp_b_start vss slope_mux
xmp_ae hold_a_end gate_p gp_a_end vss slope_mux
xmp_be hold_b_end gate_p gp_b_end vss slope_mux
xmn_as hold_a_start gate_n gn_a_start vss slope_mux
xmn_bs hold_b_start gate_n gn_b_start vss slope_mux
xmn_ae hold_a_end gate_n gn_a_end vss slope_mux
xmn_be hold_b_end gate_n gn_b_end vss slope_mux
* Each gate is grounded before it is connected, so every connection takes the
* same fraction of the hold node's voltage and the sharing only scales the rises.
xground_gate_p gate_p ground_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xground_gate_n gate_n ground_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Minimum-rise threshold, 2.0 mV at 1.45 V; the dummy keeps both gates equally loaded
xthr_cap gate_n threshold sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xthr_dummy gate_p vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* Comparator
xpre gate_p gate_n latch_p latch_n enable autozero vstore vss slope_preamp
xgain latch_p latch_n drive_p drive_n enable vstore vss slope_gain
xarm drive_p drive_n arm_p arm_n fire_bar vstore vss slope_strongarm

* Decision latches and output drivers
* The latch outputs see only an inverter each, since the floating stack node of
* a gating NAND remembers the last decision and kicks the next one towards it.
xarm_p_inv arm_p arm_p_bar vstore vss slope_inv
xarm_n_inv arm_n arm_n_bar vstore vss slope_inv
xarm_p_buf arm_p_bar decided_p vstore vss slope_inv
xarm_n_buf arm_n_bar decided_n vstore vss slope_inv
xok_set fire_ok decided_n ok_set vstore vss slope_and2
xok_clr fire_ok decided_p ok_clear vstore vss slope_and2
xgrew_set fire_grew decided_n grew_set vstore vss slope_and2
xgrew_clr fire_grew decided_p grew_clear vstore vss slope_and2
xok_latch ok_set ok_clear ok_q ok_qb vstore vss slope_latch
xgrew_latch grew_set grew_clear grew_q grew_qb vstore vss slope_latch
xok_out ok_qb rise_ok vstore vss slope_inv
xgrew_out grew_qb grew vstore vss slope_inv

* Wire loads
cw_clk clk vss 2f
cw_clk_bar clk_bar vss 2f
cw_clk_buf clk_buf vss 3f
cw_tap0 tap0 vss 1f
cw_tap1 tap1 vss 2f
cw_tap2 tap2 vss 1f
cw_tap3 tap3 vss 1f
cw_tap4 tap4 vss 1f
cw_tap5 tap5 vss 1f
cw_tap6 tap6 vss 1f
cw_tap7 tap7 vss 2f
cw_bank bank vss 3f
cw_bank_bar bank_bar vss 3f
cw_mux_on_p mux_on_p vss 3f
cw_mux_on_n mux_on_n vss 3f
cw_ground_p ground_p vss 1f
cw_ground_n ground_n vss 1f
cw_gate_p gate_p vss 3f
cw_gate_n gate_n vss 3f
cw_threshold threshold vss 1f
cw_fire_bar fire_bar vss 2f
cw_arm_p arm_p vss 1f
cw_arm_n arm_n vss 1f
cw_reset_as reset_a_start vss 1f
cw_reset_ae reset_a_end vss 1f
cw_reset_bs reset_b_start vss 1f
cw_reset_be reset_b_end vss 1f
cw_grew grew vss 2f
cw_rise_ok rise_ok vss 2f
.ends slope_detector
