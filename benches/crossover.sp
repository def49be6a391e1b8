* Crossover input power at code 128
* Only the blocks that decide the crossover are held: the stage, the sensor, the crossover comparator, the segment
* latch and the bias, with the charger's kit cells on their clock, power-down, PWM, enable and hold lines. The DPWM,
* the ramp reference, the controller and the clock monitor are left out. They only set the PWM width and the
* enables, which sources give here at the DPWM's measured width, so the sensor sees the charger's pulses. Their VDD
* current is not in the figure. The control power row of the results reads 71.2 uW for the whole VDD pin at tt (CI
* run of 5812d03), and the held blocks draw 23 uW of it at this code (vdd_power_uw), so pin_mw reads about 48 uW
* low against the whole charger.
.param vdd=1.8 vref=1.145 code=128 pin_end=1.8m
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp
.include ../spice/sensor.sp
.include ../spice/xcomp.sp
.include ../spice/seglatch.sp
.include ../spice/bias.sp
.include crossover_setup.sp
.end
