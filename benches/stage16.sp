* Power stage alone, efficiency over 4 steps from code 128 at N_ch = 16
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp
.option klu

* Supply, input cells, stage and inductor
.include stage_board.sp

* Reservoir, 5 uF with 50 mohm ESR, inner node vc
resr vout vc 0.05
creservoir vc 0 5u

* Preset to tracking at code 122
* The stage is off while the operating point holds vc and the source runs the tracking current through the
* inductor. The source hands over to the low side after EN rises, before the first pulse at 1 us.
* rtrack is the DCR, the ESR and both segments' R_on at tt.
.param itrack={5e-6*vdd*1e6/(256*16)} rtrack=7.73
.ic v(vc)={122/256*vdd-itrack*rtrack}
ipreset 0 sw pwl(0 {itrack} 0.6u {itrack} 0.602u 0)

* Both segments on, EN after the operating point
vseg seg_source 0 {vdd}
rseg seg_source seg_in 50
ven en_source 0 pwl(0 0 0.3u 0 0.302u {vdd})
ren en_source en_in 50

* PWM at 1 MHz, 16 pulses a code from 122, one source a code in series
* Each width is code/256 us at half swing.
vcode122 pwm_sum0 0 pulse(0 {vdd} 1u 2n 2n {122/256*1u-2n} 1u 16)
vcode123 pwm_sum1 pwm_sum0 pulse(0 {vdd} 17u 2n 2n {123/256*1u-2n} 1u 16)
vcode124 pwm_sum2 pwm_sum1 pulse(0 {vdd} 33u 2n 2n {124/256*1u-2n} 1u 16)
vcode125 pwm_sum3 pwm_sum2 pulse(0 {vdd} 49u 2n 2n {125/256*1u-2n} 1u 16)
vcode126 pwm_sum4 pwm_sum3 pulse(0 {vdd} 65u 2n 2n {126/256*1u-2n} 1u 16)
vcode127 pwm_sum5 pwm_sum4 pulse(0 {vdd} 81u 2n 2n {127/256*1u-2n} 1u 16)
vcode128 pwm_sum6 pwm_sum5 pulse(0 {vdd} 97u 2n 2n {128/256*1u-2n} 1u 16)
vcode129 pwm_sum7 pwm_sum6 pulse(0 {vdd} 113u 2n 2n {129/256*1u-2n} 1u 16)
vcode130 pwm_sum8 pwm_sum7 pulse(0 {vdd} 129u 2n 2n {130/256*1u-2n} 1u 16)
vcode131 pwm_sum9 pwm_sum8 pulse(0 {vdd} 145u 2n 2n {131/256*1u-2n} 1u 16)
vcode132 pwm_source pwm_sum9 pulse(0 {vdd} 161u 2n 2n {132/256*1u-2n} 1u 1)
rpwm pwm_source pwm_in 50

* Supply power into PVDD
bpower power 0 v=v(pvdd)*i(vipvdd)

.control
save v(vc) i(vil) v(power)
tran 1n 161.2u 0 2n

* Window from the code-128 edge to the code-132 edge, after six codes of settling
* Six codes are 96 us, more than three decay times 2L/R of 20 to 27 us.
let vc_start = -1
let vc_end = -1
let il_start = 1
let il_end = 1
let energy_in = -1
meas tran vc_start find v(vc) at=97u
meas tran vc_end find v(vc) at=161u
meas tran il_start find i(vil) at=97u
meas tran il_end find i(vil) at=161u
meas tran energy_in integ v(power) from=97u to=161u

if vc_start < 0 or vc_end < 0 or il_start >= 1 or il_end >= 1 or energy_in <= 0
  echo "figures withheld because a measure failed"
else
  let stored = 0.5*5u*(vc_end^2 - vc_start^2) + 0.5*100u*(il_end^2 - il_start^2)
  let eff_pct = 100 * stored / energy_in
  let power_uw = energy_in / 64u * 1e6
  echo "eff_pct = $&eff_pct"
  echo "input_power_uw = $&power_uw"
  let il_start_ma = il_start * 1e3
  echo "il_start_ma = $&il_start_ma"
end
.endc
.end
