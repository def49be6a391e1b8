* Tank calibration: the stage's effective SW level and resistance at code 128, for the window presets
* The stage alone runs a bench PWM of exactly 128/256 of the period while a stiff source holds the reservoir. The
* inductor relaxes to (V_sw - V_hold)/R with tau = L/R, so a fit of the cycle means gives the effective SW level V_sw
* (with the dead times and driver delays in it) and R. Its start does not enter the fit: the low side clamps SW from
* EN at 0.3 us while the preset source still runs, so the first cycle's mean is about -1.3 mA at tt, not the
* tracking current. With the 4.5 mA ripple the current reverses for part of each cycle in the small segment's
* half (mean 1.1 mA at tt) and stays just above zero in the other half (mean 2.4 mA). The small segment
* runs alone from 1 us to 41.5 us and both segments after. The tank figure of divrise.measure fits 38 cycles of
* each from 2 us and from 42 us:
*   python3 -m divrise.measure tank tankcal.txt --vdd VDD --code 128 --offset -0.02
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp

* Supply, input cells, stage and inductor
.include stage_board.sp

* Reservoir held 20 mV under the level of an ideal stage through 0.1 ohm
.param itrack={5e-6*vdd*1e6/(256*16)}
vhold hold 0 {128/256*vdd-0.02}
rhold hold vout 0.1
ipreset 0 sw pwl(0 {itrack} 0.6u {itrack} 0.602u 0)

* small segment first, both from the falling CLK edge at 41.5 us
vseg seg_source 0 pwl(0 0 41.5u 0 41.502u {vdd})
rseg seg_source seg_in 50
ven en_source 0 pwl(0 0 0.3u 0 0.302u {vdd})
ren en_source en_in 50

* PWM at 1 MHz, code 128, width at half swing
vpwm pwm_source 0 pulse(0 {vdd} 1u 2n 2n {128/256*1u-2n} 1u)
rpwm pwm_source pwm_in 50

.options method=trap
.control
save i(vil) v(vout)
tran 2n 81u
set wr_singlescale
set wr_vecnames
wrdata tankcal.txt i(vil) v(vout)
.endc
.end
