* Crossover input power at code 230
.param vdd=1.8 vref=1.145 code=230
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_230.sp
.include crossover_setup.sp
.end
