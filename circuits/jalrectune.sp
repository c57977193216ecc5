* jalrectune harvester top level

.subckt jalrectune rf_p rf_n vstore vss clk vref ibias opt_hi
+ sc0 sc1 sc2 sc3 sc4 sc5 c0 c1 c2 c3 c4 c5 ready

* RF path
xrect rf_p rf_n vstore vss rectifier
xbank rf_p rf_n c0 c1 c2 c3 c4 c5 vstore vss bank
xmux sc0 sc1 sc2 sc3 sc4 sc5 l0 l1 l2 l3 l4 l5 ready c0 c1 c2 c3 c4 c5 vstore vss code_mux

* search blocks
xdet vstore clk grew rise_ok vss slope_detector
xmon vstore vref opt_hi clk half ready vss monitor
xlim vstore vstore vref ibias clamp half vss limiter

* search logic
* The bridges only carry logic levels: every analog block sees kit cells on storage, never a bridge.
abridge_in [clk ready grew rise_ok clamp sc0 sc1 sc2 sc3 sc4 sc5]
+ [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5] logic_in
alogic [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5]
+ [dl0 dl1 dl2 dl3 dl4 dl5] search_logic
abridge_out [dl0 dl1 dl2 dl3 dl4 dl5] [l0 l1 l2 l3 l4 l5] logic_out
.model logic_in adc_bridge in_low=0.45 in_high=0.55
* A high level at the top of the storage range keeps the mux inputs off their rail for any storage voltage.
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model search_logic d_cosim simulation="$ROOT/build/cosim/search_cosim.so"

* wire loads
cw_grew grew vss 2f
cw_rise rise_ok vss 2f
cw_clamp clamp vss 2f
cw_half half vss 1f
cw_l0 l0 vss 1f
cw_l1 l1 vss 1f
cw_l2 l2 vss 1f
cw_l3 l3 vss 1f
cw_l4 l4 vss 1f
cw_l5 l5 vss 1f
.ends jalrectune
