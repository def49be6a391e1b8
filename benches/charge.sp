* Whole charge at N_ch = 1 from PD release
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

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* The drivers enable at 7.0 us, DONE follows 236 cycles later, near 244.5 us, and both switches open 64 cycles
* after that, near 308.5 us; 314 us leaves five cycles after it.
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
* The stage enable's three inputs and the DPWM output are kept too, to tell which one cut a pulse.
save v(pvdd) i(vipvdd) v(vdd) i(vivdd) v(clk) v(xdut.xstage.gate_p_small) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(xdut.drv_en) v(done) v(vc) i(vil) v(xdut.xstage.gate_n_small) v(xdut.en_req) v(xdut.en_held) v(xdut.clk_ok) v(xdut.drven_c) v(xdut.pwm)
tran 2n 314u 0 5n
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata charge.txt v(clk) v(xdut.xstage.gate_p_small) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(xdut.drv_en) v(done) v(vc) i(vil) ein v(xdut.en_req) v(xdut.en_held) v(xdut.clk_ok) v(xdut.drven_c) v(xdut.pwm)

* both switches must be off once DONE has held its code
meas tran vc_end find v(vc) at=313.5u
meas tran high_gate_end find v(xdut.xstage.gate_p_small) at=313.5u
meas tran low_gate_end find v(xdut.xstage.gate_n_small) at=313.5u
.endc
.end
