* CLK stopped at code 200 mid-charge
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_200.sp
.include board.sp

* tracking preset at code 200, small segment alone
.param code=200 nch=16 tclamp=7.0u
.include tracking.sp

* clock of the board's shape that stops high after its rising edge at 16.5 us, the tenth pulse at code 200
* A clock stuck high is the harder case, since a monitor that refreshed on the level would never time out.
vclock_stop clock_stop_source 0 pulse({vdd} 0 1u 2n 2n 498n 1u 16)
rclock_stop clock_stop_source clk_pin 50

* power-down released at 1.2 us, N_ch = 16
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rlow nlow 0 1k
rn4 n4 vdd 1k
xdut pvdd 0 vdd 0 clk_pin vref pd nlow nlow nlow nlow n4 nlow nlow sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(clk_pin) v(xdut.clk_ok) v(xdut.drv_en) v(xdut.xstage.gate_p_small) v(xdut.xstage.gate_n_small) v(sw) v(vc) i(vil) v(vdd) v(xdut.xstage.gate_p_big) v(xdut.xstage.gate_n_big)
tran 2n 37u 0 5n
set wr_singlescale
set wr_vecnames
wrdata clkstop.txt v(clk_pin) v(xdut.clk_ok) v(xdut.drv_en) v(xdut.xstage.gate_p_small) v(xdut.xstage.gate_n_small) v(sw) v(vc) i(vil)

* time the drivers stay enabled after the last CLK edge
* The enable is integrated rather than timed at a crossing, so a monitor that never fires still gives a figure.
meas tran supply find v(vdd) at=16u
meas tran enabled integ v(xdut.drv_en) from=16.5u to=37u
let t_off_us = 1e6*enabled/supply
echo "t_off_us = $&t_off_us"

* both switches from 6 us after the stop to the end of the run
meas tran high_gate_min min v(xdut.xstage.gate_p_small) from=22.5u to=37u
meas tran low_gate_max max v(xdut.xstage.gate_n_small) from=22.5u to=37u
meas tran high_big_min min v(xdut.xstage.gate_p_big) from=22.5u to=37u
meas tran low_big_max max v(xdut.xstage.gate_n_big) from=22.5u to=37u

* reservoir charge lost over the 20 us after the stop, and the reverse current that carries it
meas tran vc_stop find v(vc) at=16.5u
meas tran vc_later find v(vc) at=36.5u
let q_lost_nc = 1e9*5e-6*(vc_stop - vc_later)
let q_lost_pct = 100*(vc_stop - vc_later)/vc_stop
echo "q_lost_nc = $&q_lost_nc"
echo "q_lost_pct = $&q_lost_pct"
meas tran il_min min i(vil) from=16.5u to=37u
meas tran sw_max max v(sw) from=16.5u to=37u
let reverse_peak_ma = -1e3*il_min
echo "reverse_peak_ma = $&reverse_peak_ma"
.endc
.end
