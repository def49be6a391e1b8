* Crossover bench setup, shared by the held codes
.include board.sp

* inductor current ramped for an input power of 0.5 mW to 1.8 mW from the first pulse to 43 us
* A load that ramps the reservoir down makes the inductor current lag it by R C (about 90 us), so the load carries
* that lag on top, and the preset starts the tank on the ramp, not behind it.
.param pin_start=0.5m pin_end=1.8m tramp_start=7.45u tramp_end=43u rtank=17.85
.param il_start={pin_start/(code/256*vdd)} il_end={pin_end/(code/256*vdd)}
.param slope={(il_end-il_start)/(tramp_end-tramp_start)}
.param itrack={il_start} rpreset={rtank} tpreset=7.45u
.include preset.sp
.ic v(vc)={code/256*vdd-itrack*rpreset} v(vout)={code/256*vdd-itrack*rpreset} v(duty)={code/256*vdd}
iload vout 0 pwl(0 {il_start} {tramp_start} {il_start+rtank*5u*slope} {tramp_end} {il_end+rtank*5u*slope} 200u {il_end+rtank*5u*slope})

* power-down released at 1.2 us, N_ch = 127, so the code holds for the whole run
vpd pd_source 0 pwl(0 {vdd} 1.2u {vdd} 1.202u 0)
rpd pd_source pd 50
rnch nch vdd 1k
xdut pvdd 0 vdd 0 clk vref pd nch nch nch nch nch nch nch sw done seg charger
cdone done 0 10f
cseg seg 0 10f

* integration and solver options shared by the whole-charger benches
.include solver.sp

.control
* Only the vectors that the measurements read are kept: a whole-charger run that keeps every node needs about 4 GB.
save v(pvdd) i(vipvdd) v(vdd) i(vivdd) v(xdut.req) v(seg) i(vil) v(xdut.vsns) v(xdut.trip) v(xdut.seg_hold) v(xdut.clk_a) v(vref) v(xdut.xxcomp.outm) v(xdut.xxcomp.outp) v(xdut.xxcomp.clke)
tran 2n 45u
let ein = integ(v(pvdd)*i(vipvdd) + v(vdd)*i(vivdd))
set wr_singlescale
set wr_vecnames
wrdata crossover.txt v(xdut.req) v(seg) ein i(vil) v(xdut.vsns) v(xdut.trip) v(xdut.seg_hold) v(xdut.clk_a) v(vref) v(xdut.xxcomp.outm) v(xdut.xxcomp.outp) v(xdut.xxcomp.clke) v(vdd)
meas tran il_min min i(vil) from=10u to=43u
meas tran il_max max i(vil) from=10u to=43u
.endc
