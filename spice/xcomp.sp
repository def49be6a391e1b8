* Crossover comparator
.subckt xcomp VDD VSS PD IBX INP INN OUT

* bias mirror
xnb1 IBX IBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit, long L for matching
xnb2 IBX IBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second unit takes the other half of 2 uA
xnbp IBX PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the mirror off in power-down
xntl tail IBX VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 1 uA tail

* input pair and hysteresis loads
* The cross-coupled pair is 1.3 times the diode width, which gives about
* +-3 mV of hysteresis at tt and +-1 mV at ff_hot.
xn1 outa INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um2 for offset, weak inversion at 0.5 uA
xn2 outb INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um2 for offset
xp1 outa outa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pair 0.3 V at ss_cold
xp2 outb outb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pair 0.3 V at ss_cold
xp3 outa outb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 1.3x the diode, sets the hysteresis
xp4 outb outa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.6 l=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 1.3x the diode, sets the hysteresis
xpua outa pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, shuts the lvt mirrors in power-down
xpub outb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* differential to single-ended stage
xp5 mir outa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the load current
xp6 cmp outb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the load current
xn3 mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xn4 cmp mir VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror
xn5 cmp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, defines cmp in power-down

* output buffer, OUT = NOR(cmpd, PD)
xpi1 cmpb cmp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L limits crowbar current on the slow input
xni1 cmpb cmp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long L limits crowbar current
xpi2 cmpd cmpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice NMOS width
xni2 cmpd cmpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpo1 on1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair, drives a kit buffer
xpo2 OUT cmpd on1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ series pair
xno1 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xno2 OUT cmpd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpi3 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice NMOS width
xni3 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* wire-load estimates, 30 um of metal 1 each
cwa outa VSS 3f
cwb outb VSS 3f
cwc cmp VSS 3f
cwt tail VSS 3f
cwo OUT VSS 5f
.ends xcomp
