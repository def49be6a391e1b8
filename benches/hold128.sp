* Whole charger holding codes 127, 128 and 129, pulses counted
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_127.sp
.include board.sp

* tracking preset at code 127
.param code=127 nch=16 tclamp=7.0u
.include tracking.sp

* power-down released at 1.2 us, N_ch = 16, so codes 127 to 129 take 48 cycles from 7.5 us
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rn0 n0 0 1k
rn4 n4 vdd 1k
xdut pvdd 0 vdd 0 clk vref pd n0 n0 n0 n0 n4 n0 n0 sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(xdut.xstage.gate_p_small) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
tran 2n 57u
set wr_singlescale
set wr_vecnames
wrdata hold.txt v(xdut.xstage.gate_p_small) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7)
.endc
.end
