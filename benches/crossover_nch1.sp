* Crossover at N_ch = 1 from PD release
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../spice/controller_cosim.sp
.include board.sp

* power-down released at 1.2 us, N_ch = 1
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rn0 n0 vdd 1k
rn1 n1 0 1k
rn2 n2 0 1k
rn3 n3 0 1k
rn4 n4 0 1k
rn5 n5 0 1k
rn6 n6 0 1k

xdut pvdd 0 vdd 0 clk vref pd n0 n1 n2 n3 n4 n5 n6 sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* empty reservoir at the start
.ic v(vc)=0 v(vout)=0

.include solver.sp

.control
* The first pulse follows the release by about 6 us, and the request rises near 26 to 29 us at the four corners, so
* 50 us leaves room for a later request. A run in which it never rises fails.
* Only what the crossover measure reads is kept, with SEG, which rises three falling edges after the request.
save v(clk) v(xdut.req) v(seg) v(pvdd) i(vipvdd) v(vdd) i(vivdd) i(vil) v(vc) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
tran 2n 50u 0 5n
rusage time
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata crossover.txt v(clk) v(xdut.req) v(seg) ein i(vil) v(vc) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
.endc
.end
