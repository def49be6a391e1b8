* Tracking preset: the inductor until the driver enable, the reservoir until the segment decision

* Preset the periodic state of the staircase at code and nch. The inductor starts at its value at mid-cycle, where
* the controller enables the drivers at 7.0 us, so it reaches the cycle's valley at the first rising CLK edge; its
* source lets go at the enable. The reservoir lags the staircase by the tracking current through the tank of the
* segments that run, so the clamp's target follows SEG: only the small segment runs until the segment latch sets,
* at the earliest 8 cycles after the first pulse, and both run from the falling edge at which SEG rises. A bench
* whose tclamp comes after that keeps the reservoir on the target through the segment decision, so the sensor reads
* the tracking power and the tank is in its periodic state for the segments that run when the clamp lets go; a
* bench that sets tclamp = 7.0 us lets go of both at the enable.
*
* Per corner (the ss corners share one supply and are told apart by the temperature), from hand runs of
* benches/tankcal.sp with its tank figure (python3 -m divrise.measure tank) on the stage of commit d52d214, and
* duty_error128_lsb of hand runs of the DNL bench without mismatch on the hold-node DPWM:
*   corner    R small  R both  (ohm, SW to the reservoir's inner node: the fitted L/R less the 0.05 ohm by which
*   tt        17.95    8.44     the calibration's clamp exceeds the reservoir's ESR)
*   ss_cold   20.77    9.82    DPWM width less code/256 at code 128:
*   ss_hot    22.64    9.88     tt -0.05, ss_cold +0.96, ss_hot +0.21, ff_hot -0.67 LSB
*   ff_hot    16.76    7.76    The stage's own level at code 128 is within 1.2 mV of 128/256 of the supply.
.param duty={code/256}
.param itrack={5e-6*vdd*1e6/(256*nch)}
.param ripple={vdd*duty*(1-duty)/(100e-6*1e6)}
.param ienable={itrack - ripple/2 + vdd*(1-duty)/100e-6*min(duty,0.5)*1e-6 - vdd*duty/100e-6*max(0,0.5-duty)*1e-6}
.param lowv={vdd < 1.7 ? 1 : 0} highv={vdd > 1.9 ? 1 : 0}

* the DPWM's measured level at this code, and the tank's resistance for the segments that run
blevel level 0 v={duty*vdd} + {vdd/256} * ({lowv} ? (temper < 0 ? 0.96 : 0.21) : {highv} ? -0.67 : -0.05)
brsmall rsmall 0 v={lowv} ? (temper < 0 ? 20.77 : 22.64) : {highv} ? 16.76 : 17.95
brboth rboth 0 v={lowv} ? (temper < 0 ? 9.82 : 9.88) : {highv} ? 7.76 : 8.44
btarget target 0 v=v(level) - {itrack} * (v(seg) > {vdd/2} ? v(rboth) : v(rsmall))

* clamp the reservoir on the target until the drivers are enabled at 7.0 us, and after that until tclamp or until
* SEG has been high for about 1.4 us (a 2 us RC), whichever comes first; drive the inductor until the enable
bsegcopy seg_copy 0 v=v(seg)
rsegdelay seg_copy seg_delayed 1k
csegdelay seg_delayed 0 2n
bhold hold_source 0 v=time < 7.0u ? {vdd} : (time < {tclamp} ? (v(seg_delayed) < {vdd/2} ? {vdd} : 0) : 0)
spreset target vout hold 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.05 ron=0.1 roff=1g
rhold hold_source hold 50
chold hold 0 10p
ipreset 0 sw pwl(0 {ienable} 7.0u {ienable} 7.002u 0)
.ic v(vc)={duty*vdd - itrack*20} v(vout)={duty*vdd - itrack*20}
