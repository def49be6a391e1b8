* Model parameters of the DPWM: width against code after the ramp reference has settled
* The model bench puts the corner's header, the signed-off netlists and the kit's cells ahead of these lines. The
* sequence and the settling time are those of the DNL bench, which holds the first code for 20 us.

* Supply and reference
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 50m
cdecouple vdd 0 100n
bvddpower vdd_power_w 0 v=-v(vdd)*i(vsupply)
vref vref_source 0 {vref}
rvref vref_source vref 50

* Power-down, released at 0.8 us
vpd pd_source 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0)
rpd pd_source pd 50

* Clock, rising edges at 0.5 us + k us
vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_1

* Ramp reference sequence
.include $ROOT/benches/sequence.sp

* Select lines: code 10 until 21.5 us, 128 for one cycle, then 246, each step 1 ns after its rising CLK edge
vcode0 code0_source 0 pwl(0 0 21.501u 0 21.503u 0 22.501u 0 22.503u 0)
vcode1 code1_source 0 pwl(0 {vdd} 21.501u {vdd} 21.503u 0 22.501u 0 22.503u {vdd})
vcode2 code2_source 0 pwl(0 0 21.501u 0 21.503u 0 22.501u 0 22.503u {vdd})
vcode3 code3_source 0 pwl(0 {vdd} 21.501u {vdd} 21.503u 0 22.501u 0 22.503u 0)
vcode4 code4_source 0 pwl(0 0 21.501u 0 21.503u 0 22.501u 0 22.503u {vdd})
vcode5 code5_source 0 pwl(0 0 21.501u 0 21.503u 0 22.501u 0 22.503u {vdd})
vcode6 code6_source 0 pwl(0 0 21.501u 0 21.503u 0 22.501u 0 22.503u {vdd})
vcode7 code7_source 0 pwl(0 0 21.501u 0 21.503u {vdd} 22.501u {vdd} 22.503u {vdd})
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

* Time-step guide: a breakpoint every nanosecond from 5 to 65 ns after each rising CLK edge, so the release
* and the kick are integrated at 1 ns steps while the rest of the ramp takes 4 ns steps
vguide guide 0 pwl(0 0 0.5u 0 0.504u 0 0.505u 1m 0.506u 0m 0.507u 1m 0.508u 0m 0.509u 1m 0.510u 0m 0.511u 1m
+ 0.512u 0m 0.513u 1m 0.514u 0m 0.515u 1m 0.516u 0m 0.517u 1m 0.518u 0m 0.519u 1m 0.520u 0m 0.521u 1m
+ 0.522u 0m 0.523u 1m 0.524u 0m 0.525u 1m 0.526u 0m 0.527u 1m 0.528u 0m 0.529u 1m 0.530u 0m 0.531u 1m
+ 0.532u 0m 0.533u 1m 0.534u 0m 0.535u 1m 0.536u 0m 0.537u 1m 0.538u 0m 0.539u 1m 0.540u 0m 0.541u 1m
+ 0.542u 0m 0.543u 1m 0.544u 0m 0.545u 1m 0.546u 0m 0.547u 1m 0.548u 0m 0.549u 1m 0.550u 0m 0.551u 1m
+ 0.552u 0m 0.553u 1m 0.554u 0m 0.555u 1m 0.556u 0m 0.557u 1m 0.558u 0m 0.559u 1m 0.560u 0m 0.561u 1m
+ 0.562u 0m 0.563u 1m 0.564u 0m 0.565u 1m 1.5u 0) r=0.5u
rguide guide 0 1meg

* Blocks
xbias vdd 0 pd ibs ibx ibd ibr bias
xiref vdd 0 pd clk ckd vref ibr vbp os zr par run slow iref
xdpwm vdd 0 clk pd code0 code1 code2 code3 code4 code5 code6 code7 vref vbp ibd pwm os zr ckd dpwm

* Loads: the unused bias outputs and the stage's PWM buffer
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwmbuf pwm 0 0 vdd vdd pwm_load sky130_fd_sc_hd__buf_4

* Gear integration at the default charge tolerance; KLU is the faster solver for the two capacitor arrays.
.options klu method=gear

.control
set num_threads=1
echo "model_dpwm: running 23.6 us, codes 10, 128 and 246 from 20.5 us"
tran 1n 23.6u 0 4n
rusage totcputime

* Widths at half supply of the pulses that the rising edges at 20.5, 21.5 and 22.5 us start
let half = @vsupply[dc]/2
let w10 = -1
let w128 = -1
let w246 = -1
let start10 = -1
let start246 = -1
meas tran start10 when v(pwm)=$&half rise=1 td=20.45u
meas tran w10 trig v(pwm) val=$&half rise=1 td=20.45u targ v(pwm) val=$&half fall=1 td=20.45u
meas tran w128 trig v(pwm) val=$&half rise=1 td=21.45u targ v(pwm) val=$&half fall=1 td=21.45u
meas tran w246 trig v(pwm) val=$&half rise=1 td=22.45u targ v(pwm) val=$&half fall=1 td=22.45u
meas tran start246 when v(pwm)=$&half rise=1 td=22.45u
if w10 <= 0 or w128 <= 0 or w246 <= 0 or start10 < 20.45u or start246 < 22.45u
  echo "model_dpwm: a width measure failed"
  quit 1
end
meas tran vdd_power avg v(vdd_power_w) from=20.5u to=23.5u
echo "width10_s = $&w10"
echo "width128_s = $&w128"
echo "width246_s = $&w246"
echo "start10_s = $&start10"
echo "start246_s = $&start246"
echo "dpwm_vdd_power_w = $&vdd_power"
.endc
.end
