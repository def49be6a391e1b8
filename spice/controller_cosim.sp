* Controller, co-simulated logic
.subckt controller VDD VSS CLK PD NCH0 NCH1 NCH2 NCH3 NCH4 NCH5 NCH6 SEGREQ
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 DRVEN SEGEN SEGHOLD DONE

* sample at half supply
* A band between in_low and in_high hands Icarus two edges for each clock edge, so both sit at VDD/2.
aclk [CLK PD NCH6 NCH5 NCH4 NCH3 NCH2 NCH1 NCH0 SEGREQ]
+ [d_clk d_pd d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_req] sample
.model sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* run the RTL
alogic [d_clk d_pd d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_req]
+ [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_seg d_hold d_done] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller_cosim"]

* drive at the corner's supply
aout [d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_en d_seg d_hold d_done]
+ [CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DRVEN SEGEN SEGHOLD DONE] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9
.ends controller
