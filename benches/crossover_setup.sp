* Crossover bench setup, shared by the held codes
.include board.sp

* DPWM width less code/256 at each corner (LSB)
* duty_error128_lsb of hand runs of the DNL bench without mismatch on the hold-node DPWM. The ss corners share one
* supply and are told apart by the temperature.
.param width_error_tt=-0.05 width_error_ss_cold=0.96 width_error_ss_hot=0.21 width_error_ff_hot=-0.67

* Tank resistance of the small segment, SW to the reservoir's inner node (ohm, tank calibration bench)
.param rtank_tt=17.95 rtank_ss_cold=20.77 rtank_ss_hot=22.64 rtank_ff_hot=16.76

* Timing
* The bias starts in about 0.5 us and the averager is preset in power-down, so 1.3 us from the release to the first
* pulse is enough. The drivers are enabled just before the first pulse, so the inductor's preset needs only a short
* low-side correction.
.param tpd=0.2u tedge=1.5u tpulse=5n tfirst={tedge+tpulse} tenable={tedge-50n}
.param settle_cycles=8 thold={tedge+settle_cycles*1u-0.5u}

* Input power ramp from 0.5 mW at the first pulse to the deck's pin_end
* A load that ramps the reservoir down makes the inductor current lag it by R C (about 90 us), so the load carries
* that lag on top, and the clamp starts the tank on the ramp, not behind it. The measure's 10 us window then reads
* what the averager reads at the flip. The tank figures are those of code 128.
.param pin_start=0.5m tramp=36u
.param duty={code/256}
.param il_start={pin_start/(duty*vdd)} il_end={pin_end/(duty*vdd)} slope={(il_end-il_start)/tramp}
.param ripple={vdd*duty*(1-duty)/(100u*1meg)}
.param ienable={il_start-ripple/2+duty*vdd*(tfirst-tenable)/100u}
.param lowv={vdd < 1.7 ? 1 : 0} highv={vdd > 1.9 ? 1 : 0}

* Corner's width error and tank resistance
bwidth width_error 0 v={lowv} ? (temper < 0 ? {width_error_ss_cold} : {width_error_ss_hot}) : {highv} ? {width_error_ff_hot} : {width_error_tt}
brtank rtank 0 v={lowv} ? (temper < 0 ? {rtank_ss_cold} : {rtank_ss_hot}) : {highv} ? {rtank_ff_hot} : {rtank_tt}

* Power-down, with the charger's input buffers and clock gate
vpd pd_source 0 pwl(0 {vdd} {tpd} {vdd} {tpd+2n} 0)
rpd pd_source pd 50
xbpd pd 0 0 vdd vdd pd_b sky130_fd_sc_hd__buf_2
xbpda pd_b 0 0 vdd vdd pd_a sky130_fd_sc_hd__buf_4
xgclk pd_b clk 0 0 vdd vdd clk_g sky130_fd_sc_hd__and2b_1
xbclka clk_g 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4

* PWM from the DPWM's one-shot, 5 ns after each rising CLK edge, at code/256 of the period plus the corner's error
* One source a corner, because the ss corners can only be told apart at run time.
vpwm_tt pwm_tt 0 pulse(0 {vdd} {tfirst} 2n 2n {(code+width_error_tt)/256*1u-2n} 1u)
vpwm_ss_cold pwm_ss_cold 0 pulse(0 {vdd} {tfirst} 2n 2n {(code+width_error_ss_cold)/256*1u-2n} 1u)
vpwm_ss_hot pwm_ss_hot 0 pulse(0 {vdd} {tfirst} 2n 2n {(code+width_error_ss_hot)/256*1u-2n} 1u)
vpwm_ff_hot pwm_ff_hot 0 pulse(0 {vdd} {tfirst} 2n 2n {(code+width_error_ff_hot)/256*1u-2n} 1u)
bpwm pwm_source 0 v={lowv} ? (temper < 0 ? v(pwm_ss_cold) : v(pwm_ss_hot)) : {highv} ? v(pwm_ff_hot) : v(pwm_tt)
rpwm pwm_source pwm 50
xbpwm pwm 0 0 vdd vdd pwm_s sky130_fd_sc_hd__buf_4
xbpwms pwm 0 0 vdd vdd pwm_n sky130_fd_sc_hd__buf_1

* Driver enable and segment latch hold, as the controller drives them
ven enable_source 0 pwl(0 0 {tenable} 0 {tenable+2n} {vdd})
renable enable_source enable 50
xben enable 0 0 vdd vdd drv_en sky130_fd_sc_hd__buf_2
vhold hold_source 0 pwl(0 {vdd} {thold} {vdd} {thold+2n} 0)
rhold hold_source hold 50
xbhold hold 0 0 vdd vdd seg_hold sky130_fd_sc_hd__buf_1

* Blocks under test
* SEG is held low: only the small segment runs until the flip, and the figure reads nothing after it. The bias
* outputs for the DPWM and the ramp reference are open, so their 4 uA is part of the left-out VDD current.
xbias vdd 0 pd_a ib_sns ib_xc ib_dp ib_ir bias
xstage pvdd 0 pwm_s 0 drv_en sw sns stage
xsensor vdd 0 sw sns pwm_n pd_a ib_sns vsns sensor
xxcomp vdd 0 pd_a clk_a vsns vref trip xcomp
xlatch vdd 0 seg_hold trip req seglatch
xbreq req 0 0 vdd vdd req_c sky130_fd_sc_hd__buf_1

* Wire loads of the charger
cwclk clk_a 0 30f
cwpwm pwm_s 0 30f
cwpwmn pwm_n 0 8f
cwen drv_en 0 8f
cwreq req 0 8f
cwtrip trip 0 8f

* Preset: the inductor at the current that reaches the ramp's first valley at the first pulse, the reservoir on its
* level less the tank's drop until the first pulse
blevel level 0 v={vdd/256}*({code}+v(width_error))
btarget target 0 v=v(level)-{il_start}*v(rtank)
vclamp clamp_source 0 pwl(0 {vdd} {tfirst} {vdd} {tfirst+2n} 0)
rclamp clamp_source clamp 50
sclamp target vout clamp 0 clamp_switch
.model clamp_switch sw vt={vdd/2} vh=0.05 ron=0.1 roff=1g
ipreset 0 sw pwl(0 {ienable} {tenable+20n} {ienable} {tenable+22n} 0)
bload vout 0 i={il_start}+v(rtank)*{5u*slope}+{slope}*min(max(time-{tfirst},0),{tramp})

* Integration and solver
* Gear as in the whole-charger benches, but the Sparse solver in place of KLU. With KLU, Newton ran into its
* iteration limit on every step over about 0.5 ns once the sensor's loop was parked at the hot corners, so some runs
* crawled, and one stopped in power-down at ss_cold. Sparse, at the same tolerances, takes a few iterations a step
* there. Where both end, the figures agree to 0.0005 mW, but for one ss_cold sample that flips a cycle earlier.
.options sparse method=gear

.control
save v(req) v(pvdd) i(vipvdd) v(vdd) i(vivdd) i(vil)
tran 2n 40u
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata crossover.txt v(req) ein i(vil)

* inductor current and the held blocks' VDD power after the first pulses
meas tran il_min min i(vil) from=5u to=40u
meas tran il_max max i(vil) from=5u to=40u
let blocks = v(vdd)*i(vivdd)
meas tran blocks_w avg blocks from=5u to=40u
let vdd_power_uw = 1e6*blocks_w
echo "vdd_power_uw = $&vdd_power_uw"
.endc
