* jalrectune harvester top level

.subckt jalrectune rf_p rf_n vstore vss clk vref ibias opt_hi
+ sc0 sc1 sc2 sc3 sc4 sc5 c0 c1 c2 c3 c4 c5 ready

* RF path
xrect rf_p rf_n vstore vss rectifier
xbank rf_p rf_n c0 c1 c2 c3 c4 c5 vstore vss bank
xmux sc0 sc1 sc2 sc3 sc4 sc5 l0 l1 l2 l3 l4 l5 ready c0 c1 c2 c3 c4 c5 vstore vss code_mux

* search blocks
xdet vstore clk ready grew rise_ok vss slope_detector
xmon vstore vref opt_hi clk half ready vss monitor
xlim vstore vstore vref ibias clamp half vss limiter

* search logic
* The bridges only carry logic levels: every analog block sees kit cells on storage, never a bridge.
abridge_in [clk ready grew rise_ok clamp sc0 sc1 sc2 sc3 sc4 sc5]
+ [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5] logic_in
alogic [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5]
+ [dl0 dl1 dl2 dl3 dl4 dl5] search_logic
abridge_out [dl0 dl1 dl2 dl3 dl4 dl5] [lb0 lb1 lb2 lb3 lb4 lb5] logic_out
* The bridge is an ideal level. 1 kohm, less than the output resistance of the flop stage inside a kit cell, adds
* a few picoseconds to its 1 ns edge into the output cell's gate and wire, and gives the time step control an RC
* edge rather than a ramp on a bare gate: with trtol kept at 7 in the runs with the logic, a bare ramp stopped a
* start-up run with "Timestep too small".
rlo0 lb0 lo0 1k
rlo1 lb1 lo1 1k
rlo2 lb2 lo2 1k
rlo3 lb3 lo3 1k
rlo4 lb4 lo4 1k
rlo5 lb5 lo5 1k
.model logic_in adc_bridge in_low=0.45 in_high=0.55
* The bridge's high level is the top of the storage range, so it never sits below the supply of the cells it drives.
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model search_logic d_cosim simulation="$ROOT/build/cosim/search_cosim.so"

* the logic's output cells, on storage like the synthesised logic, so the mux sees levels within its own supply
* (driven from the bridge at 1.8 V, a mux on 0.6 V of storage left its output at half rail where the two inputs
* disagreed)
xlo0 lo0 vss vss vstore vstore l0 sky130_fd_sc_hd__buf_2
xlo1 lo1 vss vss vstore vstore l1 sky130_fd_sc_hd__buf_2
xlo2 lo2 vss vss vstore vstore l2 sky130_fd_sc_hd__buf_2
xlo3 lo3 vss vss vstore vstore l3 sky130_fd_sc_hd__buf_2
xlo4 lo4 vss vss vstore vstore l4 sky130_fd_sc_hd__buf_2
xlo5 lo5 vss vss vstore vstore l5 sky130_fd_sc_hd__buf_2

* wire loads
cw_grew grew vss 2f
cw_rise rise_ok vss 2f
cw_clamp clamp vss 2f
cw_half half vss 1f
cw_lo0 lo0 vss 1f
cw_lo1 lo1 vss 1f
cw_lo2 lo2 vss 1f
cw_lo3 lo3 vss 1f
cw_lo4 lo4 vss 1f
cw_lo5 lo5 vss 1f
cw_l0 l0 vss 1f
cw_l1 l1 vss 1f
cw_l2 l2 vss 1f
cw_l3 l3 vss 1f
cw_l4 l4 vss 1f
cw_l5 l5 vss 1f
.ends jalrectune
