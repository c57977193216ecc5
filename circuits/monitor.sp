* storage monitor

.subckt monitor vstore vref opt_hi clk half ready vss

* gates
* Every logic pfet is 0.18 um long. A 0.15 um pfet_01v8 leaks about 10 nA/um at
* ff_hot, which set most of the draw there and made the charge in the rise window
* follow the counter's state.
.subckt monitor_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, for leakage
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for even edges
.ends monitor_inv

.subckt monitor_inv_x2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the StrongARM clock and the ready pin
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet
.ends monitor_inv_x2

.subckt monitor_nand2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
cw1 n1 vss 0.5f
.ends monitor_nand2

.subckt monitor_nand3 a b c y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
cw1 n1 vss 0.5f
cw2 n2 vss 0.5f
.ends monitor_nand3

.subckt monitor_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
xpb y b p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ two in series
cw1 p1 vss 0.5f
.ends monitor_nor2

.subckt monitor_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
xpb p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
xpc y c p2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three in series
cw1 p1 vss 0.5f
cw2 p2 vss 0.5f
.ends monitor_nor3

.subckt monitor_flop c cb d forcen s sb vdd vss
* static flop, rising edge of c
* The slave node s holds the inverse of d. Low forcen holds s high through the
* master's gate rather than a pull-down, so the force never fights an open pass
* gate. The keepers are clocked, because at ss_cold and 1.05 V even a 0.42/4 nfet
* keeper beats two series pfets.

* master, open while c is low
xmn d cb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp d c a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn1 b a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfn2 n1 forcen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfpa b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfpb b forcen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmp1 k1 b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmp2 a cb k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmn2 a c k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkmn1 k2 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, open while c is high
xsn b c s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp b cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon sb s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop sb s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xksp1 k3 sb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksp2 s c k3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksn2 s cb k4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xksn1 k4 sb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

cw1 a vss 0.5f
cw2 b vss 1f
cw3 s vss 1f
cw4 n1 vss 0.2f
cw5 k1 vss 0.2f
cw6 k2 vss 0.2f
cw7 k3 vss 0.2f
cw8 k4 vss 0.2f
.ends monitor_flop

* clock phases
* The monitor's phase ck comes from a toggle on the rising edge of clk, so it
* samples the divider at a rising edge, decides in that high phase and holds its
* answer through the low phase. The divider and the delay capacitor are recharged
* after the next rising edge. Every edge and every recharge then falls in the high
* phase of clk, outside the rise window, in the periods that decide and in those
* that do not. The power-on detector holds the toggle with phase low, so the
* divider stays tied to storage until it lets go.
xclkb clk clkb vstore vss monitor_inv
xphase clk clkb phasen rstn phasen phase vstore vss monitor_flop

* decision rate
* A counter on the falling edge of phase passes one phase pulse in eight to ck
* while ready is high, one period in 16. While the state is reset the counter is
* held at 000, so ck follows phase and the monitor decides every other period.
* The counter only moves while phase is low, and it is at 000 whenever a set or
* clear changes the state, so a decision is never cut short.
xcount0 phasen phase count0n q count0n count0 vstore vss monitor_flop
xcount1 count0n count0 count1n q count1n count1 vstore vss monitor_flop
xcount2 count1n count1 count2n q count2n count2 vstore vss monitor_flop
xturn count0n count1n count2n turnn vstore vss monitor_nand3
xck phasen turnn ck vstore vss monitor_nor2
xckb ck ckb vstore vss monitor_inv

* The StrongARM fires on a copy of ck delayed by about 40 ns, so that the sampled
* divider has settled to well under 0.1 mV before the decision. The delay node is
* pulled back to storage directly when ck falls, because through the resistor its
* tail would run into the rise window at ss_cold.
xrd1 ck rdrive vstore vss monitor_inv
xrd rdrive rdelay vss sky130_fd_pr__res_high_po w=0.35 l=160 $ 150 kohm, with the MIM below a 45 ns RC
xcd rdelay vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, half the charge of a 0.6 pF delay
xrdp rdelay ck vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ recharges the delay node within 5 ns
xrd2 rdelay ckd vstore vss monitor_inv

