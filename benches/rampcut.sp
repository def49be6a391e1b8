* DPWM with its ramp current cut for one cycle
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/iref.sp
.include ../spice/dpwm.sp

* supply, reference and power-down released at 0.8 us
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 50m
cdecouple vdd 0 100n
vref vref_source 0 {vref}
rvref vref_source vref 50
vpd pd_source 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0)
rpd pd_source pd 50

* clock, rising edges at 0.5 us + k us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* code 128 from kit buffers
vcode7 code7_source 0 {vdd}
rcode7 code7_source code7_in 50
xcodebuf7 code7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xcodebuf0 0 0 0 vdd vdd code_low sky130_fd_sc_hd__buf_1

* ramp reference sequence
.include sequence.sp

* Cut the DPWM's ramp sources from 14.4 us to 15.4 us, so the code-128 pulse at 14.5 us never trips. The bench opens
* the DPWM's VBP pin from the reference and drives it 0.6 V above a copy of VBP, then back onto the copy before it
* closes the pin again, so the reference's hold node keeps its charge.
ecopy vcopy 0 vbp 0 1
voffset vhigh vcopy pwl(0 0 14.4u 0 14.402u 0.6 15.4u 0.6 15.402u 0)
rdrive vhigh vdrive 1k
sdrive vdrive vbpd drive 0 bench_switch
spass vbp vbpd pass 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.05 ron=10 roff=1g
vdrive drive 0 pwl(0 0 14.39u 0 14.392u 1 15.55u 1 15.552u 0)
vpass pass 0 pwl(0 1 14.39u 1 14.392u 0 15.6u 0 15.602u 1)

* blocks
xbias vdd 0 pd ibs ibx ibd ibr bias
xiref vdd 0 pd clk ckd vref ibr vbp os zr par run slow iref
xdpwm vdd 0 clk pd code_low code_low code_low code_low code_low code_low code_low code7 vref vbpd ibd pwm os zr ckd dpwm
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwmbuf pwm 0 0 vdd vdd pwm_load sky130_fd_sc_hd__buf_4

* Gear integration at the default charge tolerance, as in the DNL bench
.options klu method=gear
.tran 1n 20u 0 4n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pwm) v(xdpwm.ramp) v(vbpd)
run
wrdata cut.txt v(clk) v(pwm) v(xdpwm.ramp)
.endc
.end
