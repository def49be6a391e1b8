* Divrise charger top level
.include stage.sp
.include sensor.sp
.include xcomp.sp
.include seglatch.sp
.include dpwm.sp
.include iref.sp
.include bias.sp
.include phasegen.sp
.include clkmon.sp

.subckt charger PVDD PVSS VDD VSS CLK VREF PD NCH0 NCH1 NCH2 NCH3 NCH4 NCH5 NCH6 SW DONE SEG

* input buffers
* CLK is gated by PD at the input, so a running clock costs no power in power-down.
xbpd PD VSS VSS VDD VDD pd_b sky130_fd_sc_hd__buf_2
xbpda pd_b VSS VSS VDD VDD pd_a sky130_fd_sc_hd__buf_4
xgclk pd_b CLK VSS VSS VDD VDD clk_g sky130_fd_sc_hd__and2b_1
xbclka clk_g VSS VSS VDD VDD clk_a sky130_fd_sc_hd__clkbuf_4
xbclkc clk_g VSS VSS VDD VDD clk_c sky130_fd_sc_hd__clkbuf_2
xbn0 NCH0 VSS VSS VDD VDD nch_c0 sky130_fd_sc_hd__buf_1
xbn1 NCH1 VSS VSS VDD VDD nch_c1 sky130_fd_sc_hd__buf_1
xbn2 NCH2 VSS VSS VDD VDD nch_c2 sky130_fd_sc_hd__buf_1
xbn3 NCH3 VSS VSS VDD VDD nch_c3 sky130_fd_sc_hd__buf_1
xbn4 NCH4 VSS VSS VDD VDD nch_c4 sky130_fd_sc_hd__buf_1
xbn5 NCH5 VSS VSS VDD VDD nch_c5 sky130_fd_sc_hd__buf_1
xbn6 NCH6 VSS VSS VDD VDD nch_c6 sky130_fd_sc_hd__buf_1

* controller
xctrl VDD VSS clk_c pd_b nch_c0 nch_c1 nch_c2 nch_c3 nch_c4 nch_c5 nch_c6 req_c
+ sel_c0 sel_c1 sel_c2 sel_c3 sel_c4 sel_c5 sel_c6 sel_c7 drven_c segen_c seghold_c done_c par_c run_c slow_c controller

* controller to analog buffers
* The DPWM's select lines keep the name code0 to code7, which the benches read.
xbc0 sel_c0 VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_1
xbc1 sel_c1 VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_1
xbc2 sel_c2 VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_1
xbc3 sel_c3 VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_1
xbc4 sel_c4 VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_1
xbc5 sel_c5 VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_1
xbc6 sel_c6 VSS VSS VDD VDD code6 sky130_fd_sc_hd__buf_1
xbc7 sel_c7 VSS VSS VDD VDD code7 sky130_fd_sc_hd__buf_1
xbpar par_c VSS VSS VDD VDD par sky130_fd_sc_hd__buf_1
xbrun run_c VSS VSS VDD VDD run sky130_fd_sc_hd__buf_1
xbslow slow_c VSS VSS VDD VDD slow sky130_fd_sc_hd__buf_1
* PD gates the driver enable directly, so the switches open before the controller has reset.
* The clock monitor gates it too, so a stopped CLK opens both switches without PD.
* The enable passes a latch that is open only while PWM is low, so an enable that arrives inside a pulse (a wake at a
* start code above 128, or CLK back after a stop) waits for the next whole pulse instead of cutting a runt from this
* one; the AND lets a disable through at once.
xben pd_b drven_c clk_ok VSS VSS VDD VDD en_req sky130_fd_sc_hd__and3b_2
xenl en_req pwm VSS VSS VDD VDD en_held sky130_fd_sc_hd__dlxtn_1
xenb en_req en_held VSS VSS VDD VDD drv_en sky130_fd_sc_hd__and2_2
xbseg segen_c VSS VSS VDD VDD seg_en sky130_fd_sc_hd__buf_2
xbhold seghold_c VSS VSS VDD VDD seg_hold sky130_fd_sc_hd__buf_1
xbdone done_c VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xbsego segen_c VSS VSS VDD VDD SEG sky130_fd_sc_hd__buf_2

* analog to controller buffer
xbreq req VSS VSS VDD VDD req_c sky130_fd_sc_hd__buf_1

* bias and clock phases
xbias VDD VSS pd_a ib_sns ib_xc ib_dp ib_ir bias

* clock monitor
xclkmon VDD VSS clk_a pd_a clk_ok clkmon

* pulse width modulator
xiref VDD VSS pd_a clk_a ckd VREF ib_ir vbp os zr par run slow iref
xdpwm VDD VSS clk_a pd_a code0 code1 code2 code3 code4 code5 code6 code7 VREF vbp ib_dp pwm os zr ckd dpwm
xbpwm pwm VSS VSS VDD VDD pwm_s sky130_fd_sc_hd__buf_4
xbpwms pwm VSS VSS VDD VDD pwm_n sky130_fd_sc_hd__buf_1

* power stage
xstage PVDD PVSS pwm_s seg_en drv_en SW sns stage

* segment crossover
xsensor VDD VSS SW sns pwm_n pd_a ib_sns vsns sensor
xxcomp VDD VSS pd_a clk_a vsns VREF trip xcomp
xlatch VDD VSS seg_hold trip req seglatch

* wire-load estimates: 200 um of metal 2 for the clock and PWM runs, 50 um for the rest
cwclk clk_a VSS 30f
cwpwm pwm_s VSS 30f
cwpwmn pwm_n VSS 8f
cwen drv_en VSS 8f
cwenr en_req VSS 3f
cwenh en_held VSS 3f
cwok clk_ok VSS 8f
cwseg seg_en VSS 8f
cwreq req VSS 8f
cwtrip trip VSS 8f
.ends charger