* Evaluation is held after ck falls until the StrongARM has decided, and the
* divider reset waits for the end of evaluation. At ss_cold below about 1.15 V
* of storage the decision can take longer than the high phase of the 2 MHz clock.
xdone oa ob done vstore vss monitor_nand2
xdoneb done doneb vstore vss monitor_inv
xstop ckd doneb stop vstore vss monitor_nor2
xfire stop fireb fire vstore vss monitor_nor2
xfireb ckd fire fireb vstore vss monitor_nor2
xevn fire evn vstore vss monitor_inv
xev evn ev vstore vss monitor_inv_x2
xpg ckb fireb pg vstore vss monitor_nand2
xpgl pg pgl vstore vss monitor_inv

* divider, 5 x 5 um units (53 fF), 37 to ground and 51 + 16 + 24 + 8 switched
xu1 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu2 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu3 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu4 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu5 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu6 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu7 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu8 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu9 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu10 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu11 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu12 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu13 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu14 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu15 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu16 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu17 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu18 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu19 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu20 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu21 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu22 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu23 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu24 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu25 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu26 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu27 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu28 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu29 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu30 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu31 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu32 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu33 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu34 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu35 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu36 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu37 mid vss sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu38 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu39 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu40 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu41 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu42 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu43 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu44 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu45 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu46 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu47 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu48 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu49 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu50 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu51 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu52 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu53 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu54 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu55 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu56 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu57 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu58 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu59 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu60 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu61 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu62 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu63 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu64 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu65 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu66 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu67 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu68 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu69 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu70 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu71 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu72 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu73 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu74 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu75 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu76 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu77 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu78 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu79 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu80 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu81 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu82 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu83 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu84 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu85 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu86 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu87 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu88 mid t51 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu89 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu90 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu91 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu92 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu93 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu94 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu95 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu96 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu97 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu98 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu99 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu100 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu101 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu102 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu103 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu104 mid t16 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu105 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu106 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu107 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu108 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu109 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu110 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu111 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu112 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu113 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu114 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu115 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu116 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu117 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu118 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu119 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu120 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu121 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu122 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu123 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu124 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu125 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu126 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu127 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu128 mid t24 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu129 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu130 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu131 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu132 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu133 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu134 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu135 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xu136 mid t8 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0
xtrim mid t51 sky130_fd_pr__cap_mim_m3_1 w=6.15 l=6.15 $ 1.5 units, raises every threshold 19 mV to cancel the parasitics on mid

* divider reset to storage
xdm mid pg vstore vstore sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ time constant 15 ns at 1.05 V ss_cold, L against leakage at ff_hot
xd51 t51 pg vstore vstore sky130_fd_pr__pfet_01v8 w=12 l=0.2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 15 ns at 1.05 V ss_cold, L against leakage into a grounded group at ff_hot
xd16 t16 pg vstore vstore sky130_fd_pr__pfet_01v8 w=4.5 l=0.2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ scaled to its group
xd24 t24 pg vstore vstore sky130_fd_pr__pfet_01v8 w=6 l=0.2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled to its group
xd8 t8 pg vstore vstore sky130_fd_pr__pfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ scaled to its group

* sample switches, each group grounded while it is selected
xs51 ckb pgl s51 vstore vss monitor_nor2
xs16 ckb pgl n16 s16 vstore vss monitor_nor3
xs24 ckb pgl q s24 vstore vss monitor_nor3
xs8 ckb pgl n8 s8 vstore vss monitor_nor3
xg51 t51 s51 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles its group in under 30 ns
xg16 t16 s16 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles its group in under 30 ns
xg24 t24 s24 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles its group in under 30 ns
xg8 t8 s8 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles its group in under 30 ns

* threshold select
xopt opt_hi n16 vstore vss monitor_inv
xsel8 opt_hi qb n8 vstore vss monitor_nand2

