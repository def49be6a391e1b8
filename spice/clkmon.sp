* Clock monitor
.subckt clkmon VDD VSS CLK PD OK

* Enable
XEn en PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XEp en PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ hvt for power-down leakage, as every PMOS here

* Delayed inverse of CLK
* The long-channel middle stage sets the refresh pulse, 3.4 ns at ff_hot to 14 ns at ss_cold.
XD1n d1 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD1p d1 CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XD2n d2 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise of d2 sets the delay
XD2p d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ slow rise of d2 sets the delay
XD3n late_b d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XD3p late_b d2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Refresh pulse after each rising CLK edge
* refresh_b = NAND(CLK, late_b, en), low from the edge until late_b falls.
XN1 refresh_b CLK nand1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XN2 nand1 late_b nand2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XN3 nand2 en VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three in series
XP1 refresh_b CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XP2 refresh_b late_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XP3 refresh_b en VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Hold node refresh
XMR hold refresh_b VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tops up 1 pF even in the 3.4 ns pulse at ff_hot
XMC hold PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears the hold node in power-down

* Timer
* RC of about 3.2 us, so the hold node reaches the detector's threshold about 3 us after the last edge
* and droops only to about 0.7 VDD between edges of a running clock.
XCH hold VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
XR1 hold r1 VSS sky130_fd_pr__res_high_po_0p35 l=400 $ eight segments of about 0.4 Mohm
XR2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR4 r3 r4 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR5 r4 r5 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR6 r5 r6 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR7 r6 r7 VSS sky130_fd_pr__res_high_po_0p35 l=400
XR8 r7 VSS VSS sky130_fd_pr__res_high_po_0p35 l=400

* Level detector and output
XLAn low hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel limits the crowbar current at the slow crossing
XLAp low hold VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long channel limits the crowbar current at the slow crossing
XLBn OK low VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives one kit gate input
XLBp OK low VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Wire-load estimates
* Local nets about 10 um of metal 1 (1 fF). The hold node runs along the resistor, about 60 um (5 fF).
Cw_d1 d1 VSS 1f
Cw_d2 d2 VSS 1f
Cw_late late_b VSS 1f
Cw_refresh refresh_b VSS 2f
Cw_hold hold VSS 5f
Cw_low low VSS 1f
Cw_en en VSS 1f

.ends clkmon
