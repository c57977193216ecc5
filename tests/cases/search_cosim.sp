* search logic in ngspice through d_cosim
vclk clk 0 pulse(0 1.2 {clock_delay} 2n 2n 248n 500n)
vready ready 0 pwl(0 0 {ready_at} 0 {ready_high} 1.2)
vgrew grew 0 {grew}
vrise rise 0 {rise}
vclamp clamp 0 0
{start}
abridge_in [clk ready grew rise clamp s0 s1 s2 s3 s4 s5] [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5] logic_in
alogic [dclk dready dgrew drise dclamp ds0 ds1 ds2 ds3 ds4 ds5] [dl0 dl1 dl2 dl3 dl4 dl5] search_logic
abridge_out [dl0 dl1 dl2 dl3 dl4 dl5] [l0 l1 l2 l3 l4 l5] logic_out
.model logic_in adc_bridge in_low=0.45 in_high=0.55
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n
.model search_logic d_cosim simulation="{library}"
.tran 1n 6u
.control
run
let code = (v(l0) + 2 * v(l1) + 4 * v(l2) + 8 * v(l3) + 16 * v(l4) + 32 * v(l5)) / 1.8
let index = 0
while index < 11
  let when = {first} + index * 0.5u
  meas tran code_at find code at=$&when
  let index = index + 1
end
.endc
.end
