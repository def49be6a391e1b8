* Crossover input power at code 230
* Only the blocks that decide the crossover are held: the stage, the sensor, the crossover comparator, the segment
* latch and the bias, with the charger's kit cells on their clock, power-down, PWM, enable and hold lines. The DPWM,
* the ramp reference, the controller and the clock monitor are left out. They only set the PWM width and the
* enables, which sources give here at the DPWM's measured width, so the sensor sees the charger's pulses. The bench
* (python3 -m divrise.crossover) runs this deck first, then every VDD load that it leaves out at the same code in a
* deck of their own, and adds their VDD power to pin_mw. The controller's own cells are not simulated, so pin_mw
* still reads their VDD power low, about 2 uW at tt. The held blocks draw 17 uW of the VDD pin at this code at tt
* (vdd_power_uw).
* At code 230 the tank is nearer 24 ohm than code 128's 18, so the input power rises about a fifth slower than the
* load's ramp. A ramp to 1.8 mW reached only 1.28 mW over its last 10 us at ss_hot, short of the crossover, so this
* code ramps the load to 2.3 mW.
.param vdd=1.8 vref=1.145 code=230 pin_end=2.3m
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/stage.sp
.include ../spice/sensor.sp
.include ../spice/xcomp.sp
.include ../spice/seglatch.sp
.include ../spice/bias.sp
.include crossover_setup.sp
.end
