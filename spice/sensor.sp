* High-side current sensor
.subckt sensor VDD VSS SW SNS PWM PD IBS VSNS
xcore VDD VSS SW SNS PWM PD IBS VSNS d1 d1 sensor_core
.ends sensor

* loop node brought out twice so the stability bench can open it
.subckt sensor_core VDD VSS SW SNS PWM PD IBS VSNS d1 m3g

* bias mirror
* Every sink is a copy of one unit (W=2, L=8, 1 uA), so the bias that is
* removed at the output tracks the bias that is forced through the sense FET.
xnd1 IBS IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 16 um2 for matching, 0.2 V saturation at 1 uA
xnd2 IBS IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ second unit takes the other half of 2 uA
xnpd IBS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the mirror off in power-down

* control logic
xpi1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice NMOS width, L=0.18 for leakage
xni1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* delay PWM by about 3 ns so the replica only meets SW after the high side is on
xpd1 pwmb1 PWM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ input inverter
xnd3 pwmb1 PWM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd2 pwmd1 pwmb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnd4 pwmd1 pwmb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpd3 pwmd2 pwmd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnd5 pwmd2 pwmd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpd5 pwmd pwmd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharpens the delayed edge
xnd7 pwmd pwmd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* sense window actb = NAND(PWM, pwmd, pdb)
* The falling PWM edge passes through one gate only, so the replica leaves SW
* before the high side turns off.
xpa1 actb PWM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xpa2 actb pwmd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xpa3 actb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xna1 actb PWM na1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xna2 na1 pwmd na2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xna3 na2 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xpa4 act actb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives seven switch gates
xna4 act actb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives seven switch gates

* chopper toggle on the falling PWM edge
xpk0 ckb pwmb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ clock inverter
xnk0 ckb pwmb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xtm1n cs1 ckb cm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ master input, open while PWM is high
xtm1p cs1 pwmb1 cm1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpm1 cm1b cm1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xnm1 cm1b cm1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpm2 cm1f cm1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xnm2 cm1f cm1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xtm2n cm1f pwmb1 cm1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate
xtm2p cm1f ckb cm1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate
xts1n cm1b pwmb1 cs1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slave input, open while PWM is low
xts1p cm1b ckb cs1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps1q cq cs1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xns1q cq cs1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps2q cs1f cq VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xns2q cs1f cq VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak keeper
xts2n cs1f ckb cs1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate
xts2p cs1f pwmb1 cs1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeper gate
xpch1 chb cq VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives eight switch gates
xnch1 chb cq VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight switch gates
xpch2 ch chb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives eight switch gates
xnch2 ch chb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eight switch gates

* share window after each pulse
* C_s is shared from about 15 ns to 35 to 70 ns after PWM falls, once the pulse's charge is on C_avg. A share
* at the rising CLK edge split the first tens of ns of every pulse with C_s, so short pulses read up to 10 %
* low against long ones.
xpc2 pshd1 pwmb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnc2 pshd1 pwmb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpc3 pshd2 pshd1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnc3 pshd2 pshd1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpc5 pshd pshd2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharpens the delayed edge
xnc5 pshd pshd2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpc1 pshe pshd VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xnc1 pshe pshd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* share start, about 15 ns after PWM falls, when most of the mirrors' tail is in
xpc6 pshi PWM VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnc6 pshi PWM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpc7 pshj pshi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharpens the delayed edge
xnc7 pshj pshi VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpc8 pshk pshj VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xnc8 pshk pshj VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L sets the delay
xpc9 psha pshk VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sharpens the delayed edge
xnc9 psha pshk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* request s1 = NOR(psha, pshe, PD)
xps1 s1a psha VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xps2 s1b pshe s1a VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xps3 s1 PD s1b VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xns1 s1 psha VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xns2 s1 pshe VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xns3 s1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps4 s1n s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xns4 s1n s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* non-overlapping share and reset
xpn1 nn1 s1n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-up pair at 2x
xpn2 shr rstd nn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-up pair at 2x
xnn1 shr s1n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnn2 shr rstd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpn3 nn2 s1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-up pair at 2x
xpn4 rst shrd nn2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ NOR pull-up pair at 2x
xnn3 rst s1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnn4 rst shrd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpn5 shrb shr VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ inverter
xnn5 shrb shr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpn6 shrd shrb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the share gates
xnn6 shrd shrb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the share gates
* rstb = NAND(rst, pdb), so power-down opens both reset switches
xpn7 rstb rst VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xpn9 rstb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xnn7 rstb rst nn3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xnn9 nn3 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xpn8 rstd rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the reset gates
xnn8 rstd rstb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the reset gates

