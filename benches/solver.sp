* Integration and solver options of the whole-charger benches
* Gear integration, because the trapezoidal method gave runt and glitch pulses on the stage's gates. KLU, the
* default charge tolerance and a 5 ns maximum step (in each bench's tran line) cost 0.55 times the iterations of the
* earlier 1 fC tolerance and 2 ns step, with the N_ch = 16 window within 0.03 points, the same pulse count at every
* code and widths within 0.26 ns rms (121 us of win16 at tt by hand).
.options klu method=gear
