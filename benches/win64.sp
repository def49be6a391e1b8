* Efficiency window at N_ch = 64 from code 128
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_127.sp
.include board.sp

* tracking preset at code 127, one code of settle before the window opens at code 128
* 64 us is three and a half decay times 2L/R of the small segment.
.param code=127 nch=64 tclamp=17.0u
.include tracking.sp

* power-down released at 1.2 us, N_ch = 64
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rn0 n0 0 1k
rn1 n1 0 1k
rn2 n2 0 1k
rn3 n3 0 1k
rn4 n4 0 1k
rn5 n5 0 1k
rn6 n6 vdd 1k

xdut pvdd 0 vdd 0 clk vref pd n0 n1 n2 n3 n4 n5 n6 sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(pvdd) i(vipvdd) v(vdd) i(vivdd) v(clk) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(vc) i(vil) v(seg)
tran 2n 265u 0 5n
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata win64.txt v(clk) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(vc) i(vil) ein

* segment state when the window opens, and the ripple the window sees
meas tran seg_max max v(seg) from=8u to=264u
meas tran il_window avg i(vil) from=71.5u to=199.5u
.endc
.end
