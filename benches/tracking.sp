* Tracking preset, released at the driver enable

* Preset the periodic state of the staircase at code and nch. The DPWM gives code/256 by construction, the reservoir
* lags it by the tracking current through the tank, and the inductor starts at its value at mid-cycle, where the
* controller enables the drivers, so it reaches the cycle's valley at the first rising CLK edge.
* R_on of the high and the low side per corner is from the stage's static bench (stage notes); the two ss corners
* share one supply and take the mean of their figures.
.param duty={code/256}
.param itrack={5e-6*vdd*1e6/(256*nch)}
.param rhigh={segments == 2 ? (vdd < 1.7 ? 6.34 : vdd < 1.9 ? 4.95 : 4.27) : (vdd < 1.7 ? 24.67 : vdd < 1.9 ? 18.66 : 15.86)}
.param rlow={segments == 2 ? (vdd < 1.7 ? 2.91 : vdd < 1.9 ? 2.40 : 2.42) : (vdd < 1.7 ? 10.96 : vdd < 1.9 ? 8.95 : 8.98)}
.param rtank={4 + duty*rhigh + (1-duty)*rlow}
.param ripple={vdd*duty*(1-duty)/(100e-6*1e6)}
.param ienable={itrack - ripple/2 + vdd*(1-duty)/100e-6*min(duty,0.5)*1e-6 - vdd*duty/100e-6*max(0,0.5-duty)*1e-6}
.param target={duty*vdd - itrack*rtank}

* hold the reservoir on the target and drive the inductor until the drivers are enabled at 7.0 us
vtarget target 0 {target}
spreset target vout hold 0 preset_switch
.model preset_switch sw vt={vdd/2} vh=0.05 ron=0.1 roff=1g
vhold hold_source 0 pwl(0 {vdd} 7.0u {vdd} 7.002u 0)
rhold hold_source hold 50
ipreset 0 sw pwl(0 {ienable} 7.0u {ienable} 7.002u 0)
.ic v(vc)={target-itrack*0.05} v(vout)={target}
