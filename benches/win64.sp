* Efficiency window at N_ch = 64 from code 128
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_122.sp
.include board.sp

* preset to tracking at 7.45 us, just before the first pulse at code 122
* Six codes of 64 cycles settle the preset error over more than three slow time constants of the overdamped tank.
* With the small segment's R_on of 12.4 to 18.7 ohm, the DCR and the ESR, the slow root of s^2 + sR/L + 1/LC gives
* 76 us at ff_hot to 109 us at ss_hot, so three of them take up to 327 us of the 384 us.
.param itrack={5e-6*vdd*1e6/(256*64)} rpreset=15.75 tpreset=7.45u
.include preset.sp
.ic v(vc)={122/256*vdd-itrack*rpreset} v(vout)={122/256*vdd-itrack*rpreset} v(duty)={122/256*vdd}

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

.control
tran 2n 584u
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata win64.txt v(clk) v(xdut.code0) v(xdut.code1) v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.code6) v(xdut.code7) v(vc) i(vil) ein

* segment state when the window opens, and the ripple the window sees
meas tran seg_max max v(seg) from=8u to=583u
meas tran il_window avg i(vil) from=391.5u to=519.5u
.endc
.end
