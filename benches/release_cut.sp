* PD release after PD cut a code-200 pulse
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../spice/controller_cosim.sp
.include board.sp

* ramp at N_ch = 1 to code 200, cut its pulse 400 ns in, and release again at N_ch = 16
vpd pd_source 0 pwl(0 {vdd} 1.505u {vdd} 1.507u 0 197.9u 0 197.902u {vdd} 201.505u {vdd} 201.507u 0)
rpd pd_source pd 50
vn0 n0_source 0 pwl(0 {vdd} 199u {vdd} 199.002u 0)
rn0 n0_source n0 1k
vn4 n4_source 0 pwl(0 0 199u 0 199.002u {vdd})
rn4 n4_source n4 1k
rn1 nlow 0 1k
xdut pvdd 0 vdd 0 clk vref pd n0 nlow nlow nlow n4 nlow nlow sw done seg charger
cdone done 0 10f
cseg seg 0 10f
.ic v(vc)=0 v(vout)=0

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(pd) v(xdut.xstage.gate_p_small) v(xdut.code7) v(xdut.code6) v(vc) v(xdut.vsns) i(vil)
tran 2n 219u
set wr_singlescale
set wr_vecnames
wrdata release.txt v(pd) v(xdut.xstage.gate_p_small) v(xdut.code7) v(xdut.code6) v(vc) v(xdut.vsns)
meas tran code_at_cut find v(xdut.code7) at=197.8u
meas tran vc_at_cut find v(vc) at=197.8u
meas tran peak_reverse_a min i(vil) from=201.5u to=219u
.endc
.end
