* Model parameters of the power stage: R_on and switching energy per cycle
* The model bench puts the corner's header, the signed-off netlists and the kit's cells ahead of these lines.

.param code=128 period=1u
.param duty={code/256}
.param ripple={vdd*duty*(1-duty)*period/100u}

* Switching leg at a tracking current, into the reservoir held as a source
* R_on is read where a switch is fully on (SW within 0.3 V of its rail), as the drop times the current over the square
* of the current.
* The reservoir sits where the tank's resistance from tracking.sp (tt, small or both) puts it for itrack, and the
* preset hands the inductor over at its valley, so the cycles run near their periodic state from the first pulse.
.subckt switching_leg power_in power_out square_high square_low current on_high on_high_square on_low on_low_square seg_level=0 itrack=2m rtank=17.95
vsupply pvdd 0 {vdd}
vlogic logic 0 {vdd}
vpwm pwm_source 0 pulse(0 {vdd} 1u 2n 2n {duty*period-2n} {period})
rpwm pwm_source pwm_in 50
xbpwm pwm_in 0 0 logic logic pwm sky130_fd_sc_hd__buf_4
vseg seg_source 0 {seg_level*vdd}
rseg seg_source seg_in 50
xbseg seg_in 0 0 logic logic seg sky130_fd_sc_hd__buf_2
ven en_source 0 pwl(0 0 0.95u 0 0.952u {vdd})
ren en_source en_in 50
xben en_in 0 0 logic logic en sky130_fd_sc_hd__buf_2
xstage pvdd 0 pwm seg en sw sns stage
rsense sns sw 10
vil sw winding 0
lmain winding tap 100u
rparallel winding tap 61k
rdcr tap vout 4
resr vout vc 0.05
vreservoir vc 0 {duty*vdd-itrack*rtank}
ipreset 0 sw pwl(0 {itrack-ripple/2} 1u {itrack-ripple/2} 1.002u 0)
bpin power_in 0 v=-v(pvdd)*i(vsupply)
bpout power_out 0 v=v(sw)*i(vil)
bhigh square_high 0 v=i(vil)*i(vil)*(v(sw) > {vdd/2} ? 1 : 0)
blow square_low 0 v=i(vil)*i(vil)*(v(sw) > {vdd/2} ? 0 : 1)
bcurrent current 0 v=i(vil)
bonhigh on_high 0 v=(v(pvdd)-v(sw))*i(vil)*(abs(v(sw)-{vdd}) < 0.3 ? 1 : 0)
bonhighsq on_high_square 0 v=i(vil)*i(vil)*(abs(v(sw)-{vdd}) < 0.3 ? 1 : 0)
bonlow on_low 0 v=-v(sw)*i(vil)*(abs(v(sw)) < 0.3 ? 1 : 0)
bonlowsq on_low_square 0 v=i(vil)*i(vil)*(abs(v(sw)) < 0.3 ? 1 : 0)
.ends switching_leg

* Legs at the N_ch = 16 and N_ch = 4 tracking currents, small segment and both
xsmall16 pin_s16 pout_s16 hsq_s16 lsq_s16 il_s16 onh_s16 onhsq_s16 onl_s16 onlsq_s16 switching_leg seg_level=0 itrack={5u*vdd/(256*16*period)} rtank=17.95
xsmall4 pin_s4 pout_s4 hsq_s4 lsq_s4 il_s4 onh_s4 onhsq_s4 onl_s4 onlsq_s4 switching_leg seg_level=0 itrack={5u*vdd/(256*4*period)} rtank=17.95
xboth16 pin_b16 pout_b16 hsq_b16 lsq_b16 il_b16 onh_b16 onhsq_b16 onl_b16 onlsq_b16 switching_leg seg_level=1 itrack={5u*vdd/(256*16*period)} rtank=8.44
xboth4 pin_b4 pout_b4 hsq_b4 lsq_b4 il_b4 onh_b4 onhsq_b4 onl_b4 onlsq_b4 switching_leg seg_level=1 itrack={5u*vdd/(256*4*period)} rtank=8.44

.options method=gear

.control
set num_threads=1
echo "model_stage: running 4.1 us, four switching legs"
tran 1n 4.1u 0 2n
rusage totcputime

