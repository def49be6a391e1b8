* Crossover input power at code 128
.param vdd=1.8 vref=1.145 code=128
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/charger.sp
.include ../build/controller_cosim_128.sp
.include crossover_setup.sp
.end
