* Tank calibration: the stage's effective SW level and resistance at code 128, for the window presets
* The stage alone runs a bench PWM of exactly 128/256 of the period while a stiff source holds the reservoir. The
* inductor starts at the tracking current and relaxes to (V_sw - V_hold)/R with tau = L/R, so a fit of the cycle
* means gives the effective SW level V_sw (with the dead times and driver delays in it) and R. The small segment
* runs alone from 1 us to 41.5 us and both segments after. The tank figure of divrise.measure fits 38 cycles of
* each from 2 us and from 42 us:
*   python3 -m divrise.measure tank tankcal.txt --vdd VDD --code 128 --offset -0.02
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp

* Stage supply with its lead, decoupling and ammeter
vsupply supply 0 {vdd}
rlead supply board 0.05
cdecouple board 0 100n
vipvdd board pvdd 0

* Input cells on their own supply
vlogic logic 0 {vdd}
xbuf_pwm pwm_in 0 0 logic logic pwm sky130_fd_sc_hd__buf_2
xbuf_seg seg_in 0 0 logic logic seg sky130_fd_sc_hd__buf_2
xbuf_en en_in 0 0 logic logic en sky130_fd_sc_hd__buf_2

* Stage under test, sense drain held at SW as the sensor holds it
xstage pvdd 0 pwm seg en sw sns stage
rsense sns sw 10

* Inductor, 100 uH with 4 ohm DCR and 61 kohm across the winding
vil sw winding 0
lmain winding tap 100u
rparallel winding tap 61k
rdcr tap vout 4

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
