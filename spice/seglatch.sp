* Segment request latch
.subckt seglatch VDD VSS OFF ON REQ

* output gate REQ = NOR(OFF, REQB)
* OFF wins over ON, so both high leave the big segment off.
xp1 mid1 OFF VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice NMOS width, hvt for leakage in power-down
xp2 REQ REQB mid1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice NMOS width
xn1 REQ OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, only a kit buffer to drive
xn2 REQ REQB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* feedback gate REQB = NOR(ON, REQ)
xp3 mid2 ON VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice NMOS width
xp4 REQB REQ mid2 VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice NMOS width
xn3 REQB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn4 REQB REQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* wire-load estimates, 20 um of metal 1 each
cw1 REQ VSS 2f
cw2 REQB VSS 2f
.ends seglatch
