* DPWM linearity
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/iref.sp
.include ../spice/dpwm.sp

* Supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 50m
cdecouple vdd 0 100n
vref vref_source 0 {vref}
rvref vref_source vref 50

* Power-down, released at 1 us
vpd pd_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
rpd pd_source pd 50

* Clock, rising edges at 0.5 us + k us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* Code, held at 9 through the settle, then one step per falling CLK edge from 10 us
vcode0 code0_source 0 pwl(0u {vdd} 10u {vdd} 10.002u 0 11u 0 11.002u {vdd} 12u {vdd}) r=10u
vcode1 code1_source 0 pwl(0u 0 10u 0 10.002u {vdd} 12u {vdd} 12.002u 0 14u 0 14.002u {vdd} 16u {vdd}) r=12u
vcode2 code2_source 0 pwl(0u 0 12u 0 12.002u {vdd} 16u {vdd} 16.002u 0 20u 0 20.002u {vdd} 24u {vdd}) r=16u
vcode3 code3_source 0 pwl(0u {vdd} 16u {vdd} 16.002u 0 24u 0 24.002u {vdd} 32u {vdd}) r=16u
vcode4 code4_source 0 pwl(0u 0 16u 0 16.002u {vdd} 32u {vdd} 32.002u 0 48u 0 48.002u {vdd} 64u {vdd}) r=32u
vcode5 code5_source 0 pwl(0u 0 32u 0 32.002u {vdd} 64u {vdd} 64.002u 0 96u 0 96.002u {vdd} 128u {vdd}) r=64u
vcode6 code6_source 0 pwl(0u 0 64u 0 64.002u {vdd} 128u {vdd} 128.002u 0 192u 0 192.002u {vdd} 256u {vdd}) r=128u
vcode7 code7_source 0 pwl(0u 0 128u 0 128.002u {vdd} 248u {vdd})
rcode0 code0_source code0_in 50
rcode1 code1_source code1_in 50
rcode2 code2_source code2_in 50
rcode3 code3_source code3_in 50
rcode4 code4_source code4_in 50
rcode5 code5_source code5_in 50
rcode6 code6_source code6_in 50
rcode7 code7_source code7_in 50
xcodebuf0 code0_in 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcodebuf1 code1_in 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcodebuf2 code2_in 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcodebuf3 code3_in 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xcodebuf4 code4_in 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xcodebuf5 code5_in 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xcodebuf6 code6_in 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xcodebuf7 code7_in 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1

* Blocks
xbias vdd 0 pd ibs ibx ibd ibr bias
xiref vdd 0 pd clk vref ibr vbp os zr iref
xdpwm vdd 0 clk pd code0 code1 code2 code3 code4 code5 code6 code7 vref vbp ibd pwm os zr dpwm

* Loads: the unused bias outputs and the stage's PWM buffer
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwmbuf pwm 0 0 vdd vdd pwm_load sky130_fd_sc_hd__buf_4

* Gear integration, because the trapezoidal method at 4 ns steps still gives an early trip in some cycles (a ramp
* that reaches VREF 16 ns after its release). The charge tolerance is cut to 1 fC because at the default a latch
* in the DPWM flipped within one step after a breakpoint, about once in four cycles. KLU is the faster solver for
* the two capacitor arrays.
.options klu method=gear chgtol=1e-15
.tran 1n 247.6u 0 4n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(pwm) v(xdpwm.ramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
echo "dnl: running 247.6 us, codes 10 to 246 from 10 us"
run
rusage totcputime
wrdata pwm.txt v(clk) v(pwm) v(xdpwm.ramp) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
echo "dnl: wrote pwm.txt"

* Measure the code-10 and code-246 pulses and the reset margin
let half = @vsupply[dc]/2
let w10_ns = -1
let w246_ns = -1
let t_fall246 = -1
let t_next = -1
meas tran w10_ns trig v(pwm) val=$&half rise=1 td=10.4u targ v(pwm) val=$&half fall=1 td=10.4u
meas tran w246_ns trig v(pwm) val=$&half rise=1 td=246.4u targ v(pwm) val=$&half fall=1 td=246.6u
meas tran t_fall246 when v(pwm)=$&half fall=1 td=246.6u
meas tran t_next when v(clk)=$&half rise=1 td=247.45u
if w10_ns < 0 or w246_ns < 0 or t_fall246 < 0 or t_next < 0
  echo "dnl: a measurement failed"
  echo "margin246_ns = fail"
  quit 1
end
if t_fall246 > t_next
  echo "dnl: code 246 did not trip before the next rising CLK edge"
  echo "margin246_ns = fail"
  quit 1
end
let margin246_ns = (t_next - t_fall246)*1e9
let w10_ns = w10_ns*1e9
let w246_ns = w246_ns*1e9
echo "w10_ns = $&w10_ns"
echo "w246_ns = $&w246_ns"
echo "margin246_ns = $&margin246_ns"
.endc
.end