* StrongARM
xtail tail ev vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ pulls the pair sources low within 1 ns
xtp tail ev vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the pair off while the divider settles
xia xa mid tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair sigma 1.2 mV, and the current to decide in 150 ns at ss_cold
xib xb vref tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched to xia
xna oa ob xa vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch share about 1.5 mV at the input
xnb ob oa xb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xna
xpa oa ob vstore vstore sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ latch share about 1.3 mV at the input
xpb ob oa vstore vstore sky130_fd_pr__pfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matched to xpa
xra oa ev vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xrb ob ev vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge, minimum
xrxa xa ev vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the pair off, so its gate charge stays out of the sample
xrxb xb ev vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xrxa
xref vref vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF, near the divider seen from mid, so both inputs move alike when the pair kicks back

* hysteresis state, cleared by the power-on detector
* The StrongARM is only heard while fire is high. At 1 kHz and ff_hot, mid leaks up during
* the hold, and the pair can flip the outputs while they precharge.
xoa oa sa vstore vss monitor_inv
xob ob sb vstore vss monitor_inv
xset sa rstn fire setn vstore vss monitor_nand3
xclr sb fire clrn vstore vss monitor_nand2
xq setn qb q vstore vss monitor_nand2
xqb clrn q rstn qb vstore vss monitor_nand3

* output
xrdy q rstn readyn vstore vss monitor_nand2
xout readyn ready vstore vss monitor_inv_x2

* power-on detector
* The mirror loads the sense device with the current of its twin on vref, so the detector
* lets go when half passes vref, near 0.93 V of storage at every corner.
xpsense pdet half vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one gate on half, 1.8 nA at tt
xpref pmir vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xpsense
xpmd1 pmd pmir vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror input, short for a low threshold
xpmd2 pmir pmir pmd vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked, as the output
xpmo1 pmo pmir vstore vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xpmd1, beats xpsense by 1000 below 0.45 V at ss_cold
xpmo2 pdet pmir pmo vstore sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the drain swing, so the copy holds at 1.2 V
xpmh phys pmir vstore vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 15% extra pull-up while held, some 10 mV of hysteresis
xpsw pdet rdet phys vstore sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
* The first inverter keeps a 0.15 um pfet, as in the first cut. With a 0.18 um
* pfet the draw at 0.4 V and ff_hot nearly doubled.
xpi1n rdet pdet vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the inverter
xpi1p rdet pdet vstore vstore sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the inverter
xpi2 rdet rst vstore vss monitor_inv
xpi3 rst rstn vstore vss monitor_inv

* wire loads
cw1 ckb vss 2f
cw2 ck vss 2f
cw3 pg vss 3f
cw4 pgl vss 2f
cw5 rdrive vss 1f
cw6 rdelay vss 2f
cw7 ckd vss 1f
cw8 done vss 1f
cw9 doneb vss 1f
cw10 stop vss 1f
cw11 fire vss 1f
cw12 fireb vss 1f
cw13 evn vss 1f
cw14 ev vss 3f
cw15 mid vss 3f
cw16 t51 vss 2f
cw17 t16 vss 1f
cw18 t24 vss 1f
cw19 t8 vss 1f
cw20 s51 vss 1f
cw21 s16 vss 1f
cw22 s24 vss 1f
cw23 s8 vss 1f
cw24 n16 vss 1f
cw25 n8 vss 1f
cw26 tail vss 1f
cw27 xa vss 1f
cw28 xb vss 1f
cw29 oa vss 1f
cw30 ob vss 1f
cw31 sa vss 1f
cw32 sb vss 1f
cw33 setn vss 1f
cw34 clrn vss 1f
cw35 q vss 2f
cw36 qb vss 2f
cw37 readyn vss 1f
cw38 pdet vss 1f
cw39 pmir vss 1f
cw40 pmd vss 0.5f
cw41 pmo vss 0.5f
cw42 phys vss 0.5f
cw43 rdet vss 1f
cw44 rst vss 1f
cw45 rstn vss 2f
cw46 phasen vss 1f
cw47 phase vss 1f
cw48 count0 vss 1f
cw49 count1 vss 1f
cw50 count2 vss 0.5f
cw51 count0n vss 1f
cw52 count1n vss 1f
cw53 count2n vss 1f
cw54 turnn vss 0.5f
cw55 clkb vss 1f

.ends monitor
