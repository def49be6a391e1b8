* Loop stability of every feedback amplifier
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/iref.sp
.include ../spice/dpwm.sp
.include ../spice/sensor.sp

* supply with a 50 mohm lead, reference from 50 ohm, bias currents from 100 Mohm sources
vsupply supply 0 {vdd}
rlead supply vdd 0.05
cdecouple vdd 0 100n
vreference reference_source 0 {vref}
rreference reference_source vref 50
vpd pd 0 0
ibr vdd ibr dc 2u
rbr vdd ibr 100meg
ibs vdd ibs dc 2u
rbs vdd ibs 100meg

* ramp reference loop, stepped in a transient
* The loop corrects VBP once every two cycles from a sampled phase error, so its margin is read from the decay of a
* step in the code-246 width: a bench capacitor puts 50 fC onto VBP at 30.2 us, about a 1 % step in the ramp current.
vpd_ramp pd_ramp_source 0 pwl(0 {vdd} 0.8u {vdd} 0.802u 0)
rpd_ramp pd_ramp_source pd_ramp 50
vclk_ramp clk_ramp_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk_ramp clk_ramp_source clk_ramp_in 50
xclkbuf clk_ramp_in 0 0 vdd vdd clk_ramp sky130_fd_sc_hd__buf_1
.include sequence.sp
xcodehigh vdd 0 0 vdd vdd code_high sky130_fd_sc_hd__buf_1
xcodelow 0 0 0 vdd vdd code_low sky130_fd_sc_hd__buf_1
xbias vdd 0 pd_ramp ibs_ramp ibx_ramp ibd ibr_ramp bias
xiref_loop vdd 0 pd_ramp clk_ramp ckd vref ibr_ramp vbp os zr par run slow iref
xdpwm vdd 0 clk_ramp pd_ramp code_low code_high code_high code_low code_high code_high code_high code_high vref vbp ibd pwm_ramp os zr ckd dpwm
xload_ibs ibs_ramp ibs_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx_ramp ibx_ramp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpwmbuf pwm_ramp 0 0 vdd vdd pwm_load sky130_fd_sc_hd__buf_4
vstep step 0 pwl(0 0 30.2u 0 30.202u 0.05)
cstep step vbp 1p

* sensor common-gate loop, high side held on with SW below PVDD by the drop under test
vsw sw 0 {vdd-0.026}
vpwm pwm 0 {vdd}
xsense sns 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwsense sns 0 20f
vsn vsns 0 1.0
xsensor vdd 0 sw sns pwm pd ibs vsns d1 m3g sensor_core
lbreak_sensor d1 m3g 1meg
cbreak_sensor m3g inject_sensor 1
vinject_sensor inject_sensor 0 dc 0 ac 0

.control
* sensor loop at three sense currents, from -4 uA through 22 uA
alter vinject_sensor acmag = 1
foreach drop -0.016 0.026 0.09
  let level = @vsupply[dc] - $drop
  alter vsw dc = $&level
  op
  ac dec 40 1k 10g
  let gain_db = db(-v(d1)/v(m3g))
  let phase_deg = 180*cph(-v(d1)/v(m3g))/pi
  meas ac ugf_sensor when gain_db=0 fall=1
  meas ac phase_sensor find phase_deg when gain_db=0 fall=1
  let pm_sensor = 180 + phase_sensor
  if pm_sensor > 180
    let pm_sensor = pm_sensor - 360
  end
  echo "sensor loop at a drop of $drop V: unity gain at $&ugf_sensor Hz"
  echo "pm_deg = $&pm_sensor"
end

* ramp reference step, read by the post script
set wr_singlescale
set wr_vecnames
* gear, as in the DNL bench
option method=gear
save v(clk_ramp) v(pwm_ramp)
tran 1n 60u 0 4n
wrdata step.txt v(clk_ramp) v(pwm_ramp)
.endc
.end
