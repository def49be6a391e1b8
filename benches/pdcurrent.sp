* Power-down current with the clock running
.param vdd=1.8 vref=1.145
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_gl_10.sp
.include board.sp

* PD held high, N_ch = 16, CLK toggling at 1 MHz
vpd pd_source 0 {vdd}
rpd pd_source pd 50
rn0 n0 0 1k
rn4 n4 vdd 1k

* empty reservoir, on the board's own inductor and reservoir
viempty_p pvdd pvdd_empty 0
viempty_v vdd vdd_empty 0
xempty pvdd_empty 0 vdd_empty 0 clk vref pd n0 n0 n0 n0 n4 n0 n0 sw done_empty seg_empty charger

* full reservoir at 246/256 VDD, with a second set of bench parts
vifull_p pvdd pvdd_full 0
vifull_v vdd vdd_full 0
xfull pvdd_full 0 vdd_full 0 clk vref pd n0 n0 n0 n0 n4 n0 n0 sw_full done_full seg_full charger
vil_full sw_full winding_full 0
l1_full winding_full tap_full 100u
rparallel_full winding_full tap_full 61k
rdcr_full tap_full vout_full 4
resr_full vout_full vc_full 0.05
creservoir_full vc_full 0 5u
cdone_empty done_empty 0 10f
cseg_empty seg_empty 0 10f
cdone_full done_full 0 10f
cseg_full seg_full 0 10f

.ic v(vc)=0 v(vout)=0 v(vc_full)={246/256*vdd} v(vout_full)={246/256*vdd}

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save i(viempty_p) i(viempty_v) i(vil) i(vifull_p) i(vifull_v) i(vil_full)
tran 5n 12u
* draw from the pins and from the reservoir, over six whole cycles after settling
* A reservoir that gains charge still counts, as its magnitude, to stay on the safe side.
let pins_empty = i(viempty_p) + i(viempty_v)
let drain_empty = -i(vil)
let pins_full = i(vifull_p) + i(vifull_v)
let drain_full = -i(vil_full)
meas tran supply_empty avg pins_empty from=5.5u to=11.5u
meas tran reservoir_empty avg drain_empty from=5.5u to=11.5u
meas tran supply_full avg pins_full from=5.5u to=11.5u
meas tran reservoir_full avg drain_full from=5.5u to=11.5u
let empty = 1e6*(supply_empty + abs(reservoir_empty))
let full = 1e6*(supply_full + abs(reservoir_full))
echo "i_ua = $&empty"
echo "i_ua = $&full"
.endc
.end
