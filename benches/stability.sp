* Loop stability of every feedback amplifier
.param vdd=1.8 vref=1.145
.param cunit=15.1f fclk=1meg
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/iref.sp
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

* ramp reference loop
* The switched C_ref is replaced by its average resistance and half its capacitance, a plain resistor so that it
* stays at 1/(C_ref f) at every corner. Sampling at 2 MHz adds about 14 degrees of lag at the crossover, which
* this continuous model leaves out.
rsc hold 0 {1/(256*cunit*fclk)}
csc hold 0 {128*cunit}
xramp ramp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
vramp ramp 0 0.6
xiref vdd 0 pd vref ibr vbp hold sense iref_core
lbreak_iref hold sense 1meg
cbreak_iref sense inject_iref 1
vinject_iref inject_iref 0 dc 0 ac 0

* sensor common-gate loop, high side held on with SW below PVDD by the drop under test
vsw sw 0 {vdd-0.026}
vpwm pwm 0 {vdd}
vclk clk 0 0
xsense sns 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwsense sns 0 20f
vsn vsns 0 1.0
xsensor vdd 0 sw sns pwm clk pd ibs vsns d1 m3g sensor_core
lbreak_sensor d1 m3g 1meg
cbreak_sensor m3g inject_sensor 1
vinject_sensor inject_sensor 0 dc 0 ac 0

.control
* ramp reference loop at its operating point
alter vinject_iref acmag = 1
op
ac dec 40 10 100meg
let gain_db = db(-v(hold)/v(sense))
let phase_deg = 180*cph(-v(hold)/v(sense))/pi
meas ac ugf_iref when gain_db=0 fall=1
meas ac phase_iref find phase_deg when gain_db=0 fall=1
let pm_iref = 180 + phase_iref
if pm_iref > 180
  let pm_iref = pm_iref - 360
end
echo "ramp reference loop: unity gain at $&ugf_iref Hz"
echo "pm_deg = $&pm_iref"

* sensor loop at three sense currents, from -4 uA through 22 uA
alter vinject_iref acmag = 0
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
.endc
.end