* Energies of each switching leg over the two cycles from the second pulse
meas tran ein_s16 integ v(pin_s16) from=2u to=4u
meas tran eout_s16 integ v(pout_s16) from=2u to=4u
meas tran hsq_s16 integ v(hsq_s16) from=2u to=4u
meas tran lsq_s16 integ v(lsq_s16) from=2u to=4u
meas tran charge_s16 integ v(il_s16) from=2u to=4u
meas tran ia_s16 find v(il_s16) at=2u
meas tran ib_s16 find v(il_s16) at=4u
echo "ein_s16_j = $&ein_s16"
echo "eout_s16_j = $&eout_s16"
echo "hsq_s16_a2s = $&hsq_s16"
echo "lsq_s16_a2s = $&lsq_s16"
echo "charge_s16_c = $&charge_s16"
echo "ia_s16_a = $&ia_s16"
echo "ib_s16_a = $&ib_s16"
meas tran onh_s16 integ v(onh_s16) from=2u to=4u
echo "onh_s16_si = $&onh_s16"
meas tran onhsq_s16 integ v(onhsq_s16) from=2u to=4u
echo "onhsq_s16_si = $&onhsq_s16"
meas tran onl_s16 integ v(onl_s16) from=2u to=4u
echo "onl_s16_si = $&onl_s16"
meas tran onlsq_s16 integ v(onlsq_s16) from=2u to=4u
echo "onlsq_s16_si = $&onlsq_s16"
meas tran ein_s4 integ v(pin_s4) from=2u to=4u
meas tran eout_s4 integ v(pout_s4) from=2u to=4u
meas tran hsq_s4 integ v(hsq_s4) from=2u to=4u
meas tran lsq_s4 integ v(lsq_s4) from=2u to=4u
meas tran charge_s4 integ v(il_s4) from=2u to=4u
meas tran ia_s4 find v(il_s4) at=2u
meas tran ib_s4 find v(il_s4) at=4u
echo "ein_s4_j = $&ein_s4"
echo "eout_s4_j = $&eout_s4"
echo "hsq_s4_a2s = $&hsq_s4"
echo "lsq_s4_a2s = $&lsq_s4"
echo "charge_s4_c = $&charge_s4"
echo "ia_s4_a = $&ia_s4"
echo "ib_s4_a = $&ib_s4"
meas tran onh_s4 integ v(onh_s4) from=2u to=4u
echo "onh_s4_si = $&onh_s4"
meas tran onhsq_s4 integ v(onhsq_s4) from=2u to=4u
echo "onhsq_s4_si = $&onhsq_s4"
meas tran onl_s4 integ v(onl_s4) from=2u to=4u
echo "onl_s4_si = $&onl_s4"
meas tran onlsq_s4 integ v(onlsq_s4) from=2u to=4u
echo "onlsq_s4_si = $&onlsq_s4"
meas tran ein_b16 integ v(pin_b16) from=2u to=4u
meas tran eout_b16 integ v(pout_b16) from=2u to=4u
meas tran hsq_b16 integ v(hsq_b16) from=2u to=4u
meas tran lsq_b16 integ v(lsq_b16) from=2u to=4u
meas tran charge_b16 integ v(il_b16) from=2u to=4u
meas tran ia_b16 find v(il_b16) at=2u
meas tran ib_b16 find v(il_b16) at=4u
echo "ein_b16_j = $&ein_b16"
echo "eout_b16_j = $&eout_b16"
echo "hsq_b16_a2s = $&hsq_b16"
echo "lsq_b16_a2s = $&lsq_b16"
echo "charge_b16_c = $&charge_b16"
echo "ia_b16_a = $&ia_b16"
echo "ib_b16_a = $&ib_b16"
meas tran onh_b16 integ v(onh_b16) from=2u to=4u
echo "onh_b16_si = $&onh_b16"
meas tran onhsq_b16 integ v(onhsq_b16) from=2u to=4u
echo "onhsq_b16_si = $&onhsq_b16"
meas tran onl_b16 integ v(onl_b16) from=2u to=4u
echo "onl_b16_si = $&onl_b16"
meas tran onlsq_b16 integ v(onlsq_b16) from=2u to=4u
echo "onlsq_b16_si = $&onlsq_b16"
meas tran ein_b4 integ v(pin_b4) from=2u to=4u
meas tran eout_b4 integ v(pout_b4) from=2u to=4u
meas tran hsq_b4 integ v(hsq_b4) from=2u to=4u
meas tran lsq_b4 integ v(lsq_b4) from=2u to=4u
meas tran charge_b4 integ v(il_b4) from=2u to=4u
meas tran ia_b4 find v(il_b4) at=2u
meas tran ib_b4 find v(il_b4) at=4u
echo "ein_b4_j = $&ein_b4"
echo "eout_b4_j = $&eout_b4"
echo "hsq_b4_a2s = $&hsq_b4"
echo "lsq_b4_a2s = $&lsq_b4"
echo "charge_b4_c = $&charge_b4"
echo "ia_b4_a = $&ia_b4"
echo "ib_b4_a = $&ib_b4"
meas tran onh_b4 integ v(onh_b4) from=2u to=4u
echo "onh_b4_si = $&onh_b4"
meas tran onhsq_b4 integ v(onhsq_b4) from=2u to=4u
echo "onhsq_b4_si = $&onhsq_b4"
meas tran onl_b4 integ v(onl_b4) from=2u to=4u
echo "onl_b4_si = $&onl_b4"
meas tran onlsq_b4 integ v(onlsq_b4) from=2u to=4u
echo "onlsq_b4_si = $&onlsq_b4"
.endc
.end
