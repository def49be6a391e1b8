* Segmented power stage
.subckt stage PVDD PVSS PWM SEG EN SW SNS

* Enable and segment select
xen_b_p en_b EN PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic, L 0.18 for leakage
xen_b_n en_b EN PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xseg_b_p1 seg_on_b EN PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xseg_b_p2 seg_on_b SEG PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xseg_b_n1 seg_on_b SEG seg_stack PVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xseg_b_n2 seg_stack EN PVSS PVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series
xseg_p seg_on seg_on_b PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum logic
xseg_n seg_on seg_on_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic

* Low-side gates sensed low
* The NOR has a weak series pull-up, so it reports the NMOS gates off only once both are near the NMOS threshold.
xn_off_p1 n_off_stack gate_n_small PVDD PVDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up sets a low threshold
xn_off_p2 n_off gate_n_big n_off_stack PVDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up sets a low threshold
xn_off_n1 n_off gate_n_small PVSS PVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down
xn_off_n2 n_off gate_n_big PVSS PVSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong pull-down

* High-side gates sensed high
* The NAND has a long, weak series pull-down, so it reports the PMOS gates off only once both are close to PVDD.
xp_off_p1 p_off_b gate_p_small PVDD PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up
xp_off_p2 p_off_b gate_p_big PVDD PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong pull-up
xp_off_n1 p_off_b gate_p_small p_off_stack PVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long weak pull-down sets a high threshold
xp_off_n2 p_off_stack gate_p_big PVSS PVSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long weak pull-down sets a high threshold

* Small high-side request
xps_req_p1 p_small_req_b PWM PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up turns the switch off fast
xps_req_p2 p_small_req_b EN PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xps_req_p3 p_small_req_b n_off PVDD PVDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ parallel pull-up
xps_req_n1 p_small_req_b n_off p_small_stack1 PVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xps_req_n2 p_small_stack1 EN p_small_stack2 PVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series
xps_req_n3 p_small_stack2 PWM PVSS PVSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three in series

* Small high-side driver
xps_mid_p p_small_mid p_small_req_b PVDD PVDD sky130_fd_pr__pfet_01v8 w=12 l=0.18 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ taper 4
xps_mid_n p_small_mid p_small_req_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper 4
xps_out_p gate_p_small p_small_mid PVDD PVDD sky130_fd_pr__pfet_01v8 w=48 l=0.18 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ taper 4, then 4.6 into the gate
xps_out_n gate_p_small p_small_mid PVSS PVSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ taper 4

* Big high-side request
xpb_req_p1 p_big_req_b PWM PVDD PVDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up turns the switch off fast
xpb_req_p2 p_big_req_b seg_on PVDD PVDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up
xpb_req_p3 p_big_req_b n_off PVDD PVDD sky130_fd_pr__pfet_01v8 w=3 l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ parallel pull-up
xpb_req_n1 p_big_req_b n_off p_big_stack1 PVSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xpb_req_n2 p_big_stack1 seg_on p_big_stack2 PVSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series
xpb_req_n3 p_big_stack2 PWM PVSS PVSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three in series

* Big high-side driver
xpb_mid_p p_big_mid p_big_req_b PVDD PVDD sky130_fd_pr__pfet_01v8 w=24 l=0.18 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ taper 5
xpb_mid_n p_big_mid p_big_req_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ taper 5
xpb_out_p gate_p_big p_big_mid PVDD PVDD sky130_fd_pr__pfet_01v8 w=96 l=0.18 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5 $ taper 4, then 5.4 into the gate
xpb_out_n gate_p_big p_big_mid PVSS PVSS sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06 $ taper 4

* Small low-side request
xns_req_p1 n_small_stack1 PWM PVDD PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xns_req_p2 n_small_stack2 en_b n_small_stack1 PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xns_req_p3 n_small_req p_off_b n_small_stack2 PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xns_req_n1 n_small_req PWM PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down turns the switch off fast
xns_req_n2 n_small_req en_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down
xns_req_n3 n_small_req p_off_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down

* Small low-side driver
xns_mid_p n_small_mid n_small_req PVDD PVDD sky130_fd_pr__pfet_01v8 w=5 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper 1.5
xns_mid_n n_small_mid n_small_req PVSS PVSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper 1.5
xns_out_p gate_n_small n_small_mid PVDD PVDD sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ taper 4, then 4.5 into the gate
xns_out_n gate_n_small n_small_mid PVSS PVSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ taper 4

* Big low-side request
xnb_req_p1 n_big_stack1 PWM PVDD PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xnb_req_p2 n_big_stack2 seg_on_b n_big_stack1 PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xnb_req_p3 n_big_req p_off_b n_big_stack2 PVDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three in series
xnb_req_n1 n_big_req PWM PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down turns the switch off fast
xnb_req_n2 n_big_req seg_on_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down
xnb_req_n3 n_big_req p_off_b PVSS PVSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-down

* Big low-side driver
xnb_mid_p n_big_mid n_big_req PVDD PVDD sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ taper 3
xnb_mid_n n_big_mid n_big_req PVSS PVSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper 3
xnb_out_p gate_n_big n_big_mid PVDD PVDD sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ taper 4, then 4.8 into the gate
xnb_out_n gate_n_big n_big_mid PVSS PVSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ taper 4

* Power switches
* PMOS at L 0.18 rather than hvt, for the lower R_on at ss_cold and 84 pA/um off leakage at ff_hot.
xhigh_small SW gate_p_small PVDD PVDD sky130_fd_pr__pfet_01v8 w=220 l=0.18 nf=44 ad=31.9 as=33.35 pd=232.8 ps=243.3 $ 11 units of 4 fingers, 5 um each
xhigh_big SW gate_p_big PVDD PVDD sky130_fd_pr__pfet_01v8 w=580 l=0.18 nf=116 ad=84.1 as=85.55 pd=613.6 ps=624.2 $ 29 units of 4 fingers, 5 um each
xlow_small SW gate_n_small PVSS PVSS sky130_fd_pr__nfet_01v8 w=88 l=0.15 nf=22 ad=12.76 as=13.92 pd=94.38 ps=103 $ 11 units of 2 fingers, 4 um each
xlow_big SW gate_n_big PVSS PVSS sky130_fd_pr__nfet_01v8 w=232 l=0.15 nf=58 ad=33.64 as=34.8 pd=248.8 ps=257.4 $ 29 units of 2 fingers, 4 um each

* Sense PMOS
xsense SNS gate_p_small PVDD PVDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one finger of the small PMOS, N_s = 220

* Wire loads
* The stage is drawn, so its wire capacitance comes from the extracted layout and none is estimated here.

.ends stage
