* Model parameters of the sensor: averaged output against high-side current, and its time constant
* The model bench puts the corner's header, the signed-off netlists and the kit's cells ahead of these lines.
* The stage's small segment switches at code 128 into a current sink on SW that steps from the high-side current of
* 0.5 mW to that of 1.0 mW of sensed power at 12.5 us. A sink carries no ripple, but the sensor's output is the
* average of the high-side current, which the ripple does not move.

.param code=128 duty={code/256}
.param ihigh1={0.5m/vdd} ihigh2={1.0m/vdd}
.param tpd=0.2u tenable=1.45u tfirst=1.505u tstep=12.5u tend=24.5u

* Supplies: the stage, the blocks under test, the bias and the input cells each on their own source
vstage pvdd 0 {vdd}
vblocks vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic logic 0 {vdd}
vref vref_source 0 {vref}
rvref vref_source vref 100
cvref vref 0 1n

* Clock, rising at 0.5 us and every 1 us after, and PD with the charger's input cells
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclock clock_source clk 50
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 50
xbpd pd 0 0 logic logic pd_b sky130_fd_sc_hd__buf_2
xbpda pd_b 0 0 logic logic pd_a sky130_fd_sc_hd__buf_4
xgclk pd_b clk 0 0 logic logic clk_g sky130_fd_sc_hd__and2b_1
xbclka clk_g 0 0 logic logic clk_a sky130_fd_sc_hd__clkbuf_4

* PWM at code 128, 5 ns after each rising edge as the DPWM's one-shot gives it
vpwm pwm_source 0 pulse(0 {vdd} {tfirst} 2n 2n {duty*1u-2n} 1u)
rpwm pwm_source pwm 50
xbpwm pwm 0 0 logic logic pwm_s sky130_fd_sc_hd__buf_4
xbpwms pwm 0 0 logic logic pwm_n sky130_fd_sc_hd__buf_1
ven enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source enable 50
xben enable 0 0 logic logic drv_en sky130_fd_sc_hd__buf_2
vhold hold 0 {vdd}
xbhold hold 0 0 logic logic seg_hold sky130_fd_sc_hd__buf_1

* Blocks: the latch stays held, so only the sensor and comparator move
xbias vdd_bias 0 pd_a ib_sns ib_xc ib_dp ib_ir bias
xstage pvdd 0 pwm_s 0 drv_en sw sns stage
xsensor vdd 0 sw sns pwm_n pd_a ib_sns vsns sensor
xxcomp vdd 0 pd_a clk_a vsns vref trip xcomp
xlatch vdd 0 seg_hold trip req seglatch
xclkmon vdd 0 clk_a pd_a clk_ok clkmon
xload_ibx ib_xc ib_xc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibd ib_dp ib_dp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibr ib_ir ib_ir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbreq req 0 0 logic logic req_c sky130_fd_sc_hd__buf_1
cwclk clk_a 0 30f
cwpwm pwm_s 0 30f
cwpwmn pwm_n 0 8f
cwtrip trip 0 8f
cwsw sw 0 100f

* Load: the high-side current over the duty, from the first pulse
iload sw 0 pwl(0 0 {tfirst} 0 {tfirst+2n} {ihigh1/duty} {tstep} {ihigh1/duty} {tstep+2n} {ihigh2/duty})

.options klu method=gear

.control
set num_threads=1
echo "model_sensor: running 24.5 us, sensed power 0.5 mW then 1.0 mW from 12.5 us"
save v(clk) v(vsns) i(vstage) i(vblocks) v(trip)
tran 1n 24.5u 0 4n
rusage totcputime
set wr_singlescale
set wr_vecnames
wrdata sensor.txt v(clk) v(vsns)
echo "model_sensor: wrote sensor.txt"
let stage_current = -i(vstage)
let blocks_current = -i(vblocks)
meas tran high1_a avg stage_current from=8.5u to=12.5u
meas tran high2_a avg stage_current from=20.5u to=24.5u
meas tran blocks_a avg blocks_current from=4.5u to=24.5u
let blocks_w = blocks_a*@vblocks[dc]
echo "high1_a = $&high1_a"
echo "high2_a = $&high2_a"
echo "sensor_vdd_power_w = $&blocks_w"
.endc
.end
