* Control power at code 128 and N_ch = 16, the charger with its controller co-simulated
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_128.sp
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
set num_threads=1
* Only the vectors that the measurements and the edge comparison read are kept: a whole-charger run that keeps
* every node needs about 4 GB.
save v(vdd) i(vivdd) v(pvdd) i(vipvdd)
+ v(xdut.clk_c) v(xdut.pd_b) v(xdut.nch_c0) v(xdut.nch_c1) v(xdut.nch_c2) v(xdut.nch_c3) v(xdut.nch_c4)
+ v(xdut.nch_c5) v(xdut.nch_c6) v(xdut.req_c)
+ v(xdut.sel_c0) v(xdut.sel_c1) v(xdut.sel_c2) v(xdut.sel_c3) v(xdut.sel_c4) v(xdut.sel_c5) v(xdut.sel_c6)
+ v(xdut.sel_c7) v(xdut.drven_c) v(xdut.segen_c) v(xdut.seghold_c) v(xdut.done_c) v(xdut.par_c) v(xdut.run_c)
+ v(xdut.slow_c)
tran 2n 19u

* VDD pin alone over ten whole cycles from the second rising edge after the reservoir clamp lets go (7 us). The
* VDD pin feeds no switch or driver of the stage, so the figure does not wait for the big segment (18 us at tt).
let control = v(vdd)*i(vivdd)
let stage = v(pvdd)*i(vipvdd)
meas tran analog_w avg control from=8.5u to=18.5u
meas tran pstage_w avg stage from=8.5u to=18.5u

* controller pins for the gate-level run
set wr_singlescale
set wr_vecnames
wrdata ctrlpower_rtl.txt v(xdut.clk_c) v(xdut.pd_b) v(xdut.nch_c0) v(xdut.nch_c1) v(xdut.nch_c2) v(xdut.nch_c3)
+ v(xdut.nch_c4) v(xdut.nch_c5) v(xdut.nch_c6) v(xdut.req_c)
+ v(xdut.sel_c0) v(xdut.sel_c1) v(xdut.sel_c2) v(xdut.sel_c3) v(xdut.sel_c4) v(xdut.sel_c5) v(xdut.sel_c6)
+ v(xdut.sel_c7) v(xdut.drven_c) v(xdut.segen_c) v(xdut.seghold_c) v(xdut.done_c) v(xdut.par_c) v(xdut.run_c)
+ v(xdut.slow_c)
.endc
.end
