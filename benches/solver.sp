* Integration and solver options of the whole-charger benches
* Gear integration, because the trapezoidal method rings on the DPWM's switched nodes, where it took twice the
* Newton iterations and gave early trips. The charge tolerance is cut to 1 fC because at the default a DPWM latch
* flipped within one step after a breakpoint. The default sparse solver, not KLU: from power-down to the driver
* enable KLU took 11 Newton iterations a time point against 4 (40 against 2 in power-down), in a 10 us probe of
* hold128 at tt, and the same iterations once the stage switched.
.options method=gear chgtol=1e-15
