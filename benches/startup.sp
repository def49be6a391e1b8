* Bias start-up
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.sp
.include ../spice/phasegen.sp

* Supply, clock and power-down
vsupply supply 0 {vdd}
rlead supply vdd 0.05
cdecouple vdd 0 100n
vclk clk_source 0 pulse(0 {vdd} 0.2u 2n 2n 498n 1u)
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk_buffered sky130_fd_sc_hd__buf_2
vpd pd_source 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd pd_source pd 50

* Blocks
xbias vdd 0 pd ibs ibx ibd ibr bias
xphase vdd 0 clk_buffered pd ph1 ph1b ph2 ph2b phasegen

* Receiver diodes, the IBR load carries the ammeter
vmeter ibr ibr_load 0
xload_ibr ibr_load ibr_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibs ibs ibs 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibx ibx ibx 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_ibd ibd ibd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trapezoidal integration rings on the floating logic nodes here, so gear is used.
.options method=gear
.tran 10n 17u

.control
set num_threads=1
echo "startup: running 17 us transient, PD falls at 2 us"
run
meas tran i_final avg i(vmeter) from=14u to=17u
let band_high = 1.05*i_final
let band_low = 0.95*i_final
meas tran t_low when i(vmeter)=$&band_low cross=last
meas tran t_high when i(vmeter)=$&band_high cross=last
let t_in = max(t_low, t_high)
if t_in < 2e-6
  let t_in = t_low
end
let t_us = (t_in - 2e-6)*1e6
let i_final_ua = i_final*1e6
print t_us i_final_ua
.endc
.end
