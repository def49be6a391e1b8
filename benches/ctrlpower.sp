* Control power at code 128 and N_ch = 16
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_gl_128.sp
.include board.sp

* tracking preset at code 128
.param code=128 nch=16 tclamp=7.0u
.include tracking.sp

* power-down released at 1.2 us, N_ch = 16
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rlow nlow 0 1k
rn4 n4 vdd 1k
xdut pvdd 0 vdd 0 clk vref pd nlow nlow nlow nlow n4 nlow nlow sw done seg charger
cdone done 0 10f
cseg seg 0 10f

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(vdd) i(vivdd) v(pvdd) i(vipvdd)
tran 2n 19u
* VDD pin alone over ten whole cycles from the second rising edge after the reservoir clamp lets go (7 us). The VDD
* pin feeds no switch or driver of the stage, so the figure does not wait for the big segment (18 us at tt), which
* would cost the gate-level run another 12 us at about 87 s of CPU each.
let control = v(vdd)*i(vivdd)
let stage = v(pvdd)*i(vipvdd)
meas tran p_w avg control from=8.5u to=18.5u
meas tran pstage_w avg stage from=8.5u to=18.5u
let p_uw = 1e6*p_w
echo "p_uw = $&p_uw"
.endc
.end
