* PD release to the first valid code-10 pulse
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../spice/controller_cosim.sp
.include board.sp

* PD freed 5 ns after a rising CLK edge, so the first gated clock edge is a late one
vpd pd_source 0 pwl(0 {vdd} 1.505u {vdd} 1.507u 0)
rpd pd_source pd 50

* N_ch = 16, so code 10 shows enough pulses to read its settled width
rn0 n0 0 1k
rn4 n4 vdd 1k
xdut pvdd 0 vdd 0 clk vref pd n0 n0 n0 n0 n4 n0 n0 sw done seg charger
cdone done 0 10f
cseg seg 0 10f
.ic v(vc)=0 v(vout)=0

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(pd) v(xdut.xstage.gate_p_small)
tran 2n 26u 0 5n
set wr_singlescale
set wr_vecnames
wrdata release.txt v(pd) v(xdut.xstage.gate_p_small)
.endc
.end
