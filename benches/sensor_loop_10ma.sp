* Sensor loop at 10 mA in the small segment
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/sensor.sp

* supply with a 50 mohm lead, bias current from a 100 Mohm source
vsupply supply 0 {vdd}
rlead supply vdd 0.05
cdecouple vdd 0 100n
vpd pd 0 0
ibs vdd ibs dc 2u
rbs vdd ibs 100meg

* high side held on with 10 mA through the small segment, as N_ch = 1 reaches before the crossover
* SW is set by the small segment's PMOS itself, so the drop follows the corner (0.2 V at tt, 0.3 V at ss_cold),
* and VSNS sits at the reference, where the comparator decides.
vpwm pwm 0 {vdd}
xhigh_small sw 0 vdd vdd sky130_fd_pr__pfet_01v8 w=220 l=0.18 nf=44 ad=31.9 as=33.35 pd=232.8 ps=243.3
isw sw 0 dc 10m
xsense sns 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwsense sns 0 20f
vsn vsns 0 {vref}
xsensor vdd 0 sw sns pwm pd ibs vsns d1 m3g sensor_core

* loop opened between d1 and the gate of m3
lbreak d1 m3g 1meg
cbreak m3g inject 1
vinject inject 0 dc 0 ac 1

.control
op
print v(sw) v(sns) v(d1)
ac dec 40 1k 10g
let gain_db = db(-v(d1)/v(m3g))
let phase_deg = 180*cph(-v(d1)/v(m3g))/pi
meas ac sensor_gain_10ma_db find gain_db at=1k
meas ac sensor_ugf_10ma_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg when gain_db=0 fall=1
let pm = 180 + phase_at_ugf
if pm > 180
  let pm = pm - 360
end
echo "sensor_pm_10ma_deg = $&pm"
.endc
.end
