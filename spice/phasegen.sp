* Two-phase clock generator

.subckt phasegen VDD VSS CLK PD PH1 PH1B PH2 PH2B

* Clock input
XIC1n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC1p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIC2n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIC2p clki clkb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Cross-coupled gates
XG1n0 n1 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1n1 n1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1n2 n1 PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1p0 g1_0 clkb VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XG1p1 g1_1 PD g1_0 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XG1p2 n1 PH2 g1_1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XG2n0 n2 clki VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2n1 n2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2n2 n2 PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2p0 g2_0 clki VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XG2p1 g2_1 PD g2_0 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XG2p2 n2 PH1 g2_1 VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* Delay and drive, phase 1
* Long-channel inverters set the non-overlap to a few ns.
XI1an d1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1ap d1 n1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1bn PH1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1bp PH1 d1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Delay and drive, phase 2
XI2an d2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2ap d2 n2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2bn PH2 d2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2bp PH2 d2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Complements
XI1cn PH1B PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1cp PH1B PH1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XI2cn PH2B PH2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2cp PH2B PH2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Wire-load estimates: each phase line 20 fF (routed to iref and sensor), inner nets 1 fF
Cw_ph1 PH1 VSS 20f
Cw_ph1b PH1B VSS 20f
Cw_ph2 PH2 VSS 20f
Cw_ph2b PH2B VSS 20f
Cw_n1 n1 VSS 1f
Cw_n2 n2 VSS 1f
Cw_d1 d1 VSS 1f
Cw_d2 d2 VSS 1f

.ends phasegen
