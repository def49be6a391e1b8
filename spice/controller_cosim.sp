* Controller, co-simulated logic
.subckt controller VDD VSS CLK PD NCH0 NCH1 NCH2 NCH3 NCH4 NCH5 NCH6 SEGREQ
+ SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 DRVEN SEGEN SEGHOLD DONE PAR RUN SLOW

* sample at half supply
* A band between in_low and in_high hands Icarus two edges for each clock edge, so both sit at VDD/2.
aclk [CLK PD NCH6 NCH5 NCH4 NCH3 NCH2 NCH1 NCH0 SEGREQ]
+ [d_clk d_pd d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_req] sample
.model sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10

* run the RTL
alogic [d_clk d_pd d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_req]
+ [d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_en d_seg d_hold d_done d_par d_run d_slow] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/controller_cosim"]

* drive at the corner's supply
aout [d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_en d_seg d_hold d_done d_par d_run d_slow]
+ [SEL7 SEL6 SEL5 SEL4 SEL3 SEL2 SEL1 SEL0 DRVEN SEGEN SEGHOLD DONE PAR RUN SLOW] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-9 t_fall=1e-9
.ends controller
