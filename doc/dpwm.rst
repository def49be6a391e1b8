DPWM, bias and phasegen
=======================

Bias (spice/bias.sp)
- Beta multiplier, K = 4, MN at W/L = 2/4, high-po resistor 0.35 x 68 um. Each output is two PMOS copies of the core device, so it carries twice the core current.
- Start-up pulls the PMOS gate line low through MST until the core conducts. The pull-up is two pfet_01v8 0.42/8 in series, because L = 20 is outside the model's bins.
- startup.sp (bias and phasegen, diode loads, PD falls at 2 us):

  corner   t_us  I(IBR) uA
  tt       0.51  1.90
  ss_cold  0.52  1.63
  ss_hot   0.52  2.23
  ff_hot   0.50  2.07

- VDD current with four diode loads is 12.4 uA at tt in an earlier run with R = 0.35 x 58 um (outputs 2.34 uA). About 2.5 uA of it is the core and start-up (4.5 uW). The rest is the delivered output current.
- PD current is 32 pA at tt and 143 pA at ff_hot.

Phasegen (spice/phasegen.sp)
- Cross-coupled NOR3 pair with PD as the third input, and a 0.42/2 delay inverter in each loop.
- Non-overlap is 2.05 ns at tt, 3.2 ns at ss_cold, 3.37 ns at ss_hot and 1.59 ns at ff_hot, with 20 fF on each output. Power is 0.48 to 0.72 uW. PD holds PH1 and PH2 below 0.25 mV.

DPWM (spice/dpwm.sp)
- The ramp source is pfet_01v8 24/2. CLM between VSD 1.2 V and 0.655 V is 0.8 % at tt.
- Every unit has its own nfet_01v8 0.42/0.15 switch on its floating plate. An off unit still loads the ramp with about 0.58 fF of junction, overlap and wire.
- The comparator takes 1 uA in its tail and 1 uA in its second stage, both from IBD. The ramp drives the output-side gate, so the trip edge is pulled by the PMOS.
- The pulse flip-flop is a six-NAND edge-triggered toggle with clear from the comparator or PD.
- Quick bench at tt, with VBP from a bench diode replica at 4.43 uA (no iref):

  code  ramp crosses VREF  PWM width
  10    82.5 ns            86.6 ns
  128   526.6 ns           532.7 ns
  246   no trip before the next edge

- The comparator delay is about 4 to 6 ns. The slope is 3.76 ns per code and the intercept is 45 ns, which is about 11.5 LSB of offset at code 0.
- CPU time is about 0.8 s per simulated us at tt for the DPWM alone (382 MOS, 255 units, method=gear, 5 ns maximum step).
- The default trapezoidal integration with a 5 ns step lost the flip-flop state at the falling clock edge. gear, or reltol=1e-4, did not.

Ramp reference (spice/iref.sp)
- The OTA (nfet_01v8 pair 1/8, 2 uA tail, lvt loads) drives og, which sets the current of a long nfet_01v8 0.42/10 into a diode pfet_01v8 6/2. VBP is that diode's gate, so its level is set by the PMOS and not by the OTA swing. VBP sits at 0.39 V at ss_cold.
- C_ref is split into two halves of 128 units that take charge from HOLD in alternate phases. This halves the ripple on HOLD and moves it to 2 MHz. The hold capacitance is 8 MIM squares of 30 um (14.6 pF).
- The ripple makes the ramp current about 6.5 % higher than C_ref VREF f (4.79 uA against 4.43 uA at tt). The error is a ratio of MIM capacitors, so it does not move much with the corner. It shortens every pulse, which helps the code-246 margin, so C_ref keeps 256 units.
- PD pulls VBP to VDD, cuts the gate-drive path and precharges HOLD, both C_ref halves, og and cc to VREF.
- Results from a bench with bias, phasegen and a replica ramp PMOS (drain at 0.6 V). Settling is the last 1 us window, counted from PD release, whose mean current is more than 1 % away from the final value. Phase margin is from benches/stability_iref.sp (1 MH and 1 F break at the OTA input, C_ref replaced by a bench resistor of 1/(C_ref f) and half its capacitance). The passives were at their corner in these runs.

  corner   I_ramp uA  settle us  PM deg  UGF kHz
  tt       4.78       2          62.3    161
  ss_cold  5.69       4          61.4    -
  ss_hot   5.69       3          67.1    -
  ff_hot   3.99       5          62.9    -

- The AC bench treats the switched capacitor as continuous. Sampling at 2 MHz adds about 14 degrees of lag at 160 kHz, which these margins do not include.
- The VDD current of the reference is estimated from its branches at 8 to 9 uA (about 15 uW at 1.8 V), above the 10 uW budget. It was not measured on its own.

Pulse flip-flop (open)
- With iref in the loop, benches/dnl.sp showed extra pulses that start at the falling CLK edge (at 13.0, 14.0 and 15.0 us as well as at the rising edges), with gear at 1 ns and 5 ns maximum step and with trap. The pulse logic must be redesigned before any DNL figure means anything.
- With a 5 ns maximum step, the pulse widths jitter by about 1.5 ns from cycle to cycle at a fixed code, so widths are quantised to the time step. With a 1 ns step the jitter is about 0.3 ns, at about 3.6 s of CPU per simulated us.
