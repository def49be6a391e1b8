* Sensor and comparator block bench
.param vdd=1.8
.param code=128
.param pstart=0.2m pstop=2.4m tsettle=15u tramp=100u
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../spice/sensor.sp
.include ../spice/xcomp.sp

* derived timing and operating point
* The reservoir ramp comes from a loop resistance estimated at tt (DCR plus the
* duty-weighted switch resistance), so the real power at a given time moves
* with the corner. pin_mw is measured from the PVDD current, never assumed.
.param ton={code/256*1u}
.param duty={code/256}
.param rest={4+duty*17.6+(1-duty)*8.7}
.param ilstart={pstart/(vdd*duty)} ilstop={pstop/(vdd*duty)}
.param vcstart={duty*vdd-ilstart*rest} vcstop={duty*vdd-ilstop*rest}

* supplies, each with 0.2 ohm and 10 nF of board decoupling
vvdd vdd_s 0 {vdd}
rvdd vdd_s vdd 0.2
cvdd vdd 0 10n
vpvdd pvdd_s 0 {vdd}
rpvdd pvdd_s pvdd 0.2
cpvdd pvdd 0 10n
vdrv vdrv 0 {vdd}

* bias currents as sources with 100 Mohm in parallel
ibs vdd ibs dc 2u
rbs vdd ibs 100meg
vref vref_s 0 1.145
rref vref_s vref 1k
vpd pd_s 0 0
rpd pd_s pd 1k

* clock and PWM sources with 2 ns edges and 100 ohm
vclk clk_s 0 pulse(0 {vdd} 0 2n 2n {0.5u-2n} 1u)
rclk clk_s clk_i 100
vpwm pwm_s 0 pulse(0 {vdd} 0 2n 2n {ton-2n} 1u)
rpwm pwm_s pwm_i 100
vlsi ls_s 0 pulse(0 {vdd} {ton+3n} 1n 1n {1u-ton-8n} 1u)
rlsi ls_s ls_i 100
xbclk clk_i 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_2
xbpwm pwm_i 0 0 vdrv vdrv pwm sky130_fd_sc_hd__buf_1

* stand-in high side and low side with kit drivers
xdhs pwm_i 0 0 vdrv vdrv hsg sky130_fd_sc_hd__inv_8
xdls ls_i 0 0 vdrv vdrv lsg sky130_fd_sc_hd__buf_8
xhs sw hsg pvdd pvdd sky130_fd_pr__pfet_01v8 w=220 l=0.18 ad=63.8 as=63.8 pd=440.6 ps=440.6
xsense sns hsg pvdd pvdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls sw lsg 0 0 sky130_fd_pr__nfet_01v8 w=88 l=0.15 ad=25.5 as=25.5 pd=176.6 ps=176.6
* wire-load estimates: 300 um of wide metal on SW, 100 um on SNS
cwsw sw 0 100f
cwsns sns 0 20f

* inductor, reservoir and load
* The load is a voltage ramp behind 0.5 ohm, so the inductor current follows
* the reservoir voltage and the input power sweeps the window.
lout sw lx 100u ic={ilstart}
rpar sw lx 61k
rdcr lx vc 4
cres vc vcin 5u ic={vcstart}
resr vcin 0 50m
vload vl_s 0 pwl(0 {vcstart} {tsettle} {vcstart} {tsettle+tramp} {vcstop})
rload vl_s vc 0.5

* blocks under test
xsensor vdd 0 sw sns pwm pd ibs vsns sensor
xxcomp vdd 0 pd clk vsns vref trip xcomp
xload trip 0 0 vdrv vdrv trip_b sky130_fd_sc_hd__buf_1
* wire-load estimates, 100 um of metal 2 each
cwvs vsns 0 15f
cwtr trip 0 10f

.ic v(vsns)=0.8

.control
set num_threads=1
save v(vsns) v(trip) v(sw) i(vpvdd) i(vvdd) v(vc) v(pvdd_s) v(vdd_s)
echo "sensor_block: transient running"
tran 1n 115u uic
* start-up leaves the averager high for about 15 us, so look from 20 us on
meas tran trip_20 find v(trip) at=20u
if trip_20 > 0.9
  echo "pin_mw = fail (OUT still high at 20 us)"
  quit 1
end

* check the measure ran, since a failed one keeps its old value
let t_trip = -1
meas tran t_trip when v(trip)=0.9 rise=1 from=20u
if t_trip < 0
  echo "pin_mw = fail (OUT never rose)"
  quit 1
end
* average the input power over the last 10 us before the trip
* On a linear ramp this is the power 5 us earlier, which is what the averager
* (time constant about 5 us) has seen at the trip.
let tau_avg = 5u
let t_a = t_trip - 2*tau_avg
let pin_w = -i(vpvdd)*v(pvdd_s)
meas tran e_in integ pin_w from=$&t_a to=$&t_trip
let pin_mw = e_in/(2*tau_avg)*1e3
meas tran vsns_pk max v(vsns) from=$&t_a to=$&t_trip

* control supply, both blocks and the sensor's bias input
meas tran i_vdd avg i(vvdd) from=15u to=$&t_trip
let vdd_v = v(vdd_s)[10]
let p_ctl_uw = -i_vdd*1e6*vdd_v
echo "pin_mw = $&pin_mw"
echo "p_ctl_uw = $&p_ctl_uw"
.endc
.end