* replica of the sense FET, three in series
* The replica carries 2 uA, so the loop forces 6 uA of standing bias through
* the sense FET and reverse current down to -4 uA can still be followed.
* Each element is two strings of two unit devices, the same resistance as one
* unit with four times the area, so the bias it sets matches to half the spread.
xmo1a SW actb rm1a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo1b rm1a actb ro1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo1c SW actb rm1c VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo1d rm1c actb ro1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo2a ro1 actb rm2a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo2b rm2a actb ro2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo2c ro1 actb rm2c VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo2d rm2c actb ro2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo3a ro2 actb rm3a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo3b rm3a actb rep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo3c ro2 actb rm3c VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit
xmo3d rm3c actb rep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sense FET unit

* park devices, on while the high side is off
xpk1 VDD act rp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same chain as the replica
xpk2 rp1 act rp2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same chain as the replica
xpk3 rp2 act rep VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same chain as the replica
xps5 VDD act sp1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
xps6 sp1 act SNS VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units

* common-gate pair, chopped
* ma and mb trade places, each with its own sink, at every falling PWM edge.
* Their offset then has opposite signs in alternate cycles and averages out
* on C_avg. The swap happens while the loop is parked.
xma xa gcg sa rep sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.2 as=10.2 pd=72 ps=72 $ 35 um2 for offset
xmb xb gcg sb rep sky130_fd_pr__pfet_01v8 w=35 l=1 ad=10.2 as=10.2 pd=72 ps=72 $ 35 um2 for offset

* pair cascodes
* One drain sits on the diode node and the other on the loop output, and the difference gave an offset that flows
* only while the high side is on. The cascodes hold both drains at the same voltage. Their gates sit on gcg, so
* they follow SNS down by the 0.3 V that 10 mA in the small segment drops at ss_cold, and being lvt they leave
* the pair the difference of the two thresholds across its drain. The pair and the cascodes share one well on
* rep, which takes the body effect out of the pair's gate drive.
xca da gcg xa rep sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ lvt, gate drive about 0.2 V below the pair's
xcb db gcg xb rep sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ same as xca
xnsa1 da IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 2 uA per side for speed
xnsa2 da IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnsb1 db IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnsb2 db IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit

* source switches
xswa1 sa chb rep VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, 2 uA drops about 1 mV
xswa2 sa ch SNS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, 2 uA drops about 1 mV
xswb1 sb chb SNS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, 2 uA drops about 1 mV
xswb2 sb ch rep VDD sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ wide, 2 uA drops about 1 mV

* drain switches, no DC current
xdwa1n da ch d1p VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, carries only the loop signal
xdwa1p da chb d1p VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes d1 near VDD
xdwa2n da chb gcg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xdwa2p da ch gcg VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xdwb1n db ch gcg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xdwb1p db chb gcg VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xdwb2n db chb d1p VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small
xdwb2p db ch d1p VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes d1 near VDD

xcc d1 VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole, 210 fF for 53 degrees at 10 mA and ff_hot
* loop hold
* While the high side is off, the loop output is cut from d1 and m3 from SNS, so each pulse starts with d1 where
* the last one ended. Slewing d1 from the parked level on 2 uA lost the first 30 to 50 ns of every pulse.
* d1p waits on gcg, the pair's own level.
xhn d1p act d1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, little charge into xcc
xhp d1p actb d1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes d1 near VDD
xwn d1p actb gcg VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks d1p on gcg
xwp d1p act gcg VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.18 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ parks d1p on gcg
xm3s m3s actb SNS VDD sky130_fd_pr__pfet_01v8 w=32 l=0.18 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ m3 source switch, wide, so 44 uA drops about 10 mV at ss_cold
xpd1o d1 pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, turns m3 off in power-down

* output device and mirrors
* m3 feeds an NMOS mirror and a PMOS mirror from VDD, because SNS falls to within 0.1 V of VSNS at ss_cold with
* 10 mA in the small segment, where m3 could not pass its current into VSNS directly. The PMOS mirror feeds VSNS
* all the time: m3 is off between pulses, and the mirrors' tail after a pulse is part of its charge. The NMOS
* mirror divides by four and the PMOS mirror multiplies by four, so VDD carries m3's current 1.25 times, not twice.
xm3 outn m3g m3s m3s sky130_fd_pr__pfet_01v8 w=24 l=0.18 ad=6.96 as=6.96 pd=48.6 ps=48.6 $ own well on m3s and wide, so d1 stays above the sinks at 40 uA at ss_cold
xmn1ca outn outn outq VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ native unit, the same device as xmn2c, so both mirror drains sit at outq
xmn1cb outn outn outq VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ native unit
xmn1cc outn outn outq VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ native unit
xmn1cd outn outn outq VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ native unit
xmn1a outq outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt input unit leaves m3 0.5 V at ss_cold, 64 um2 for matching
xmn1b outq outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt input unit
xmn1c outq outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt input unit
xmn1d outq outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ lvt input unit
xmn2 outm1 outn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ one unit against four, so the PMOS diode carries a quarter of m3's current
xmn2c outm2 outn outm1 VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ native cascode holds the mirror's drains within 0.15 V, L within the model's bins
xmp1 outm2 outm2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ standard Vt, about half the lvt's threshold spread per area; at a quarter of the current its Vsg leaves xmn2c its headroom at ss_cold
xmp2a VSNS outm2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ four output units restore the gain of one, 128 um2 each for matching
xmp2b VSNS outm2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ output unit
xmp2c VSNS outm2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ output unit
xmp2d VSNS outm2 VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ output unit

