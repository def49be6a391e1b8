* Crossover comparator
.subckt xcomp VDD VSS PD CLK INP INN OUT

* clock gate
* The latch evaluates while CLK is high. Its decision falls in the first
* nanoseconds after the rising edge, while VSNS still holds the peak of the
* last pulse, because the sensor starts its share some 15 ns after that edge.
xpi1 pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice NMOS width
xni1 pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpg1 clkn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xpg2 clkn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ parallel pull-up
xng1 clkn CLK ng1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xng2 ng1 pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xpg3 clke clkn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the tail and four reset gates
xng3 clke clkn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the tail and four reset gates

* input pair and tail
xntl tail clke VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L limits the tail to some 20 uA
* Slow the evaluation to a few ns. A latch that resolves in a fraction of a
* ns was decided inside one time step of the whole-charger runs, and the
* step, not the input, set the result.
xcxp xp VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 40 fF, integrates the pair current
xcxm xm VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 40 fF
xn1 xp INP tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um2, about 2 mV sigma or 0.3 % of Pc
xn2 xm INN tail VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 8 um2

* regenerative latch
* outm falls when INP is above INN.
xn3 outm outp xp VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5 keeps the latch offset below the pair's
xn4 outp outm xm VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5
xp3 outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5
xp4 outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L=0.5

* reset while CLK is low
xr1 outm clke VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few ns against 20 fF
xr2 outp clke VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small
xr3 xp clke VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the pair's drains too, against memory
xr4 xm clke VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small

* equal loads on both latch outputs
xpsm setp outm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same inverter on each side, so the loads match
xnsm setp outm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpsp clrp outp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same inverter on each side
xnsp clrp outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* decision latch, cleared in power-down
* q = NOR(clrp, PD, qb), qb = NOR(setp, q). Both pulses are low in reset, so
* the decision holds for the whole cycle.
xpq1 q1 clrp VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xpq2 q2 PD q1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xpq3 q qb q2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.18 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ three in series at 3x
xnq1 q clrp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnq2 q PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnq3 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpb1 b1 setp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xpb2 qb q b1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at 2x
xnb1 qb setp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnb2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* output buffer
xpo1 OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives the segment latch
xno1 OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the segment latch

* wire-load estimates, 30 um of metal 1 each
cwp outp VSS 3f
cwm outm VSS 3f
cwxp xp VSS 2f
cwxm xm VSS 2f
cwt tail VSS 2f
cwk clke VSS 5f
cwq q VSS 2f
cwsp setp VSS 2f
cwcp clrp VSS 2f
cwqb qb VSS 2f
cwo OUT VSS 5f
.ends xcomp
