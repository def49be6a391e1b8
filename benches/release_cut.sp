* PD release after PD cut a code-200 pulse
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_200.sp
.include board.sp

* tracking preset at code 200, small segment alone
.param code=200 nch=16 tclamp=7.0u
.include tracking.sp

* wake at code 200, cut the sixth pulse 400 ns in, and release again 3.6 us later
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0 12.9u 0 12.902u {vdd} 16.505u {vdd} 16.507u 0)
rpd pd_source pd 50
rlow nlow 0 1k
rn4 n4 vdd 1k
xdut pvdd 0 vdd 0 clk vref pd nlow nlow nlow nlow n4 nlow nlow sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(pd) v(xdut.xstage.gate_p_small) v(xdut.code7) v(xdut.code6) v(vc) v(xdut.vsns)
tran 2n 33u 0 5n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(pd) v(xdut.xstage.gate_p_small) v(xdut.code7) v(xdut.code6) v(vc) v(xdut.vsns)
meas tran high_gate_at_cut find v(xdut.xstage.gate_p_small) at=12.85u
meas tran vc_at_cut find v(vc) at=12.85u
.endc
.end