* bias removal, four units steered with the sense window
xnk1 skn IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnk2 skn IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnk3 skn IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xnk4 skn IBS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
xsk1 VSNS act skn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode switch
xsk2 VDD actb skn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the sink in saturation while idle

* averager leak
* A third of the threshold current leaves C_avg through poly to VSS, two thirds through C_s. The MIM's and the
* poly's process spreads then pull Pc in opposite directions at the corners where both are high or both low, and
* the leak's VREF/R does not take VDD's compensation, so it also follows the supply.
xrl1 VSNS rl1 VSS sky130_fd_pr__res_high_po_0p69 l=639 $ 0.30 Mohm, 0.69 um wide so line width moves it less than the sheet
xrl2 rl1 rl2 VSS sky130_fd_pr__res_high_po_0p69 l=639 $ 0.30 Mohm
xrl3 rl2 rl3 VSS sky130_fd_pr__res_high_po_0p69 l=639 $ 0.30 Mohm
xrl4 rl3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=639 $ 0.30 Mohm, 1.21 Mohm in all carries 0.95 uA at VREF

* averager
xcav1 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, 1.55 pF
xcav2 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav3 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav4 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav5 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav6 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav7 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav8 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav9 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav10 VSNS VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit
xcav11 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, preset to VDD
xcav12 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, preset to VDD
xcav13 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, preset to VDD
xcav14 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, preset to VDD
xcav15 vpre VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ C_avg unit, preset to VDD

* averager preset
* In power-down ten units are discharged and five are held at VDD. At release
* they join and start the averager at VDD/3, close to V_r, so it rises towards
* the sensed power from below instead of overshooting from zero.
xpdv VSNS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges ten units in power-down
xpvp vpre pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges five units in power-down
xpjn vpre pdb VSNS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ join, wide so the five units follow the share within 2 ns
xpjp vpre PD VSNS VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ join, L=0.18 for leakage in power-down

* split sampling capacitor
* C_s is built as 8 units reset to VDD and 17 units reset to VSS. Joined at the
* share, they hold 8/25 of VDD (0.32 VDD) with no divider or buffer.
xcsa1 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa2 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa3 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa4 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa5 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa6 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa7 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsa8 csa VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, 133 fF, reset to VDD
xcsb1 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb2 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb3 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb4 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb5 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb6 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb7 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb8 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb9 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb10 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb11 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb12 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb13 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb14 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb15 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb16 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS
xcsb17 csb VSS sky130_fd_pr__cap_mim_m3_1 w=8.01 l=8.01 $ C_s unit, reset to VSS

* reset switches
xrsa csa rstb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.18 for leakage, within 5 ns with the 1.1 pF of eight units
xrsb csb rstd VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ within 5 ns with the 2.3 pF of seventeen units

* discharge in power-down
* Both halves go to VSS, so the lvt share switches see no voltage and do not
* leak into the averager at ff_hot.
xpca csa PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpcb csb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* share switches, lvt transmission gates
xsan csa shrd VSNS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ about 1 ns with C_s at ff
xsap csa shrb VSNS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ L=0.7 holds the leak from csa to 35 nA at ff_hot, 1.5 kohm at ss_cold
xsbn csb shrd VSNS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=10.6 ps=10.6 $ about 1 ns with C_s at ff
xsbp csb shrb VSNS VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.7 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ same as the csa side for symmetric injection

* wire-load estimates: 100 um of metal 2 on SNS and rep, 50 um elsewhere
cwsns SNS VSS 15f
cwrep rep VSS 15f
cwd1 d1 VSS 5f
cwd1p d1p VSS 3f
cwm3s m3s VSS 3f
cwg gcg VSS 5f
cwsa sa VSS 5f
cwsb sb VSS 5f
cwda da VSS 3f
cwxa xa VSS 2f
cwxb xb VSS 2f
cwdb db VSS 3f
cwch ch VSS 5f
cwchb chb VSS 5f
cwoutn outn VSS 5f
cwoutm outm2 VSS 5f
cwoutm1 outm1 VSS 2f
cwoutq outq VSS 2f
cwsk skn VSS 5f
cwvs VSNS VSS 10f
cwvp vpre VSS 5f
cwca csa VSS 5f
cwcb csb VSS 5f
cwact act VSS 8f
cwactb actb VSS 8f
cwshr shrd VSS 5f
cwshb shrb VSS 5f
cwrst rstd VSS 5f
cwrsb rstb VSS 5f
.ends sensor_core
